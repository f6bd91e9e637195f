ADARS energy per row cycle, both rails, clock running
.param vdd=1.8 vddh=5.0

* SUPPLIES
* The input buffers have their own source, so their current stays out of the figures.
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vbuf vdd_buf 0 {vdd}

* CORE INPUTS THROUGH BUFFERS
vclk_src clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xbclk clk_src 0 0 vdd_buf vdd_buf clk sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xbpd pd_src 0 0 vdd_buf vdd_buf pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 pulse(0 {vdd} 1300n 0.1n 0.1n 49.9n 100n 10)
xbin in_src 0 0 vdd_buf vdd_buf in sky130_fd_sc_hd__buf_2
vcount_src count_src 0 0
xbcount count_src 0 0 vdd_buf vdd_buf count sky130_fd_sc_hd__buf_2

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in pd clk count count count count count count row adars
rrow row far 500
crow far 0 2p

.tran 0.5n 2300n

.control
set num_threads=1
save i(vvdd) i(vvddh) v(vdd) v(vddh) v(xdut.hold) v(far)
run
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2

* WAKE AND ROW
* Ten row pulses must lie inside the window, and the row must be back low at its end.
meas tran hold_fall when v(xdut.hold)=$&half fall=1
meas tran row_static max v(far) from=1000n to=1200n
meas tran row_first when v(far)=$&halfh rise=1
meas tran row_tenth when v(far)=$&halfh fall=10
meas tran row_end find v(far) at=2290n
if hold_fall > 950n
  echo "Error: HOLD still high at the start of the static window"
end
if row_static > 0.1 * v(vddh)[0]
  echo "Error: row not low in the static window"
end
if row_first < 1290n
  echo "Error: row rose before the first IN cycle"
end
if row_tenth > 2290n
  echo "Error: tenth row pulse ends outside the window"
end
if row_end > 0.1 * v(vddh)[0]
  echo "Error: row not back low at the end of the window"
end

* ENERGY
* Both windows span whole clock periods (static 10, cycles 50).
let power_core = -v(vdd) * i(vvdd)
let power_high = -v(vddh) * i(vvddh)
let power = power_core + power_high
meas tran static_energy integ power from=1000n to=1200n
meas tran cycle_energy integ power from=1290n to=2290n
meas tran cycle_core integ power_core from=1290n to=2290n
meas tran cycle_high integ power_high from=1290n to=2290n

let static_pj = static_energy / 2 * 1e12
let cycle_pj = cycle_energy / 10 * 1e12
let dynamic_pj = cycle_pj - static_pj
let cycle_vdd_pj = cycle_core / 10 * 1e12
let cycle_vddh_pj = cycle_high / 10 * 1e12
echo "cycle_pj = $&cycle_pj"
echo "static_pj = $&static_pj"
echo "dynamic_pj = $&dynamic_pj"
echo "cycle_vdd_pj = $&cycle_vdd_pj"
echo "cycle_vddh_pj = $&cycle_vddh_pj"
.endc
.end
