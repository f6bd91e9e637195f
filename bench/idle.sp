ADARS awake static current, both rails, no switching
.param vdd=1.8 vddh=5.0

* SUPPLIES
* The input buffers have their own source, so their current stays out of the figures.
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vbuf vdd_buf 0 {vdd}

* CORE INPUTS THROUGH BUFFERS
* The clock stops after 50 cycles (last edge near 1 us), well after HOLD falls
* at the default wake count, and the sequencer then holds its state.
vclk_src clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n 50)
xbclk clk_src 0 0 vdd_buf vdd_buf clk sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xbpd pd_src 0 0 vdd_buf vdd_buf pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 pwl(0 0 1600n 0 1600.1n {vdd})
xbin in_src 0 0 vdd_buf vdd_buf in sky130_fd_sc_hd__buf_2
vcount_src count_src 0 0
xbcount count_src 0 0 vdd_buf vdd_buf count sky130_fd_sc_hd__buf_2

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in pd clk count count count count count count row adars
rrow row far 500
crow far 0 2p

.tran 0.5n 2200n

.control
set num_threads=1
save i(vvdd) i(vvddh) v(vdd) v(vddh) v(xdut.hold) v(far)
run
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2

* WAKE AND ROW
meas tran hold_fall when v(xdut.hold)=$&half fall=1
meas tran row_rise when v(far)=$&halfh rise=1
meas tran row_low max v(far) from=1300n to=1600n
meas tran row_high min v(far) from=1900n to=2200n
if hold_fall > 950n
  echo "Error: HOLD still high when the clock stops"
end
if row_rise < 1600n
  echo "Error: row rose before IN"
end
if row_low > 0.1 * v(vddh)[0]
  echo "Error: row not low with IN low"
end
if row_high < 0.9 * v(vddh)[0]
  echo "Error: row not high with IN high"
end

* CURRENTS, IN LOW THEN IN HIGH
meas tran vdd_low avg i(vvdd) from=1300n to=1600n
meas tran vddh_low avg i(vvddh) from=1300n to=1600n
meas tran vdd_high avg i(vvdd) from=1900n to=2200n
meas tran vddh_high avg i(vvddh) from=1900n to=2200n

let i_total_low_ua = -(vdd_low + vddh_low) * 1e6
let i_total_high_ua = -(vdd_high + vddh_high) * 1e6
let i_vdd_ua = -vdd_low * 1e6
let i_vddh_ua = -vddh_low * 1e6
if i_total_high_ua > i_total_low_ua
  let i_vdd_ua = -vdd_high * 1e6
  let i_vddh_ua = -vddh_high * 1e6
end
let i_total_ua = i_vdd_ua + i_vddh_ua
echo "i_total_ua = $&i_total_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vddh_ua = $&i_vddh_ua"
echo "i_total_low_ua = $&i_total_low_ua"
echo "i_total_high_ua = $&i_total_high_ua"
.endc
.end
