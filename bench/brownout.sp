ADARS brown-out with PD low
* PD stays low throughout, so only RAIL_OK resets the wake sequencer. Both
* rails come up together from 0 (no operating point), the clock starts with
* VDD, and the row must stay low until RAIL_OK has risen for the last time
* and then rise N + 2 periods later. At 13 us, with the row high, VDD drops
* to 0 for 1 us and returns: the row must be clamped while the rail is down
* and come back N + 2 periods after RAIL_OK does, never at a random moment.
* The detector's nA comparator takes microseconds to call a rail good, so
* the brown-out waits until 13 us, and the run stops 100 ns after the row's
* second edge (at 24 us if it never comes).

.param vdd=1.8 vddh=5.0
.csparam vddh_half={vddh/2}

* SUPPLIES
vvddh vddh 0 pwl(0 0 1u {vddh})
vvdd vdd 0 pwl(0 0 0.5u 0 1u {vdd} 13u {vdd} 13.5u 0 14u 0 14.5u {vdd})

* CORE INPUTS THROUGH BUFFERS
vclk_src clk_src 0 pulse(0 {vdd} 1010n 0.1n 0.1n 9.9n 20n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vlow_src low_src 0 0
xbpd low_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbcount low_src 0 0 vdd vdd count sky130_fd_sc_hd__buf_2
vin_src in_src 0 {vdd}
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in pd clk count count count count count count row adars
rrow row far 500
crow far 0 2p

* STEP CONTROL
* The sequencer's flops need a tight truncation error (see bench supply_order). With the
* default trtol, the counter jumped from 0 to 16 when RAIL_OK released the reset in the
* clock's high phase after the brown-out at ss_cold.
.option trtol=1

.control
set num_threads=1
save v(far) v(vdd) v(vddh) v(xdut.rail_ok)
stop when time > 14.6u
tran 0.5n 24u 0 2n uic
delete all
stop when v(far) > $&vddh_half
resume
delete all
let t_end = time[length(time) - 1] + 100n
stop when time > $&t_end
resume
let rail = v(vdd)[length(v(vdd)) - 1]
let half = rail / 2
let halfh = v(vddh)[length(v(vddh)) - 1] / 2

* ROW EDGES, ONE AFTER POWER-UP AND ONE AFTER THE BROWN-OUT
meas tran row_first when v(far)=$&halfh rise=1
meas tran row_second when v(far)=$&halfh rise=2

* RAIL_OK may rise and fall again while the detector starts, so each wake
* counts from the last time RAIL_OK was low before the row came up.
let rail_low = v(xdut.rail_ok) lt half
let rail_ok_first = vecmax(rail_low * (time lt row_first) * time)
let rail_ok_second = vecmax(rail_low * (time lt row_second) * time)
meas tran rail_gone when v(vdd)=1.0 fall=1
meas tran row_up find v(far) at=12.9u

* ROW HELD UNTIL RAIL_OK, AND WHILE THE RAIL IS DOWN
* The row is allowed 200 ns to fall once VDD has collapsed (sag bench).
let held_from = rail_gone + 200n
meas tran before_first max v(far) from=0 to=$&rail_ok_first
meas tran during_loss max v(far) from=$&held_from to=$&rail_ok_second
let errors = 0
if before_first > 0.3
  let errors = errors + 1
end
if during_loss > 0.3
  let errors = errors + 1
end
* up means above 90% of VDDH
if row_up < 1.8 * halfh
  let errors = errors + 1
end
echo "errors = $&errors"

* RAIL_OK TO THE ROW, AFTER POWER-UP AND AFTER THE BROWN-OUT
let rail_ok_after_vdd_us = (rail_ok_first - 1u) * 1e6
echo "rail_ok_after_vdd_us = $&rail_ok_after_vdd_us"
let rail_ok_after_vdd_us = (rail_ok_second - 14.5u) * 1e6
echo "rail_ok_after_vdd_us = $&rail_ok_after_vdd_us"
let wake_after_rail_ns = (row_first - rail_ok_first) * 1e9
echo "wake_after_rail_ns = $&wake_after_rail_ns"
let wake_after_rail_ns = (row_second - rail_ok_second) * 1e9
echo "wake_after_rail_ns = $&wake_after_rail_ns"
.endc
.end
