level shifter pull-down to current-limit ratio
* OUTB is held at VDDH/2 by the bench. With IN low and OUT pulled low, the
* source takes the current limit through the latch PMOS. With IN high the latch
* PMOS is off and the source gives the cascoded pull-down current. Then VDD
* sags slowly with IN high, to find where the pull-down falls to the limit.

.param vdd=1.8 vddh=5.0

* SUPPLIES
vvdd vdd 0 pwl(0 {vdd} 3u {vdd} 13u 0.3)
vvddh vddh 0 {vddh}

* CORE INPUTS THROUGH BUFFERS
vin_src in_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vhold_src hold_src 0 0
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 0
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vclamp clamp 0 0

* DEVICES AND LOAD
xbias vdd 0 pd ibn bias
xls vdd vddh 0 in hold ibn clamp out level_shifter
xdrv vddh 0 out row driver
rrow row far 500
crow far 0 2p
vforce xls.outb force 0
vmid force 0 {vddh/2}

.control
set num_threads=1
save v(vdd) i(vforce)
tran 2n 13u
meas tran limit_a avg i(vforce) from=1.2u to=1.4u
meas tran pulldown_a avg i(vforce) from=2.6u to=2.9u
if limit_a lt 0.5u
  echo "ratio: the current limit never flowed"
  quit 1
end
let loss_level = -limit_a
meas tran loss_vdd_v find v(vdd) when i(vforce)=$&loss_level rise=1 from=3u
let ratio = -pulldown_a / limit_a
let limit_ua = limit_a * 1e6
let pulldown_ua = -pulldown_a * 1e6
echo "ratio = $&ratio"
echo "limit_ua = $&limit_ua"
echo "pulldown_ua = $&pulldown_ua"
echo "loss_vdd_v = $&loss_vdd_v"
.endc
.end
