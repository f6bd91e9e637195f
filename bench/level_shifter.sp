ADARS level shifter delay, IN to OUT with the driver as its load
.param vdd=1.8 vddh=5.0

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* CORE INPUTS THROUGH BUFFERS
vlow_src low_src 0 0
xbpd low_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbhold low_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
vin_src in_src 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* CLAMP TIE
xtie 0 0 vdd vdd tie_high clamp sky130_fd_sc_hd__conb_1

* BLOCKS AND LOAD
* The reference and the driver stay schematic here; only the level shifter is drawn.
.include ../build/xschem/bias.spice
.include ../build/xschem/driver.spice
xbias vdd 0 pd ibn bias
xshifter vdd vddh 0 in hold ibn clamp out level_shifter
xdriver vddh 0 out row driver
rrow row far 500
crow far 0 2p

.tran 0.05n 200n

.control
set num_threads=1
save v(vdd) v(vddh) v(in) v(out)
run
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2

* LEVELS
meas tran out_before max v(out) from=60n to=100n
meas tran out_high min v(out) from=140n to=150n
meas tran out_after max v(out) from=190n to=200n
if out_before > 0.1 * v(vddh)[0]
  echo "Error: OUT not low before the rising edge"
end
if out_high < 0.9 * v(vddh)[0]
  echo "Error: OUT not high after the rising edge"
end
if out_after > 0.1 * v(vddh)[0]
  echo "Error: OUT not low after the falling edge"
end

* DELAYS
meas tran tplh trig v(in) val=$&half rise=1 targ v(out) val=$&halfh rise=1
meas tran tphl trig v(in) val=$&half fall=1 targ v(out) val=$&halfh fall=1
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
let delay_ns = tplh_ns
if tphl_ns > tplh_ns
  let delay_ns = tphl_ns
end
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
