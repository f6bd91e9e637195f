* whole circuit awake while VDDH drops out and returns, PD low
* Both rails come up together and the sequencer wakes once. VDDH then falls to
* vddh_low in 5 us, stays there for 2 us and returns in 1 us, with IN toggling
* every 100 ns. The row must be low from 50 ns after RAIL_OK falls until HOLD
* falls again, HOLD must fall N + 2 to N + 3 periods after RAIL_OK returns, and
* the row must then follow IN with full edges. The detector's delay is taken
* from VDDH falling through 2.6 V, and is zero where RAIL_OK falls first.
.param vddh_low=0
* The clock starts after the latest RAIL_OK that row detector_powerup_rail_ok allows
* (10 us after power-up), so the circuit is awake at every corner when VDDH dips.
.param t_clock=11u t_dip=12.5u
* The clock runs 50 periods for the wake, which ends with HOLD falling 34 periods
* after 11 us, and restarts on the same 20 ns grid as VDDH passes 2.6 V on its way
* back, below the lowest rising VDDH trip (row vddh_trip_rise), so before RAIL_OK
* can return. In between, the sequencer is awake and counted out, then held in
* reset by RAIL_OK, and clocking it cost most of the run's time.
.param t_return={t_clock + 20n * floor((t_dip + 7u + 1u * (2.6 - vddh_low) / (vddh - vddh_low) - t_clock) / 20n)}
.csparam t_dip={t_dip}
.csparam t_return={t_return}
* IN stays low until the clock starts: nothing is judged before the dip, and
* IN toggling through the rails' power-up cost run time for no check.
.csparam t_in={t_clock}
.csparam t_stop={t_dip + 18u}
.csparam vdd_run={vdd}

* SUPPLIES
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddh vddh 0 pwl(0 0 1u {vddh} {t_dip} {vddh} {t_dip + 5u} {vddh_low} {t_dip + 7u} {vddh_low}
+ {t_dip + 8u} {vddh})

* CORE INPUTS THROUGH BUFFERS
vclk_wake clk_src clk_mid pulse(0 {vdd} {t_clock} 0.1n 0.1n 9.9n 20n 50)
vclk_return clk_mid 0 pulse(0 {vdd} {t_return} 0.1n 0.1n 9.9n 20n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 0
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 pulse(0 {vdd} {t_clock} 0.1n 0.1n 99.9n 200n)
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vcount_src count_src 0 0
xbcount count_src 0 0 vdd vdd count sky130_fd_sc_hd__buf_2

* STEP CONTROL
* The sequencer's flops need a tight truncation error (see bench supply_order).
.option trtol=1

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in pd clk count count count count count count row adars
rrow row far 500
crow far 0 2p

.control
set num_threads=1
save v(far) v(vddh) v(xdut.rail_ok) v(xdut.hold)
let half = vdd_run / 2

* The run stops 450 ns after HOLD falls again after the dip.
stop when time > $&t_dip
tran 1n $&t_stop 0 5n uic
delete all
stop when v(xdut.hold) > $&half
resume
delete all
stop when v(xdut.hold) < $&half
resume
delete all
let t_hold = time[length(time) - 1]
let t_end = t_hold + 450n
stop when time > $&t_end
resume
let t_last = time[length(time) - 1]

let unset = -1e9
let t_wake = unset
let t_out = unset
let t_back = unset
meas tran t_wake when v(xdut.hold)=$&half fall=1
meas tran t_out when v(xdut.rail_ok)=$&half fall=1 from=$&t_dip
meas tran t_back when v(xdut.rail_ok)=$&half rise=last
meas tran vddh_out find v(vddh) at=$&t_out
let t_low = unset
meas tran t_low when v(vddh)=2.6 fall=1 from=$&t_dip
let t_held = t_out + 50n
meas tran row_out max v(far) from=$&t_held to=$&t_hold
let hold_to_rail = t_hold - t_back

* FIRST FULL EDGES
let t_high_end = t_in + 99n + 200n * ceil((t_hold + 20n - t_in - 99n) / 200n)
let t_low_end = t_in + 199n + 200n * ceil((t_hold + 20n - t_in - 199n) / 200n)
meas tran row_high find v(far) at=$&t_high_end
meas tran row_low find v(far) at=$&t_low_end
meas tran vddh_high find v(vddh) at=$&t_high_end

let errors = 0
if row_out > 0.3
  let errors = errors + 1
end
if row_high < 0.9 * vddh_high
  let errors = errors + 1
end
if row_low > 0.3
  let errors = errors + 1
end

if (t_wake > 0) & (t_wake < t_dip) & (t_out > t_dip) & (t_back > t_return) & (t_hold > t_back) & (t_last > t_low_end)
  let hold_after_rail_ns = hold_to_rail * 1e9
  echo "errors = $&errors"
  echo "row_out_v = $&row_out"
  echo "hold_after_rail_ns = $&hold_after_rail_ns"
  echo "vddh_at_rail_loss_v = $&vddh_out"
  if t_low > 0
    let rail_loss_delay_ns = max(0, t_out - t_low) * 1e9
    echo "rail_loss_delay_ns = $&rail_loss_delay_ns"
  end
else
  echo "vddh_dip not measured: no wake before the dip, RAIL_OK did not fall, or returned before the clock restarted, or HOLD never fell again"
end
.endc
.end
