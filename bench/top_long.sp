ADARS whole circuit, long pattern with two wakes
.param vdd=1.8 vddh=5.0

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* CORE INPUTS THROUGH BUFFERS
vclk_src clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 2500n 0 2500.1n {vdd} 2800n {vdd} 2800.1n 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd} 1200n {vdd} 1200.1n 0 1220n 0 1220.1n
+ {vdd} 1240n {vdd} 1240.1n 0 1260n 0 1260.1n {vdd} 1280n {vdd} 1280.1n 0 1380n 0 1380.1n
+ {vdd} 1400n {vdd} 1400.1n 0 1500n 0 1500.1n {vdd} 1600n {vdd} 1600.1n 0 1620n 0 1620.1n
+ {vdd} 1720n {vdd} 1720.1n 0 1740n 0 1740.1n {vdd} 1760n {vdd} 1760.1n 0 1860n 0 1860.1n
+ {vdd} 1960n {vdd} 1960.1n 0 1980n 0 1980.1n {vdd} 3600n {vdd} 3600.1n 0 3620n 0 3620.1n
+ {vdd} 3640n {vdd} 3640.1n 0 3740n 0 3740.1n {vdd} 3760n {vdd} 3760.1n 0 3860n 0 3860.1n
+ {vdd} 3960n {vdd} 3960.1n 0)
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vcount_src count_src 0 0
xbcount count_src 0 0 vdd vdd count sky130_fd_sc_hd__buf_2

* STEP CONTROL
* Two wakes, so the sequencer's flops need the tight truncation error of bench top.
.option trtol=1

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in pd clk count count count count count count row adars
rrow row far 500
crow far 0 2p

.tran 0.5n 4000n

.control
set num_threads=1
save v(far) v(vddh)
run
let low10 = 0.1 * v(vddh)[0]
let high90 = 0.9 * v(vddh)[0]

* ROW LEVELS
* Each sample sits late in a segment of the pattern: power-down, the wait for
* HOLD to drop, 100 ns and 20 ns pulses, the second power-down with IN high,
* and the second wake.
compose sample_at values 90n 700n 980n 1095n 1195n 1215n 1235n 1255n 1275n 1375n
+ 1395n 1495n 1595n 1615n 1715n 1735n 1755n 1855n 1955n 1975n 2450n 2550n
+ 2790n 3300n 3580n 3615n 3635n 3735n 3755n 3855n 3950n 3995n
compose expect values 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 1 0 1 0 1 0 1 0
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

* EARLY EDGES
* HOLD drops on the edge N + 2 periods after the first edge past each PD
* release (110 ns and 2810 ns), so the row must stay low until 10 ns before it.
let wake_edge = 110n + (32 + 2) * 20n - 10n
let wake_edge_again = 2810n + (32 + 2) * 20n - 10n
meas tran early max v(far) from=0 to=$&wake_edge
meas tran early_again max v(far) from=2520n to=$&wake_edge_again
if early > 0.3
  let errors = errors + 1
end
if early_again > 0.3
  let errors = errors + 1
end
let checks = length(sample_at) + 2
echo "errors = $&errors"
echo "checks = $&checks"
.endc
.end
