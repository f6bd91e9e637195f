* detector trips of both rails, short enough for a mismatch run
* Both rails come up together from 0 with PD low. VDD then falls to 1.0 V and
* returns, 100 us each way, and VDDH falls to 2.5 V and returns in the same times.
* Gear integration: with the trapezoidal rule at 20 ns steps the rising VDD trip
* read 3 to 13 mV low. Gear at 20 ns gave the trips of 10 ns steps within 1 mV
* (three samples at ff_hot).
.option method=gear
.param t_settle=15u t_ramp=100u
.param t_vdd_low={t_settle + t_ramp} t_vdd_back={t_settle + 2*t_ramp + 3u}
.param t_h_start={t_vdd_back + 5u}
.param t_h_low={t_h_start + t_ramp} t_h_back={t_h_start + 2*t_ramp + 3u}
.csparam t_settle={t_settle}
.csparam t_vdd_low={t_vdd_low}
.csparam t_h_start={t_h_start}
.csparam t_h_low={t_h_low}
.csparam t_stop={t_h_back + 2u}
.csparam vddh_half={vddh/2}

* SUPPLIES
vvdd vdd 0 pwl 0 0 1u {vdd} {t_settle} {vdd} {t_vdd_low} 1.0 {t_vdd_low + 3u} 1.0 {t_vdd_back} {vdd}
vvddh vddh 0 pwl 0 0 1u {vddh} {t_h_start} {vddh} {t_h_low} 2.5 {t_h_low + 3u} 2.5 {t_h_back} {vddh}
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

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
save v(vdd) v(vddh) v(half) v(clamp) v(rail_ok)
tran 10n $&t_stop 0 20n uic

* A failed measure keeps the value it had, so each starts from a marker. The
* measures have names of their own, because ngspice prints every measure and a
* statistic row needs one value of each figure per sample.
let unset = -1e9
let clamp_fall_v = unset
let clamp_rise_v = unset
let ok_rise_v = unset
let h_fall_v = unset
let h_rise_v = unset

* CORE RAIL TRIPS
meas tran clamp_fall_v find v(vdd) when v(clamp)=vddh_half rise=1 from=$&t_settle to=$&t_vdd_low
meas tran clamp_rise_v find v(vdd) when v(clamp)=vddh_half fall=1 from=$&t_vdd_low to=$&t_h_start
meas tran ok_rise_v find v(vdd) when v(rail_ok)=v(half) rise=1 from=$&t_vdd_low to=$&t_h_start

* VDDH TRIPS
meas tran h_fall_v find v(vddh) when v(rail_ok)=v(half) fall=1 from=$&t_h_start to=$&t_h_low
meas tran h_rise_v find v(vddh) when v(rail_ok)=v(half) rise=1 from=$&t_h_low

* FIGURES
if (clamp_fall_v > 0) & (clamp_rise_v > 0) & (ok_rise_v > 0)
  let hysteresis_mv = (clamp_rise_v - clamp_fall_v) * 1000
  let trip_rise_v = max(clamp_rise_v, ok_rise_v)
  echo "trip_fall_v = $&clamp_fall_v"
  echo "trip_rise_v = $&trip_rise_v"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "core rail trips not measured: CLAMP or RAIL_OK missed a crossing"
end
if (h_fall_v > 0) & (h_rise_v > 0)
  let vddh_hysteresis_mv = (h_rise_v - h_fall_v) * 1000
  echo "vddh_fall_v = $&h_fall_v"
  echo "vddh_rise_v = $&h_rise_v"
  echo "vddh_hysteresis_mv = $&vddh_hysteresis_mv"
else
  echo "VDDH trips not measured: RAIL_OK missed a crossing"
end
.endc
.end
