detector alone, core rail collapsing after a settled power-up
* Both rails come up together from 0 in 1 us with PD low. The reference settles
* from above in about 20 us, and an RL still high would trip early, so the rail
* stays up until 60 us. VDD then falls from the corner's value to 0 in 1 us.
* Gear integration, so that the settling can take 20 ns steps. The collapse
* figures at tt and ff_hot matched those of 5 ns steps to 0.01 ns.
.param t_collapse=60u
.param t_fall=1u
.option method=gear
.csparam t_collapse={t_collapse}
.csparam t_stop={t_collapse + 1.5u}
.csparam vddh_half={vddh/2}
.csparam vdd_run={vdd}

* SUPPLIES
vvddh vddh 0 pwl 0 0 1u {vddh}
vvdd vdd 0 pwl 0 0 1u {vdd} {t_collapse} {vdd} {t_collapse + t_fall} 0

* PD FROM CORE LOGIC
xpdbuf 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* The run's 20 ns steps would blur CLAMP's edge. Each pulse edge is a breakpoint,
* so this train holds the step at 1 ns or less through the collapse.
vstep step 0 pulse(0 1 {t_collapse} 100p 100p 900p 2n 750)
rstep step 0 1k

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
save v(vdd) v(clamp) v(rail_ok) v(xdut.rl)
tran 20n $&t_stop 0 20n uic

let unset = -1e9
let clamp_rise = unset

* AWAKE AND SETTLED BEFORE THE COLLAPSE
let before = t_collapse - 100n
let drift_from = t_collapse - 10u
meas tran clamp_before find v(clamp) at=$&before
meas tran rail_ok_before find v(rail_ok) at=$&before
meas tran rl_before find v(xdut.rl) at=$&before
meas tran rl_earlier find v(xdut.rl) at=$&drift_from
let awake = (clamp_before lt 0.1 * vddh_half) & (rail_ok_before gt 0.9 * vdd_run)
let rl_drift_mv = (rl_earlier - rl_before) * 1000

* CLAMP AFTER THE COLLAPSE STARTS
meas tran clamp_rise when v(clamp)=$&vddh_half rise=1 from=$&t_collapse
let collapse_clamp_ns = (clamp_rise - t_collapse) * 1e9

echo "rl_drift_mv = $&rl_drift_mv"
if awake & (clamp_rise > t_collapse)
  meas tran vdd_at_clamp find v(vdd) at=$&clamp_rise
  echo "collapse_clamp_ns = $&collapse_clamp_ns"
  echo "vdd_at_clamp_v = $&vdd_at_clamp"
else
  echo "collapse_clamp_ns not measured: not awake before the collapse, or CLAMP never rose"
end
.endc
.end
