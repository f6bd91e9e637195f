detector reference output noise at RL
* Both rails at the corner's values with PD low, so that the comparators see RL.
* The strips' part is summed from the thermal and flicker generators of every
* res_high_po strip of the detector, so a resistor model that makes no noise gives zero.
* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and M117 is
* such a switch between RL and VSEL, so the total may read low.

* Sparse is named because KLU breaks .noise.
.option sparse

* SUPPLIES
* The noise run's operating point failed to converge with no AC value on its
* input source, so the core rail carries one.
vvdd vdd 0 dc {vdd} ac 1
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

.control
set num_threads=1
op

* OPERATING POINT
* The cell also rests at zero current, and RL must be the selected tap.
let vrl_op = v(xdut.rl)
let vstart_op = v(xdut.start)
let vsel_op = v(xdut.vsel)
let vddh_op = v(vddh)
echo "operating point: RL $&vrl_op V, VSEL $&vsel_op V, START $&vstart_op V"
if (vrl_op < 0.5) | (vstart_op < 0.5 * vddh_op) | (abs(vsel_op - vrl_op) > 1m)
  echo "reference noise not measured: the reference is not running on RL at the operating point"
  quit 1
end

noise v(xdut.rl) vvdd dec 20 1 1meg 1
setplot noise2

* STRIPS
* Every generator's integrated noise goes to noise.raw. The strips are summed after the
* run by bench/reference_noise_strips.py, which finds them in the netlist by model, so
* the sum reads the drawn detector's numbered strips as well as the schematic's names.
set filetype=ascii
write noise.raw all

let total_noise_uv = onoise_total * 1e6
echo "total_noise_uv = $&total_noise_uv"
.endc
.end
