detector reference positive-feedback loop gain
* An AC current into PB gives the driving-point impedance of PB twice, with the
* loop working and with N1 shorted to AC ground, and T = 1 - Z(N1 shorted) / Z.
* Every path by which PB acts on itself runs through N1 (M111 into M115, and
* the start-up leg M6, C3 and M5), so Blackman's relation is exact here.

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* PD FROM CORE LOGIC
xpdbuf 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut vddh 0 vdd pd clamp rail_ok detector

* LOADS
* RAIL_OK drives the B_N inputs of the sequencer's nine reset gates.
xload1 pd rail_ok 0 0 vdd vdd nc1 sky130_fd_sc_hd__nor2b_1
xload2 pd rail_ok 0 0 vdd vdd nc2 sky130_fd_sc_hd__nor2b_1
xload3 pd rail_ok 0 0 vdd vdd nc3 sky130_fd_sc_hd__nor2b_1
xload4 pd rail_ok 0 0 vdd vdd nc4 sky130_fd_sc_hd__nor2b_1
xload5 pd rail_ok 0 0 vdd vdd nc5 sky130_fd_sc_hd__nor2b_1
xload6 pd rail_ok 0 0 vdd vdd nc6 sky130_fd_sc_hd__nor2b_1
xload7 pd rail_ok 0 0 vdd vdd nc7 sky130_fd_sc_hd__nor2b_1
xload8 pd rail_ok 0 0 vdd vdd nc8 sky130_fd_sc_hd__nor2b_1
xload9 pd rail_ok 0 0 vdd vdd nc9 sky130_fd_sc_hd__nor2b_1
xclampgate outnode clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rout vddh outnode 100k

* PROBES
iprobe 0 xdut.pb dc 0 ac 1
* ckill stays at 1 aF for the first sweep and is raised to 1 F for the second.
ckill xdut.n1 0 1e-18

.control
set num_threads=1
op

* The cell also rests at zero current, so the sweep is run only where the
* operating point has the reference biased and started.
let vrl_op = v(xdut.rl)
let vstart_op = v(xdut.start)
let vddh_op = v(vddh)
echo "reference at the operating point: RL $&vrl_op V, START $&vstart_op V"
if (vrl_op < 0.5) | (vstart_op < 0.5 * vddh_op)
  echo "loop gain not measured: the reference is not running at the operating point"
  quit 1
end

* LOOP CLOSED
ac dec 20 1 10g
let zpb = v(xdut.pb)

* N1 SHORTED
alter ckill 1
ac dec 20 1 10g
let zshort = v(xdut.pb)
let loop = 1 - zshort / ac1.zpb
let gain = mag(loop)
let peak_gain = vecmax(gain)
let dc_gain = gain[0]
echo "peak_gain = $&peak_gain"
echo "dc_gain = $&dc_gain"
.endc
.end
