* detector trips, PD to CLAMP delay and rail-loss clamp delay
.param t_ramp={(vdd - 1.0) / 2e3}
.param t_down=100u t_up={100u + t_ramp} t_end_ramp={100u + 2*t_ramp}
.param t_loss={t_end_ramp + 50u}
* With trips=0 the run ends after the PD edges, for rows that judge only those.
.param trips=1
.csparam trips={trips}
.csparam vdd_run={vdd}
.csparam vddh_half={vddh/2}
.csparam t_loss={t_end_ramp + 50u}
.csparam t_stop={trips > 0.5 ? t_end_ramp + 53u : 70u}

* Gear integration, so that the ramps can take 20 ns steps. With the trapezoidal
* rule at 20 ns steps the rising trip read 5 to 6 mV low against 2 ns steps.
* Gear at 20 ns gave the 2 ns figures within 0.5 mV at tt and ff_hot.
.option method=gear

* SUPPLIES
vvddh vddh 0 pwl 0 0 10u {vddh}
vvdd vdd 0 pwl 0 0 10u 0 20u {vdd} {t_down} {vdd} {t_up} 1.0 {t_end_ramp} {vdd}
+ {t_loss} {vdd} {t_loss + vdd/1.8e6} 0
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* Supply currents are read through these, since the thick PMOS under-reports its own drain current.
vsense_vddh vddh vddh_dut 0
vsense_vdd vdd vdd_dut 0

* PD FROM CORE LOGIC
vpdin pdin 0 pwl 0 0 40u 0 40.001u {vdd} 60u {vdd} 60.001u 0
xpdbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* The run's 20 ns steps would swallow the PD to CLAMP edges. Each pulse edge is a
* breakpoint, so these trains hold the step near 10 ps for 10 ns after each PD edge,
* and near 250 ps for the first microsecond of the rail loss.
vstep_rise step_rise 0 pulse(0 1 40u 5p 5p 5p 20p 500)
vstep_fall step_fall 0 pulse(0 1 60u 5p 5p 5p 20p 500)
vstep_loss step_loss 0 pulse(0 1 {t_loss} 100p 100p 100p 500p 2000)
rstep_rise step_rise 0 1k
rstep_fall step_fall 0 1k
rstep_loss step_loss 0 1k

xdut vddh_dut 0 vdd_dut pd clamp rail_ok detector

* LOADS
xrailbuf rail_ok 0 0 vdd vdd rail_ok_out sky130_fd_sc_hd__buf_2
xclampgate outnode clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rout vddh outnode 100k

.control
set num_threads=1
save v(vdd) v(vddh) v(half) v(pd) v(clamp) v(rail_ok) i(vsense_vddh) i(vsense_vdd)
tran 2n $&t_stop 0 20n uic

* A failed measure keeps the value it had, so every figure starts at a marker and is
* printed only if its measures moved off it.
let unset = -1e9
let pd_rise = unset
let clamp_rise = unset
let pd_fall = unset
let clamp_fall = unset
let trip_fall_v = unset
let trip_rise_v = unset
let ok_fall_v = unset
let ok_rise_v = unset
let loss_cross = unset
let loss_clamp = unset

* SETTLED STATE BEFORE EACH PD EDGE
meas tran clamp_awake find v(clamp) at=39.9u
meas tran rail_ok_awake find v(rail_ok) at=39.9u
meas tran clamp_asleep find v(clamp) at=59.9u
let awake_settled = (clamp_awake lt 0.1 * vddh_half) * (rail_ok_awake gt 0.9 * vdd_run)
let asleep_settled = clamp_asleep gt 1.9 * vddh_half

* PD TO CLAMP
meas tran pd_rise when v(pd)=v(half) rise=1 from=39.9u
meas tran clamp_rise when v(clamp)=vddh_half rise=1 from=39.9u
meas tran pd_fall when v(pd)=v(half) fall=1 from=59.9u
meas tran clamp_fall when v(clamp)=vddh_half fall=1 from=59.9u
let pd_clamp_rise_ns = (clamp_rise - pd_rise) * 1e9
let pd_clamp_fall_ns = (clamp_fall - pd_fall) * 1e9

* SUPPLY CURRENTS
meas tran pd_vddh avg i(vsense_vddh) from=55u to=59.9u
meas tran pd_vdd avg i(vsense_vdd) from=55u to=59.9u
let pd_vddh_na = pd_vddh * 1e9
let pd_vdd_na = pd_vdd * 1e9

if trips > 0.5
  meas tran awake_vddh avg i(vsense_vddh) from=90u to=99u
  meas tran awake_vdd avg i(vsense_vdd) from=90u to=99u
  let awake_vddh_ua = awake_vddh * 1e6
  let awake_vdd_ua = awake_vdd * 1e6

  * TRIPS
  meas tran trip_fall_v find v(vdd) when v(clamp)=vddh_half rise=1 from=90u
  meas tran trip_rise_v find v(vdd) when v(clamp)=vddh_half fall=1 from=90u
  meas tran ok_fall_v find v(vdd) when v(rail_ok)=v(half) fall=1 from=90u
  meas tran ok_rise_v find v(vdd) when v(rail_ok)=v(half) rise=1 from=90u
  let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1000
  let trip_margin_mv = (vdd_run - trip_fall_v) * 1000

  * RAIL LOSS
  meas tran loss_cross when v(vdd)=trip_fall_v fall=1 from=$&t_loss
  meas tran loss_clamp when v(clamp)=vddh_half rise=1 from=$&t_loss
  let rail_clamp_ns = (loss_clamp - loss_cross) * 1e9
end

* FIGURES
if trip_fall_v > 0
  echo "trip_fall_v = $&trip_fall_v"
  echo "trip_margin_mv = $&trip_margin_mv"
end
if trip_rise_v > 0
  echo "trip_rise_v = $&trip_rise_v"
end
if (trip_fall_v > 0) & (trip_rise_v > 0)
  echo "hysteresis_mv = $&hysteresis_mv"
end
if ok_fall_v > 0
  echo "rail_ok_fall_v = $&ok_fall_v"
end
if ok_rise_v > 0
  echo "rail_ok_rise_v = $&ok_rise_v"
end
if awake_settled & (pd_rise > 0) & (clamp_rise > 0)
  echo "pd_clamp_rise_ns = $&pd_clamp_rise_ns"
else
  echo "pd_clamp_rise_ns not measured: CLAMP or RAIL_OK unsettled before PD rose, or no crossing"
end
if asleep_settled & (pd_fall > 0) & (clamp_fall > 0)
  echo "pd_clamp_fall_ns = $&pd_clamp_fall_ns"
else
  echo "pd_clamp_fall_ns not measured: CLAMP low before PD fell, or no crossing"
end
if (loss_cross > 0) & (loss_clamp > 0)
  echo "rail_clamp_ns = $&rail_clamp_ns"
end
echo "pd_vddh_na = $&pd_vddh_na"
echo "pd_vdd_na = $&pd_vdd_na"
let pd_total_na = pd_vddh_na + pd_vdd_na
echo "pd_total_na = $&pd_total_na"
if trips > 0.5
  echo "awake_vddh_ua = $&awake_vddh_ua"
  echo "awake_vdd_ua = $&awake_vdd_ua"
end
.endc
.end
