bias start-up from the zero-current state
* Settling runs from the PD edge at the cell, or from VDD reaching its final
* value, to the last sample more than 5% away from the final IBN current. A run
* that never settles prints the whole observed span instead.

.param vdd=1.8 vddh=5.0
.param ramp=0 trel=1u tramp=100u

* Trapezoidal integration rings sample to sample in i(vsense) on this stiff node.
.option method=gear

* SUPPLIES
vvdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} {1u+tramp} {vdd})
vvddh vddh 0 pwl(0 {vddh*(1-ramp)} 1u {vddh})
vcell vdd vdd_cell 0

* PD THROUGH A CORE BUFFER
vpdin pdin 0 pwl(0 {vdd*(1-ramp)} {trel} {vdd*(1-ramp)} {trel+100p} 0)
xbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* DEVICE AND LOAD
xdut vdd_cell 0 pd ibn bias
* The level shifter itself is the load, so IBN carries the gates of MLIM and
* MLIMB beside MREF's diode. HOLD is high and IN and CLAMP are low, as while
* the sequencer counts after a wake.
vsense ibn_shifter ibn 0
xshifter vdd vddh 0 0 vdd ibn_shifter 0 shifter_out level_shifter

.control
set num_threads=1
save time v(pd) v(vdd) i(vsense) i(vcell)

* PD RELEASE
tran 0.1n 4u 0 1n
let vhalf = vecmax(v(vdd)) / 2
meas tran trel_cell when v(pd)=$&vhalf fall=1
let t0 = trel_cell
let tend = 4u
let win = 300n
let ibn = i(vsense)
let wstart = tend - win
meas tran ifinal avg i(vsense) from=$&wstart to=$&tend
meas tran icell avg i(vcell) from=$&wstart to=$&tend
let band = 0.05 * abs(ifinal)
let late = (abs(ibn - ifinal) gt band) * (time ge t0)
let tout = vecmax(late * time)
let settle = 0
if tout gt t0
  let settle = tout - t0
end
if (ifinal lt 1u) or (tout gt (tend - 500n))
  echo "IBN did not settle after the PD release"
  let settle = tend - t0
end
let settle_ns = settle / 1n
let ibn_ua = ifinal / 1u
let vdd_ua = icell / 1u
echo "settle_ns = $&settle_ns"
echo "ibn_ua = $&ibn_ua"
echo "vdd_ua = $&vdd_ua"

* CORE RAMP
alterparam ramp=1
reset
tran 1n 104u 0 5n uic
let t0 = 101u
let tend = 104u
let win = 300n
let ibn = i(vsense)
let wstart = tend - win
meas tran ifinal avg i(vsense) from=$&wstart to=$&tend
let band = 0.05 * abs(ifinal)
let late = (abs(ibn - ifinal) gt band) * (time ge t0)
let tout = vecmax(late * time)
let settle = 0
if tout gt t0
  let settle = tout - t0
end
if (ifinal lt 1u) or (tout gt (tend - 500n))
  echo "IBN did not settle after the core ramp"
  let settle = tend - t0
end
let settle_ns = settle / 1n
let ibn_ua = ifinal / 1u
echo "settle_ns = $&settle_ns"
echo "ibn_ua = $&ibn_ua"
.endc
.end
