* whole circuit with the core rail up and VDDH arriving late, PD low
* VDD rises first and VDDH ramps in vddh_ramp_s, with IN toggling every 100 ns.
* The row must stay low until HOLD falls, HOLD must fall N + 2 to N + 3 clock
* periods after RAIL_OK rises, and the row must then follow IN with full edges.
* The clock starts once VDDH passes 3.1 V, 0.2 V below the lowest rising VDDH
* trip of any corner and mismatch sample (3.32 V at ss_hot, bench
* detector_mismatch). Before that the sequencer is held in reset by RAIL_OK in
* any case, and a RAIL_OK that rises before the clock shows up as a late HOLD.
* While VDDH ramps and the clock is stopped, IN toggles with a period of a
* fiftieth of the ramp (200 ns at the least), so that it is high and low in turn
* at every 2% of VDDH's ramp; from the first period boundary after the clock
* starts it toggles every 100 ns. Toggling every 100 ns through a 100 us ramp
* cost most of the run's time and visited each 5 mV of VDDH in both states.
.param vddh_ramp_s=1u
.param t_vddh=3u
.param t_clock={t_vddh + vddh_ramp_s * 3.1 / vddh}
.param in_slow={max(200n, vddh_ramp_s / 50)}
.param t_in_fast={t_vddh + in_slow * ceil((t_clock - t_vddh) / in_slow)}
.csparam t_clock={t_clock}
.csparam t_in={t_vddh}
.csparam t_stop={t_vddh + vddh_ramp_s + 12u}
.csparam vdd_run={vdd}

* SUPPLIES
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddh vddh 0 pwl(0 0 {t_vddh} 0 {t_vddh + vddh_ramp_s} {vddh})

* CORE INPUTS THROUGH BUFFERS
vclk_src clk_src 0 pulse(0 {vdd} {t_clock} 0.1n 0.1n 9.9n 20n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 0
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_slow in_slow 0 pulse(0 {vdd} {t_vddh} 0.1n 0.1n {in_slow / 2 - 0.1n} {in_slow})
vin_fast in_fast 0 pulse(0 {vdd} {t_in_fast} 0.1n 0.1n 99.9n 200n)
* Both are low and about to rise at t_in_fast, where the choice changes.
bin_src in_src 0 v = time < {t_in_fast} ? v(in_slow) : v(in_fast)
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vcount_src count_src 0 0
xbcount count_src 0 0 vdd vdd count sky130_fd_sc_hd__buf_2

* STEP CONTROL
* The sequencer's flops need a tight truncation error. With the default trtol
* and 1 ns steps, HOLD's master latch flipped when its set was released during
* the clock's high phase, and the counter skipped counts.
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

* The run stops 450 ns after HOLD falls, which covers one high and one low
* half of IN; until then the clock-driven part is the costly one.
* Steps may grow to 25 ns, which matters while VDDH ramps for up to 100 us with the
* clock stopped; once the clock runs its edges set the steps. row_before is read at
* the run's own points, and an edge of the row would itself force short steps.
stop when time > 2u
tran 1n $&t_stop 0 25n uic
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
let t_ok = unset
meas tran t_ok when v(xdut.rail_ok)=$&half rise=last
meas tran vddh_ok find v(vddh) at=$&t_ok
let hold_to_rail = t_hold - t_ok
meas tran row_before max v(far) from=0 to=$&t_hold

* FIRST FULL EDGES
* IN is high over [t_in + k * 200 ns, t_in + k * 200 ns + 100 ns]; the row is
* sampled 1 ns before the end of the first high and low halves that start
* at least 20 ns after HOLD falls.
let t_high_end = t_in + 99n + 200n * ceil((t_hold + 20n - t_in - 99n) / 200n)
let t_low_end = t_in + 199n + 200n * ceil((t_hold + 20n - t_in - 199n) / 200n)
meas tran row_high find v(far) at=$&t_high_end
meas tran row_low find v(far) at=$&t_low_end
meas tran vddh_high find v(vddh) at=$&t_high_end

let errors = 0
if row_before > 0.3
  let errors = errors + 1
end
if row_high < 0.9 * vddh_high
  let errors = errors + 1
end
if row_low > 0.3
  let errors = errors + 1
end

if (t_hold > 2u) & (t_ok > 0) & (t_last > t_low_end)
  let hold_after_rail_ns = hold_to_rail * 1e9
  echo "errors = $&errors"
  echo "row_before_hold_v = $&row_before"
  echo "hold_after_rail_ns = $&hold_after_rail_ns"
  echo "vddh_at_rail_ok_v = $&vddh_ok"
else
  echo "supply_order not measured: HOLD never fell, or the run ended before the checks"
end
.endc
.end
