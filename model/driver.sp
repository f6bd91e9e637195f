ADARS model fit, driver output stage into two loads

* CORNER AND BLOCKS
.include header.spice
.include cells.spice

* RAMP
* fit.py sets both edges to the slews of OUT fitted in the level shifter run.
.param rise_time=1e-9
.param fall_time=0.25e-9
.param t_start=5n t_settle=20n
.param t_fall={t_start + rise_time + t_settle}
.param t_stop={t_fall + fall_time + t_settle}
vvddh vddh 0 {vddh}
vin in 0 pwl(0 0 {t_start} 0 {t_start + rise_time} {vddh} {t_fall} {vddh} {t_fall + fall_time} 0)

* DRIVERS AND LOADS
.param r_load1=250
.param c_load1=4e-12
.param r_load2=1000
.param c_load2=1e-12
xdriver1 vddh 0 in row1 driver
rload1 row1 far1 {r_load1}
cload1 far1 0 {c_load1}
xdriver2 vddh 0 in row2 driver
rload2 row2 far2 {r_load2}
cload2 far2 0 {c_load2}

.tran 10p {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(far1) v(far2)
run
wrdata driver.txt v(in) v(far1) v(far2)
.endc
.end
