* detector bias start-up with the core rail present
* Both rails come up together from 0 with no operating point, VDDH in 1 us,
* PD low. The detector's VDDH current (bias, comparators and the fast path,
* whose pull-up is a mirror of the bias) must settle within 10% of its final
* value, and RAIL_OK must rise and stay high. The final value is the mean over
* 80 to 90 us.
* Gear integration: with the trapezoidal rule the VDDH current rang by about 20%
* around a settled state, since a capacitor now hangs on VDDH.
.option method=gear
.csparam t_ramp=1u
.csparam t_stop=90u

* SUPPLIES
vvddh vddh 0 pwl 0 0 1u {vddh}
vbias vddh vddh_dut 0
vvdd vdd 0 pwl 0 0 0.5u 0 1u {vdd}

* PD FROM CORE LOGIC
xpdbuf 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut vddh_dut 0 vdd pd clamp rail_ok detector

* LOADS
xrailbuf rail_ok 0 0 vdd vdd rail_ok_out sky130_fd_sc_hd__buf_2
xclampgate outnode clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rout vddh outnode 100k

.control
set num_threads=1
save v(vddh) v(vdd) v(clamp) v(rail_ok) i(vbias)
tran 5n $&t_stop uic

* FINAL CURRENT
let ivddh = i(vbias)
meas tran i_final avg ivddh from=80u to=90u
let final_na = i_final * 1e9

* SETTLING
* The last sample after the ramp that lies more than 10% off the final current
* sets the figure.
let err = abs(ivddh / i_final - 1)
let late = (err gt 0.1) * (time gt t_ramp)
let t_last = vecmax(late * time)
let settle_us = 0
if t_last > 0
  let settle_us = (t_last - t_ramp) * 1e6
end

* RAIL_OK
* The last time RAIL_OK was low sets its rise; it must be high at the end.
let rail_half = v(vdd)[length(v(vdd)) - 1] / 2
let ok_low = v(rail_ok) lt rail_half
let t_ok = vecmax(ok_low * time)
let rail_ok_us = (t_ok - t_ramp) * 1e6
let rail_ok_end = v(rail_ok)[length(v(rail_ok)) - 1]

echo "final_na = $&final_na"
echo "settle_us = $&settle_us"
if rail_ok_end > rail_half
  echo "rail_ok_us = $&rail_ok_us"
else
  echo "rail_ok_us not measured: RAIL_OK low at the end of the run"
end
.endc
.end
