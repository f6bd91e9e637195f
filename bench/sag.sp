ADARS core rail sagging while awake
* The four analog blocks are wired as in the top level, with HOLD held low by
* the bench: the sequencer, reset by RAIL_OK, could only help, so the row rests
* on CLAMP and the level shifter alone. VDD falls from the corner's value to 0
* in sag_s. In the slow sag IN toggles every 100 ns and the row is sampled
* late in every half-period: it must be low in every low half, and the last
* high half with the row up gives the VDD where the clamp took over. In the
* fast sag IN stays high and the row must be down soon after the rail has gone.

.param vdd=1.8 vddh=5.0
.param sag_s=100u
.param t_sag=1.2u
.param t_gone={t_sag + sag_s}
.param t_stop={t_gone + 1u}
.param toggle={sag_s > 10u ? 1 : 0}

* SUPPLIES
vvddh vddh 0 {vddh}
vvdd vdd 0 pwl(0 {vdd} {t_sag} {vdd} {t_gone} 0)

* CORE INPUTS THROUGH BUFFERS
vpd_src pd_src 0 0
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vhold_src hold_src 0 0
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
vin_src in_src 0 pulse({vdd} {vdd * (1 - toggle)} {t_sag} 0.1n 0.1n 99.9n 200n)
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* ANALOG BLOCKS AND ROW
xbias vdd 0 pd ibn bias
xshifter vdd vddh 0 in hold ibn clamp out level_shifter
xdetector vddh 0 vdd pd clamp rail_ok detector
xdriver vddh 0 out row driver
xrail_ok_load rail_ok 0 0 vdd vdd rail_ok_buffered sky130_fd_sc_hd__buf_2
rrow row far 500
crow far 0 2p

.tran 1n {t_stop} 0 10n

.control
set num_threads=1
save v(far) v(vdd) v(vddh) v(clamp)
run
let t_end = time[length(time) - 1]
let t_sag = 1.2u
let t_gone = t_end - 1u
let sag_s = t_gone - t_sag

* AWAKE BEFORE THE SAG
meas tran awake find v(far) at=1.15u
let errors = 0
if awake < 0.9 * v(vddh)[0]
  let errors = errors + 1
end

* ROW SAMPLED WHERE IT MUST BE LOW
let checks = 0
let follow_vdd_v = 0
if sag_s > 10u
  let when = t_sag + 95n
  let step = 200n
else
  let when = t_gone + 300n
  let step = 50n
end
while when < t_end
  meas tran level find v(far) at=$&when
  if level > 0.3
    let errors = errors + 1
  end
  let checks = checks + 1
  if sag_s > 10u
    let when_high = when + 100n
    meas tran level_high find v(far) at=$&when_high
    meas tran vdd_high find v(vdd) at=$&when_high
    if level_high > 0.9 * v(vddh)[0]
      let follow_vdd_v = vdd_high
    end
  end
  let when = when + step
end
meas tran late_max max v(far) from=$&t_gone to=$&t_end
let row_late_v = late_max
echo "errors = $&errors"
echo "checks = $&checks"
echo "row_late_v = $&row_late_v"
echo "follow_vdd_v = $&follow_vdd_v"
if sag_s < 10u
  let halfh = v(vddh)[0] / 2
  meas tran row_down when v(far)=$&halfh fall=1 td=$&t_sag
  let row_down_ns = (row_down - t_sag) * 1e9
  echo "row_down_ns = $&row_down_ns"
end
.endc
.end
