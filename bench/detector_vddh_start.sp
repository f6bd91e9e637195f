* detector start-up on a late VDDH with the core rail present
* VDD is up first and PD is low. VDDH ramps from 0 to the corner's value in
* vddh_ramp_s with no operating point. The figure is the time from VDDH
* entering its range (4.5 V) to RAIL_OK rising for the last time, or zero
* where RAIL_OK is already high then.
.param vddh_ramp_s=1u
.param t_vddh=2u
.csparam t_in_range={2u + vddh_ramp_s * 4.5 / vddh}
.csparam t_stop={2u + vddh_ramp_s + 30u}
.csparam vdd_run={vdd}

* SUPPLIES
vvdd vdd 0 pwl 0 0 1u {vdd}
vvddh vddh 0 pwl 0 0 {t_vddh} 0 {t_vddh + vddh_ramp_s} {vddh}

* PD FROM CORE LOGIC
xpdbuf 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut vddh 0 vdd pd clamp rail_ok detector

* LOADS
* RAIL_OK drives the B_N inputs of the sequencer's nine reset gates.
xload1 pd rail_ok 0 0 vdd vdd nc1 sky130_fd_sc_hd__nor2b_1
xload2 pd rail_ok 0 0 vdd vdd nc2 sky130_fd_sc_hd__nor2b_1
xload3 pd rail_ok 0 0 vdd vdd nc3 sky130_fd_sc_hd__nor2b_1
xload4 pd rail_ok 0 0 vdd vdd nc4 sky130_fd_sc_hd__nor2b_1
xload5 pd rail_ok 0 0 vdd vdd nc5 sky130_fd_sc_hd__nor2b_1
xload6 pd rail_ok 0 0 vdd vdd nc6 sky130_fd_sc_hd__nor2b_1
xload7 pd rail_ok 0 0 vdd vdd nc7 sky130_fd_sc_hd__nor2b_1
xload8 pd rail_ok 0 0 vdd vdd nc8 sky130_fd_sc_hd__nor2b_1
xload9 pd rail_ok 0 0 vdd vdd nc9 sky130_fd_sc_hd__nor2b_1
xclampgate outnode clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rout vddh outnode 100k

.control
set num_threads=1
save v(vddh) v(rail_ok)
tran 10n $&t_stop 0 50n uic

let half = vdd_run / 2
let ok_low = v(rail_ok) lt half
let t_low_last = vecmax(ok_low * time)
let rail_ok_end = v(rail_ok)[length(v(rail_ok)) - 1]
let rail_ok_us = max(0, t_low_last - t_in_range) * 1e6
meas tran rail_ok_early max v(rail_ok) from=0 to=2u

if (rail_ok_end > half) & (rail_ok_early < half)
  echo "rail_ok_us = $&rail_ok_us"
else
  echo "rail_ok_us not measured: RAIL_OK high before VDDH or low at the end of the run"
end
.endc
.end
