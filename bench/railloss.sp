ADARS with the core rail absent
* VDDH ramps up with VDD held at 0 V, then the VDD source lets go and the rail
* floats with 1 Mohm to VSS. Both rails start at zero with no operating point.

.param vdd=1.8 vddh=5.0
.param vddh_ramp_s=10u
.param t_float={vddh_ramp_s + 20u}
.param t_stop={t_float + 30u}
* Nothing switches fast here, so the step may grow with the ramp, 100 ns at 1 ms.
* With Gear integration the 1 ms ramp at tt gave the row's highest voltage of the
* trapezoidal rule at 20 ns steps (11.66 mV) in a quarter of the time.
.param t_max={max(20n, vddh_ramp_s / 10000)}
.option method=gear

* SUPPLIES
vvddh vddh 0 pwl(0 0 {vddh_ramp_s} {vddh})
vhold_core core_tie 0 0
score_tie core_tie vdd release 0 floatswitch
vrelease release 0 pwl(0 1 {t_float} 1 {t_float + 10n} 0)
rfloat vdd 0 1meg
.model floatswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* CORE INPUTS THROUGH BUFFERS
* The sources ask for IN and PD high, so the buffers drive whatever a dead or
* floating rail lets them.
vclk_src clk_src 0 0
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 {vdd}
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 {vdd}
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vcount_src count_src 0 0
xbcount count_src 0 0 vdd vdd count sky130_fd_sc_hd__buf_2

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in pd clk count count count count count count row adars
rrow row far 500
crow far 0 2p

.tran 10n {t_stop} 0 {t_max} uic

.control
set num_threads=1
save v(far) v(vdd) v(vddh) v(xdut.clamp)
run
meas tran row_max max v(far)
meas tran vdd_float_max max v(vdd)
let row_max_v = row_max
let vdd_float_v = vdd_float_max
let clamp_end_v = v(xdut.clamp)[length(v(xdut.clamp)) - 1]
echo "row_max_v = $&row_max_v"
echo "vdd_float_v = $&vdd_float_v"
echo "clamp_end_v = $&clamp_end_v"
.endc
.end
