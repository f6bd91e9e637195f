ADARS model fit, detector trips and CLAMP delays

* CORNER AND BLOCKS
.include header.spice
.include cells.spice
.include kit.spice

* TIMING
* PD is pulsed high from the operating point. VDD then goes down to vdd_low and
* back at the slow rate, drops quickly and comes up again at the fast rate, and
* at last collapses at 1.8 V/us. The rising trip lags by microseconds, so it is
* taken at both rates.
.param rate_slow=10e3
.param rate_fast=40e3
.param vdd_low=0.9
.param t_pd_rise=1u t_pd_fall=2u t_down=3u
.param t_low={t_down + (vdd - vdd_low) / rate_slow}
.param t_up={t_low + (vdd - vdd_low) / rate_slow}
.param t_drop={t_up + 2u} t_fast={t_drop + 1u}
.param t_fast_up={t_fast + (vdd - vdd_low) / rate_fast}
.param t_loss={t_fast_up + 2u} t_lost={t_loss + vdd / 1.8e6}
.param t_stop={t_lost + 1u}

* SUPPLIES
vvddh vddh 0 {vddh}
vvdd vdd 0 pwl(0 {vdd} {t_down} {vdd} {t_low} {vdd_low} {t_up} {vdd} {t_drop} {vdd}
+ {t_fast} {vdd_low} {t_fast_up} {vdd} {t_loss} {vdd} {t_lost} 0)

* PD FROM CORE LOGIC
vpd_src pd_src 0 pwl(0 0 {t_pd_rise} 0 {t_pd_rise + 0.1n} {vdd} {t_pd_fall} {vdd} {t_pd_fall + 0.1n} 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* DETECTOR AND LOADS
* CLAMP drives the level shifter's clamp gate, and RAIL_OK a core buffer.
xdetector vddh 0 vdd pd clamp rail_ok detector
xclampgate clamp_drain clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rclamp_drain vddh clamp_drain 100k
xbrail rail_ok 0 0 vdd vdd rail_ok_core sky130_fd_sc_hd__buf_2

.tran 10n {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(clamp)
run
wrdata detector.txt v(vdd) v(pd) v(clamp)
.endc
.end
