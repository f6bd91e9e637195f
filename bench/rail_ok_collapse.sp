ADARS core rail collapsing just as RAIL_OK rises, PD low, IN high
* With dip = 0 both rails come up together from 0 in 1 us, and VDD collapses to
* 0 in 1 us from the moment RAIL_OK first rises. With dip = 1 the circuit wakes,
* VDDH falls to vddh_low in 5 us, stays there for 2 us and returns in 1 us, and
* VDD collapses from the moment RAIL_OK returns. A first run finds that moment
* and a second run, identical up to it, collapses VDD there. CLAMP must rise
* within the detector's budget, and the row must be below 0.3 V from 400 ns
* after the collapse starts to the end of the run.
* The clock is stopped except for the wake before the dip. After RAIL_OK rises
* a count needs 34 periods (680 ns), and the collapse brings RAIL_OK down again
* well before that, so HOLD stays high through the collapse either way.
.param dip=0 vddh_low=0
.param t_collapse=1
* With dip = 0 the dip and the clock are put off beyond the run.
.param t_clock={dip > 0.5 ? 11u : 1} t_dip={dip > 0.5 ? 12.5u : 1}
.csparam dip={dip}
.csparam t_dip={t_dip}
.csparam t_clock={t_clock}
.csparam t_first={dip > 0.5 ? 32.5u : 15u}
.csparam vdd_run={vdd}
.csparam vddh_half={vddh/2}

* SUPPLIES
vvdd vdd 0 pwl(0 0 1u {vdd} {t_collapse} {vdd} {t_collapse + 1u} 0)
vvddh vddh 0 pwl(0 0 1u {vddh} {t_dip} {vddh} {t_dip + 5u} {vddh_low} {t_dip + 7u} {vddh_low}
+ {t_dip + 8u} {vddh})

* CORE INPUTS THROUGH BUFFERS
* 70 periods from 11 us: HOLD falls by 11.7 us and the clock is gone before the dip.
vclk_src clk_src 0 pulse(0 {vdd} {t_clock} 0.1n 0.1n 9.9n 20n 70)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 0
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 {vdd}
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vcount_src count_src 0 0
xbcount count_src 0 0 vdd vdd count sky130_fd_sc_hd__buf_2

* STEP CONTROL
* The sequencer's flops need a tight truncation error (see bench supply_order).
* With the default one, HOLD fell with no clock edge as RAIL_OK first rose at
* ss_hot, and the row came up.
.option trtol=1
* The run's 5 ns steps stepped over CLAMP's edge and read it up to 2 ns off.
* Each pulse edge is a breakpoint, so this train holds the step at 1 ns or less
* for 450 ns from the collapse, past the detector's budget.
vstep step 0 pulse(0 1 {t_collapse} 100p 100p 900p 2n 225)
rstep step 0 1k

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in pd clk count count count count count count row adars
rrow row far 500
crow far 0 2p

.control
set num_threads=1
save v(far) v(vdd) v(xdut.rail_ok) v(xdut.clamp) v(xdut.hold)
let half = vdd_run / 2
let unset = -1e9

* FIRST RUN, UP TO RAIL_OK RISING
let t_go = unset
if dip > 0.5
  stop when time > $&t_dip
  tran 1n $&t_first 0 5n uic
  delete all
  let t_wake = unset
  meas tran t_wake when v(xdut.hold)=$&half fall=1
  meas tran row_awake find v(far) at=$&t_dip
  stop when v(xdut.rail_ok) < $&half
  resume
  delete all
  stop when v(xdut.rail_ok) > $&half
  resume
  delete all
  meas tran t_go when v(xdut.rail_ok)=$&half rise=last from=$&t_dip
  let ready = (t_wake gt t_clock) & (t_wake lt t_dip) & (row_awake gt 1.8 * vddh_half)
else
  stop when v(xdut.rail_ok) > $&half
  tran 1n $&t_first 0 5n uic
  delete all
  meas tran t_go when v(xdut.rail_ok)=$&half rise=1
  let ready = 1
end
if (t_go < 0) | (ready < 0.5)
  echo "rail_ok_collapse not measured: no wake by the clock before the dip, or RAIL_OK never rose"
  quit 0
end

* SECOND RUN, COLLAPSING VDD THERE
* Vectors made now must outlive the first run's plot, so they go to const.
setplot const
let t_end = t_go + 2u
alterparam t_collapse=$&t_go
reset
tran 1n $&t_end 0 5n uic

* The second run must follow the first up to the collapse.
let t_again = unset
let t_out = 0
if dip > 0.5
  meas tran t_out when v(xdut.rail_ok)=$&half fall=1 from=$&t_dip
end
meas tran t_again when v(xdut.rail_ok)=$&half rise=1 from=$&t_out
let offset_ns = (t_again - t_go) * 1e9

* CLAMP FROM THE COLLAPSE
* The last time after the collapse's start that CLAMP is low sets its rise, and
* a CLAMP never low after the start counts as 0.
let clamp_low = (v(xdut.clamp) lt vddh_half) * (time ge t_go)
let t_low = vecmax(clamp_low * time)
let clamp_rise = t_go
let clamp_risen = t_low lt (t_end - 1n)
if (t_low > t_go) & clamp_risen
  let rise_from = t_low - 1n
  meas tran clamp_rise when v(xdut.clamp)=$&vddh_half rise=1 from=$&rise_from
end
let collapse_clamp_ns = (clamp_rise - t_go) * 1e9

* ROW SAMPLED EVERY 10 NS
let errors = 0
let checks = 0
let when = t_go + 400n
while when lt (t_end - 1n)
  meas tran level find v(far) at=$&when
  if level > 0.3
    let errors = errors + 1
  end
  let checks = checks + 1
  let when = when + 10n
end

let collapse_at_us = t_go * 1e6
echo "collapse_at_us = $&collapse_at_us"
if (abs(offset_ns) < 10) & (checks > 0)
  echo "rail_ok_offset_ns = $&offset_ns"
  echo "errors = $&errors"
  echo "checks = $&checks"
  if clamp_risen
    echo "collapse_clamp_ns = $&collapse_clamp_ns"
  else
    echo "collapse_clamp_ns not measured: CLAMP never rose after the collapse started"
  end
else
  echo "rail_ok_collapse not measured: the second run's RAIL_OK rose $&offset_ns ns off the first, or no row sample"
end
.endc
.end
