* detector PD to CLAMP delay, both edges, with its real loads
* Both rails come up together from 0 with PD low; PD is high from 60 us to 70 us.
.param t_rise=60u t_fall=70u
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_fall + 1u}
.csparam vddh_half={vddh/2}
.csparam vdd_run={vdd}

* SUPPLIES
vvdd vdd 0 pwl 0 0 1u {vdd}
vvddh vddh 0 pwl 0 0 1u {vddh}
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* PD FROM CORE LOGIC
vpdin pdin 0 pwl 0 0 {t_rise} 0 {t_rise + 1n} {vdd} {t_fall} {vdd} {t_fall + 1n} 0
xpdbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* Each pulse edge is a breakpoint, so these trains hold the step near 10 ps for
* 10 ns after each PD edge, which a 10 ns step would otherwise swallow.
vstep_rise step_rise 0 pulse(0 1 {t_rise} 5p 5p 5p 20p 500)
vstep_fall step_fall 0 pulse(0 1 {t_fall} 5p 5p 5p 20p 500)
rstep_rise step_rise 0 1k
rstep_fall step_fall 0 1k

xdut vddh 0 vdd pd clamp rail_ok detector

* LOADS
* CLAMP drives the level shifter's clamp gate, and RAIL_OK the B_N inputs of the
* sequencer's nine reset gates.
xclampgate outnode clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rout vddh outnode 100k
xload1 pd rail_ok 0 0 vdd vdd nc1 sky130_fd_sc_hd__nor2b_1
xload2 pd rail_ok 0 0 vdd vdd nc2 sky130_fd_sc_hd__nor2b_1
xload3 pd rail_ok 0 0 vdd vdd nc3 sky130_fd_sc_hd__nor2b_1
xload4 pd rail_ok 0 0 vdd vdd nc4 sky130_fd_sc_hd__nor2b_1
xload5 pd rail_ok 0 0 vdd vdd nc5 sky130_fd_sc_hd__nor2b_1
xload6 pd rail_ok 0 0 vdd vdd nc6 sky130_fd_sc_hd__nor2b_1
xload7 pd rail_ok 0 0 vdd vdd nc7 sky130_fd_sc_hd__nor2b_1
xload8 pd rail_ok 0 0 vdd vdd nc8 sky130_fd_sc_hd__nor2b_1
xload9 pd rail_ok 0 0 vdd vdd nc9 sky130_fd_sc_hd__nor2b_1

.control
set num_threads=1
save v(half) v(pd) v(clamp) v(rail_ok)
tran 10n $&t_stop 0 10n uic

* A failed measure keeps the value it had, so each starts from a marker.
let unset = -1e9
let pd_rise = unset
let clamp_rise = unset
let pd_fall = unset
let clamp_fall = unset

* SETTLED STATE BEFORE EACH EDGE
meas tran clamp_awake find v(clamp) at=$&t_rise
meas tran rail_ok_awake find v(rail_ok) at=$&t_rise
meas tran clamp_asleep find v(clamp) at=$&t_fall
let awake_settled = (clamp_awake lt 0.1 * vddh_half) * (rail_ok_awake gt 0.9 * vdd_run)
let asleep_settled = clamp_asleep gt 1.9 * vddh_half

* DELAYS
meas tran pd_rise when v(pd)=v(half) rise=1 from=$&t_rise
meas tran clamp_rise when v(clamp)=vddh_half rise=1 from=$&t_rise
meas tran pd_fall when v(pd)=v(half) fall=1 from=$&t_fall
meas tran clamp_fall when v(clamp)=vddh_half fall=1 from=$&t_fall
let rise_ns = (clamp_rise - pd_rise) * 1e9
let fall_ns = (clamp_fall - pd_fall) * 1e9
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end

* FIGURES
if awake_settled & (pd_rise > 0) & (clamp_rise > 0)
  echo "rise_ns = $&rise_ns"
else
  echo "rise_ns not measured: CLAMP or RAIL_OK unsettled before PD rose, or no crossing"
end
if asleep_settled & (pd_fall > 0) & (clamp_fall > 0)
  echo "fall_ns = $&fall_ns"
else
  echo "fall_ns not measured: CLAMP low before PD fell, or no crossing"
end
if awake_settled & asleep_settled & (pd_rise > 0) & (clamp_rise > 0) & (pd_fall > 0) & (clamp_fall > 0)
  echo "delay_ns = $&delay_ns"
end
.endc
.end
