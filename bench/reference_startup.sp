detector reference start-up from a VDDH ramp
* VDDH ramps from 0 to the corner's value in 1 us with no operating point and
* PD low, the core rail absent (vdd_present = 0) or already up. RL is judged
* against its mean over the last 5 us of an 80 us run, from VDDH entering its
* range (4.5 V). Once STARTB has fallen, RL must approach its end value from
* above, and its largest fall below that value is the undershoot.
.param vdd_present=1
.param t_ramp=1u
.option method=gear
.csparam t_in={t_ramp * min(4.5, vddh) / vddh}
.csparam t_stop=80u
.csparam vddh_half={vddh/2}

* SUPPLIES
vvddh vddh 0 pwl 0 0 {t_ramp} {vddh}
vvdd vdd 0 {vdd * vdd_present}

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
save v(vddh) v(xdut.rl) v(xdut.startb)
tran 5n $&t_stop 0 5n uic

* END VALUE
let end_from = t_stop - 5u
meas tran rl_end avg v(xdut.rl) from=$&end_from to=$&t_stop
let rl = v(xdut.rl)

* SETTLING
* The last sample more than 2% off the end value sets the figure.
let off = abs(rl - rl_end) gt 0.02 * rl_end
let t_last = vecmax(off * time)
let settle_us = max(0, t_last - t_in) * 1e6

* UNDERSHOOT AFTER THE KICK
let kick_end = -1
meas tran kick_end when v(xdut.startb)=$&vddh_half fall=last
let after_kick = time gt kick_end
let undershoot_mv = vecmax((rl_end - rl) * after_kick) * 1000

echo "rl_end_v = $&rl_end"
if rl_end > 0.5
  echo "settle_us = $&settle_us"
else
  echo "settle_us not measured: RL ends below 0.5 V, the reference did not start"
end
if (rl_end > 0.5) & (kick_end > 0)
  let kick_end_us = kick_end * 1e6
  echo "kick_end_us = $&kick_end_us"
  echo "undershoot_mv = $&undershoot_mv"
else
  echo "undershoot_mv not measured: STARTB never fell, or the reference did not start"
end
.endc
.end
