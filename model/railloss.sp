ADARS model with the core rail absent
* Bench railloss with the model in place of the transistors: VDDH ramps up with
* VDD held at 0 V, then the VDD source lets go and the rail floats with 1 Mohm
* to VSS. Both rails start at zero with no operating point.

* CORNER, KIT CELLS AND MODEL CARD
.include header.spice
.include kit.spice
.include card.spice

.param vddh_ramp_s=10u
.param t_float={vddh_ramp_s + 20u}
.param t_stop={t_float + 30u}

* SUPPLIES
vvddh vddh 0 pwl(0 0 {vddh_ramp_s} {vddh})
vhold_core core_tie 0 0
score_tie core_tie vdd release 0 floatswitch
vrelease release 0 pwl(0 1 {t_float} 1 {t_float + 10n} 0)
rfloat vdd 0 1meg
.model floatswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* CORE INPUTS THROUGH BUFFERS
* The sources ask for IN, PD and HOLD high, so the buffers drive whatever a dead
* or floating rail lets them.
vpd_src pd_src 0 {vdd}
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 {vdd}
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vhold_src hold_src 0 {vdd}
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* MODEL AND ROW
ndut vdd vddh 0 in pd hold row adars
rrow row far 500
crow far 0 2p

.tran 10n {t_stop} 0 20n uic

.control
pre_osdi adars.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(far)
run
wrdata railloss.txt v(vdd) v(far)
.endc
.end
