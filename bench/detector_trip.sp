* detector trips, PD to CLAMP delay and rail-loss clamp delay
.param t_ramp={(vdd - 1.0) / 2e3}
.param t_down=100u t_up={100u + t_ramp} t_end_ramp={100u + 2*t_ramp}
.param t_loss={t_end_ramp + 50u}
.csparam vddh_half={vddh/2}
.csparam t_loss={t_end_ramp + 50u}
.csparam t_stop={t_end_ramp + 53u}

* SUPPLIES
vvddh vddh 0 pwl 0 0 10u {vddh}
vvdd vdd 0 pwl 0 0 10u 0 20u {vdd} {t_down} {vdd} {t_up} 1.0 {t_end_ramp} {vdd}
+ {t_loss} {vdd} {t_loss + vdd/1.8e6} 0
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* PD FROM CORE LOGIC
vpdin pdin 0 pwl 0 0 40u 0 40.1u {vdd} 60u {vdd} 60.1u 0
xpdbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut vddh 0 vdd pd clamp rail_ok detector

* LOADS
xrailbuf rail_ok 0 0 vdd vdd rail_ok_out sky130_fd_sc_hd__buf_2
xclampgate outnode clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rout vddh outnode 100k

.control
set num_threads=1
save v(vdd) v(vddh) v(half) v(pd) v(clamp) v(rail_ok)
tran 2n $&t_stop uic

* PD TO CLAMP
meas tran pd_rise when v(pd)=v(half) rise=1 from=39u
meas tran clamp_rise when v(clamp)=2.5 rise=1 from=39u
meas tran pd_fall when v(pd)=v(half) fall=1 from=59u
meas tran clamp_fall when v(clamp)=2.5 fall=1 from=59u
let pd_clamp_rise_ns = (clamp_rise - pd_rise) * 1e9
let pd_clamp_fall_ns = (clamp_fall - pd_fall) * 1e9

* TRIPS
meas tran trip_fall_v find v(vdd) when v(clamp)=vddh_half rise=1 from=90u
meas tran trip_rise_v find v(vdd) when v(clamp)=vddh_half fall=1 from=90u
meas tran ok_fall_v find v(vdd) when v(rail_ok)=v(half) fall=1 from=90u
meas tran ok_rise_v find v(vdd) when v(rail_ok)=v(half) rise=1 from=90u
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1000

* RAIL LOSS
meas tran loss_cross when v(vdd)=trip_fall_v fall=1 from=$&t_loss
meas tran loss_clamp when v(clamp)=vddh_half rise=1 from=$&t_loss
let rail_clamp_ns = (loss_clamp - loss_cross) * 1e9

echo "trip_fall_v = $&trip_fall_v"
echo "trip_rise_v = $&trip_rise_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "rail_ok_fall_v = $&ok_fall_v"
echo "rail_ok_rise_v = $&ok_rise_v"
echo "pd_clamp_rise_ns = $&pd_clamp_rise_ns"
echo "pd_clamp_fall_ns = $&pd_clamp_fall_ns"
echo "rail_clamp_ns = $&rail_clamp_ns"
.endc
.end
