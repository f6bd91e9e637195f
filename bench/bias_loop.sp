bias positive-feedback loop gain
* An AC current into PG gives the driving-point impedance of PG twice, with the
* loop working and with NG shorted to AC ground, and T = 1 - Z(NG shorted) / Z.
* Blackman's impedance relation makes this exact for the PG-NG loop, because
* shorting NG removes every path by which PG acts on itself through the loop.

.param vdd=1.8 vddh=5.0

* SUPPLIES AND PD
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vpdin pdin 0 0
xbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* DEVICE AND LOAD
xdut vdd 0 pd ibn bias
* The level shifter itself is the load, so IBN carries the gates of MLIM and
* MLIMB beside MREF's diode. HOLD is high and IN and CLAMP are low, as while
* the sequencer counts after a wake.
vsense ibn_shifter ibn 0
xshifter vdd vddh 0 0 vdd ibn_shifter 0 shifter_out level_shifter

* PROBES
iprobe 0 xdut.pg dc 0 ac 1
* ckill stays at 1 aF for the first sweep and is raised to 1 F for the second.
ckill xdut.ng 0 1e-18

.control
set num_threads=1
op
let ibn_op = i(vsense)
if ibn_op lt 1u
  echo "the reference is not running at the operating point"
  quit 1
end

* LOOP CLOSED
ac dec 20 1k 10g
let zpg = v(xdut.pg)

* NG SHORTED
alter ckill 1
ac dec 20 1k 10g
let zshort = v(xdut.pg)
let loop = 1 - zshort / ac1.zpg
let gain = mag(loop)
let peak_gain = vecmax(gain)
let dc_gain = gain[0]
echo "peak_gain = $&peak_gain"
echo "dc_gain = $&dc_gain"
.endc
.end
