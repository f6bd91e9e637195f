ADARS whole circuit, two wakes and a short pattern
.param vdd=1.8 vddh=5.0
.param wake_count=0
.param wake_cycles={wake_count == 0 ? 32 : (wake_count < 26 ? 26 : wake_count)}

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* CORE INPUTS THROUGH BUFFERS
vclk_src clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
* PD is released twice, at 100 ns on a falling CLK edge and at 1711 ns, 1 ns
* after a rising one. The second is the phase clear of the edge with the longest
* wait for the first edge that samples the release, so it gives the slower wake.
vpd_src pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 1500n 0 1500.1n {vdd} 1711n {vdd} 1711.1n 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0 1050n 0 1050.1n {vdd}
+ 1150n {vdd} 1150.1n 0 1250n 0 1250.1n {vdd} 1270n {vdd} 1270.1n 0
+ 1350n 0 1350.1n {vdd} 1450n {vdd} 1450.1n 0 1480n 0 1480.1n {vdd})
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vcount0_src count0_src 0 {vdd * (floor(wake_count) - 2 * floor(wake_count / 2))}
vcount1_src count1_src 0 {vdd * (floor(wake_count / 2) - 2 * floor(wake_count / 4))}
vcount2_src count2_src 0 {vdd * (floor(wake_count / 4) - 2 * floor(wake_count / 8))}
vcount3_src count3_src 0 {vdd * (floor(wake_count / 8) - 2 * floor(wake_count / 16))}
vcount4_src count4_src 0 {vdd * (floor(wake_count / 16) - 2 * floor(wake_count / 32))}
vcount5_src count5_src 0 {vdd * (floor(wake_count / 32) - 2 * floor(wake_count / 64))}
xbcount0 count0_src 0 0 vdd vdd count0 sky130_fd_sc_hd__buf_2
xbcount1 count1_src 0 0 vdd vdd count1 sky130_fd_sc_hd__buf_2
xbcount2 count2_src 0 0 vdd vdd count2 sky130_fd_sc_hd__buf_2
xbcount3 count3_src 0 0 vdd vdd count3 sky130_fd_sc_hd__buf_2
xbcount4 count4_src 0 0 vdd vdd count4 sky130_fd_sc_hd__buf_2
xbcount5 count5_src 0 0 vdd vdd count5 sky130_fd_sc_hd__buf_2

* EXPECTED WAKES
* The sequencer's reset ends when PD is low and RAIL_OK is high; RAIL_OK rises
* some time after PD falls (pd_rail_ok_ns), since the detector sends its good
* signal only while PD is low and its VDDH comparator restarts from HS low.
* HOLD drops on the edge N + 2 periods after the
* first rising CLK edge past that release. The row must stay low until 10 ns
* before that edge and be up 15 ns after it, 5 ns before a drop one period late
* would come. A release within 1 ns of an edge may be taken by that edge or the
* next, so the low window ends before the earlier drop and the high sample
* follows the later one. At tt and VDDH 5.5 V, RAIL_OK rises 19 ns after PD,
* and the second release reaches the flops with the edge at 1730 ns.
.csparam wake_cycles_run={wake_cycles}

* STEP CONTROL
* The sequencer's flops need a tight truncation error. With the default trtol
* at tt and -40 C, RESET_B rising 4 ns into the clock's high phase flipped two
* of the counter's master latches in one 0.5 ns step, where the trapezoidal
* rule made the nodes ring, and the count restarted at its value before
* power-down.
.option trtol=1

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in pd clk count0 count1 count2 count3 count4 count5 row adars
rrow row far 500
crow far 0 2p

.tran 0.5n 2520n

.control
set num_threads=1
save v(far) v(in) v(pd) v(xdut.clamp) v(xdut.rail_ok) v(vdd) v(vddh)
run
wrdata top_waves.txt v(in) v(pd) v(far) v(xdut.clamp)
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
let low10 = 0.1 * v(vddh)[0]
let high90 = 0.9 * v(vddh)[0]

* WAKES
* A wake that never comes leaves its measure failed (both are in the bench's
* may_fail), counts as an error and leaves wake_ns unprinted.
let wake_first = -1
let wake_again = -1
meas tran wake_first trig v(pd) val=$&half fall=1 targ v(far) val=$&halfh rise=1
meas tran wake_again trig v(pd) val=$&half fall=2 targ v(far) val=$&halfh rise=1 td=1700n
meas tran pd_off_first when v(pd)=$&half fall=1
meas tran pd_off_again when v(pd)=$&half fall=2
meas tran ok_first when v(xdut.rail_ok)=$&half rise=1 from=$&pd_off_first
meas tran ok_again when v(xdut.rail_ok)=$&half rise=1 from=$&pd_off_again
let release_first = max(pd_off_first, ok_first)
let release_again = max(pd_off_again, ok_again)
let edge_first_soon = 10n + 20n * ceil((release_first - 11n) / 20n)
let edge_first_late = 10n + 20n * ceil((release_first - 9n) / 20n)
let edge_again_soon = 10n + 20n * ceil((release_again - 11n) / 20n)
let edge_again_late = 10n + 20n * ceil((release_again - 9n) / 20n)
let wake_wait = (wake_cycles_run + 2) * 20n
let early_end = edge_first_soon + wake_wait - 10n
let early_again_end = edge_again_soon + wake_wait - 10n
let up_at = edge_first_late + wake_wait + 15n
let up_again_at = edge_again_late + wake_wait + 15n
meas tran early max v(far) from=0 to=$&early_end
meas tran early_again max v(far) from=1600n to=$&early_again_end
meas tran up find v(far) at=$&up_at
meas tran up_again find v(far) at=$&up_again_at

* DELAY AND EDGES
meas tran tplh trig v(in) val=$&half rise=1 td=1000n targ v(far) val=$&halfh rise=1 td=1000n
meas tran tphl trig v(in) val=$&half fall=1 td=1100n targ v(far) val=$&halfh fall=1 td=1100n
meas tran rise trig v(far) val=$&low10 rise=1 td=1000n targ v(far) val=$&high90 rise=1 td=1000n
meas tran fall trig v(far) val=$&high90 fall=1 td=1100n targ v(far) val=$&low10 fall=1 td=1100n

* PD TO CLAMP
meas tran clamp_off_first trig v(pd) val=$&half fall=1 targ v(xdut.clamp) val=$&halfh fall=1
meas tran clamp_off_again trig v(pd) val=$&half fall=2 targ v(xdut.clamp) val=$&halfh fall=2
meas tran clamp_on trig v(pd) val=$&half rise=1 td=1400n targ v(xdut.clamp) val=$&halfh rise=1 td=1400n

* ROW LEVELS
* The row after the second wake is judged by up_again, at its computed edge.
compose sample_at values 90n 500n 950n 1040n 1140n 1240n 1265n 1340n 1440n 1475n 1495n 1590n
+ 1700n 2100n
compose expect values 0 0 1 0 1 0 1 0 1 0 1 0 0 0
let errors = 0
let index = 0
while index < length(sample_at)
  let when = sample_at[index]
  meas tran level find v(far) at=$&when
  if expect[index] = 1
    if level < high90
      let errors = errors + 1
    end
  else
    if level > low10
      let errors = errors + 1
    end
  end
  let index = index + 1
end
if early > 0.3
  let errors = errors + 1
end
if early_again > 0.3
  let errors = errors + 1
end
if up < high90
  let errors = errors + 1
end
if up_again < high90
  let errors = errors + 1
end
if (wake_first < 0) | (wake_again < 0)
  let errors = errors + 1
end

let wake = max(wake_first, wake_again)
let clamp_off = max(clamp_off_first, clamp_off_again)
let wake_ns = wake * 1e9
let tpd_ns = max(tplh, tphl) * 1e9
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
let pd_clamp_fall_ns = clamp_off * 1e9
let pd_clamp_rise_ns = clamp_on * 1e9
let pd_rail_ok_ns = max(ok_first - pd_off_first, ok_again - pd_off_again) * 1e9
echo "errors = $&errors"
if (wake_first > 0) & (wake_again > 0)
  echo "wake_ns = $&wake_ns"
else
  echo "wake_ns not measured: a wake never came"
end
echo "tpd_ns = $&tpd_ns"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "pd_clamp_fall_ns = $&pd_clamp_fall_ns"
echo "pd_clamp_rise_ns = $&pd_clamp_rise_ns"
echo "pd_rail_ok_ns = $&pd_rail_ok_ns"
.endc
.end
