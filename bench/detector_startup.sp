* detector bias start-up from a VDDH ramp with the core rail absent
.csparam t_ramp=10u
.csparam t_stop=90u

* SUPPLIES
vvddh vddh 0 pwl 0 0 10u {vddh}
vbias vddh vddh_dut 0
vvdd vdd_source 0 0
rvdd vdd_source vdd 1meg

* CORE RAIL RETURNS
* After the start-up the rail comes back to the corner's VDD through a bench
* switch, and the detector must report it good and release CLAMP.
vreturn vdd_return 0 pwl 0 0 65u 0 70u {vdd}
sreturn vdd_return vdd connect 0 returnswitch
vconnect connect 0 pwl 0 0 64u 0 64.01u 1
.model returnswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* PD FROM CORE LOGIC
xpdbuf 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut vddh_dut 0 vdd pd clamp rail_ok detector

* LOADS
xrailbuf rail_ok 0 0 vdd vdd rail_ok_out sky130_fd_sc_hd__buf_2
xclampgate outnode clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vload vddh_load 0 pwl 0 0 10u {vddh}
rout vddh_load outnode 100k

.control
set num_threads=1
save v(vddh) v(vdd) v(clamp) v(rail_ok) i(vbias)
tran 5n $&t_stop uic

* FINAL BIAS CURRENT
let ibias = i(vbias)
meas tran i_final avg ibias from=50u to=60u
let bias_na = i_final * 1e9

* SETTLING
* The last sample after the ramp that lies more than 10% off the final current
* sets the figure. With no bias at the end, a large value is printed.
let err = abs(ibias / i_final - 1)
let late = (err gt 0.1) * (time gt t_ramp) * (time lt 64u)
let t_last = vecmax(late * time)
let settle_us = 999
if i_final > 10n
  let settle_us = 0
  if t_last > 0
    let settle_us = (t_last - t_ramp) * 1e6
  end
end

* CLAMP AND RAIL_OK
meas tran t_1v when v(vddh)=1 rise=1
meas tran clamp_min_v min v(clamp) from=$&t_1v to=64u
let clamp_ratio = v(clamp) / v(vddh)
meas tran clamp_min_ratio min clamp_ratio from=$&t_1v to=64u
meas tran rail_ok_max_v max v(rail_ok) from=$&t_1v to=64u

* RELEASE ON THE RETURNING RAIL
let vddh_half = v(vddh)[length(v(vddh)) - 1] / 2
meas tran t_release when v(clamp)=$&vddh_half fall=1 from=64u
let release_us = (t_release - 70u) * 1e6

echo "settle_us = $&settle_us"
echo "bias_na = $&bias_na"
echo "clamp_min_v = $&clamp_min_v"
echo "clamp_min_ratio = $&clamp_min_ratio"
echo "rail_ok_max_v = $&rail_ok_max_v"
echo "release_us = $&release_us"
.endc
.end
