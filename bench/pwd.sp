ADARS pulse-width distortion, reference, level shifter, driver and row
.param vdd=1.8 vddh=5.0

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* CORE INPUTS THROUGH BUFFERS
vlow_src low_src 0 0
xbpd low_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbhold low_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
vin_src in_src 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* CLAMP TIE
xtie 0 0 vdd vdd tie_high clamp sky130_fd_sc_hd__conb_1

* BLOCKS AND ROW
* The sense source carries the reference current into the level shifter, to
* check that the reference has settled before the first edge.
xbias vdd 0 pd ibn bias
vibn ibn_shifter ibn 0
xshifter vdd vddh 0 in hold ibn_shifter clamp out level_shifter
xdriver vddh 0 out row driver
rrow row far 500
crow far 0 2p

.tran 0.5n 300n

.control
set num_threads=1
save v(vdd) v(vddh) v(in) v(far) i(vibn)
run
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2

* REFERENCE SETTLED
meas tran ibn_early avg i(vibn) from=70n to=80n
meas tran ibn_late avg i(vibn) from=85n to=95n
if abs(ibn_late - ibn_early) > 0.01 * abs(ibn_late)
  echo "Error: reference current still moving before the first edge"
end
if abs(ibn_late) < 1u
  echo "Error: reference current below 1 uA"
end

* DELAYS
meas tran tplh trig v(in) val=$&half rise=1 targ v(far) val=$&halfh rise=1
meas tran tphl trig v(in) val=$&half fall=1 targ v(far) val=$&halfh fall=1
meas tran row_before max v(far) from=0 to=100n
if row_before > 0.1 * v(vddh)[0]
  echo "Error: row not low before the first edge"
end

let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
let pwd_ns = abs(tplh_ns - tphl_ns)
echo "pwd_ns = $&pwd_ns"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
.endc
.end
