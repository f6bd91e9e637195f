ADARS while the core rail ramps up in power-down
* The rail ramps to 1.98 V, its maximum, and then settles to the corner's VDD.
* The row is judged from the start of the core ramp; its peak while VDDH came
* up first is printed apart.

.param vdd=1.8 vddh=5.0
.param core_ramp_s=1u
.param t_ramp=10u
.param t_top={t_ramp + core_ramp_s}
.param t_stop={t_top + 2.5u}
.param clock_start={core_ramp_s < 10u ? t_ramp : 1}

* SUPPLIES
vvddh vddh 0 pwl(0 0 5u {vddh})
vvdd vdd 0 pwl(0 0 {t_ramp} 0 {t_top} 1.98 {t_top + 1u} 1.98 {t_top + 1.1u} {vdd})

* CORE INPUTS
* A stopped clock starts after the run, so its edges add no time points.
vclk_src clk_src 0 pulse(0 1.98 {clock_start} 0.1n 0.1n 9.9n 20n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vin_src in_src 0 1.98
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vcount_src count_src 0 0
xbcount count_src 0 0 vdd vdd count sky130_fd_sc_hd__buf_2

* CIRCUIT AND ROW
.include ../spice/adars.spice
.include ../build/rtl/wake_sequencer.spice
xdut vdd vddh 0 in vdd clk count count count count count count row adars
rrow row far 500
crow far 0 2p

.tran 2n {t_stop} 0 10n uic

.control
set num_threads=1
save v(far) v(vdd)
run
meas tran core_start when v(vdd)=0.01 rise=1
meas tran row_max max v(far) from=$&core_start
meas tran row_vddh_max max v(far) to=$&core_start
let row_max_v = row_max
let vddh_ramp_row_max_v = row_vddh_max
echo "row_max_v = $&row_max_v"
echo "vddh_ramp_row_max_v = $&vddh_ramp_row_max_v"
.endc
.end
