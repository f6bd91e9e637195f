ADARS model holding the row low, PD asserted and then a 1 us core rail collapse

* CORNER, KIT CELLS AND MODEL CARD
.include header.spice
.include kit.spice
.include card.spice

* TIMING
* IN and HOLD stay at their awake levels throughout. PD is high from 100 ns to
* 200 ns, and VDD falls from the corner's value to 0 in 1 us from 400 ns, as in
* the fast sag of bench sag.
.param t_pd_rise=100n
.param t_pd_fall=200n
.param t_collapse=400e-9
.param t_stop={t_collapse + 1.5u}

* SUPPLIES
vvdd vdd 0 pwl(0 {vdd} {t_collapse} {vdd} {t_collapse + 1u} 0)
vvddh vddh 0 {vddh}

* CORE INPUTS THROUGH BUFFERS
vpd_src pd_src 0 pwl(0 0 {t_pd_rise} 0 {t_pd_rise + 0.1n} {vdd} {t_pd_fall} {vdd} {t_pd_fall + 0.1n} 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 {vdd}
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vhold_src hold_src 0 0
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* MODEL AND ROW
ndut vdd vddh 0 in pd hold row adars
rrow row far 500
crow far 0 2p

.tran 1n {t_stop} 0 1n

.control
pre_osdi adars.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(far)
run
wrdata hold.txt v(pd) v(far)
.endc
.end
