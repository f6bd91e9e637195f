ADARS power-down current, both rails, clock stopped
.param vdd=1.8 vddh=5.0

* SUPPLIES
* The input buffers have their own source, so their current stays out of the figures.
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vbuf vdd_buf 0 {vdd}

* CORE INPUTS THROUGH BUFFERS
vpd_src pd_src 0 {vdd}
xbpd pd_src 0 0 vdd_buf vdd_buf pd sky130_fd_sc_hd__buf_2
vlow_src low_src 0 0
xbin low_src 0 0 vdd_buf vdd_buf in sky130_fd_sc_hd__buf_2
xbclk low_src 0 0 vdd_buf vdd_buf clk sky130_fd_sc_hd__buf_2
xbcount low_src 0 0 vdd_buf vdd_buf count sky130_fd_sc_hd__buf_2

* CIRCUIT AND ROW
* The blocks are wired here exactly as in spice/adars.spice, because the
* detector's VDDH current can only be read through a sense source in its lead.
.include ../build/rtl/wake_sequencer.spice
xbias vdd 0 pd ibn bias
xsequencer vdd 0 clk pd rail_ok count count count count count count hold
+ wake_sequencer
xshifter vdd vddh 0 in hold ibn clamp out level_shifter
vdetector vddh vddh_detector 0
xdetector vddh_detector 0 vdd pd clamp rail_ok detector
xdriver vddh 0 out row driver
rrow row far 500
crow far 0 2p

.tran 5n 3u

.control
set num_threads=1
save i(vvdd) i(vvddh) i(vdetector) v(vdd) v(vddh) v(clamp) v(hold) v(far)
run
let rail = v(vdd)[0]
let railh = v(vddh)[0]

* CURRENTS
meas tran vdd_avg avg i(vvdd) from=2u to=3u
meas tran vddh_avg avg i(vvddh) from=2u to=3u
meas tran detector_avg avg i(vdetector) from=2u to=3u
meas tran detector_early avg i(vdetector) from=2u to=2.5u
meas tran detector_late avg i(vdetector) from=2.5u to=3u

* STATE CHECKS
* A detector bias still creeping up at the end, or a block not in its
* power-down state, would give a low figure, so both void the run.
meas tran clamp_min min v(clamp) from=2u to=3u
meas tran hold_min min v(hold) from=2u to=3u
meas tran row_max max v(far) from=2u to=3u
let drift = abs(detector_late - detector_early) / abs(detector_avg)
if drift > 0.02
  echo "Error: detector current still moving at the end of the run"
end
if clamp_min < 0.9 * railh
  echo "Error: CLAMP not held high in power-down"
end
if hold_min < 0.9 * rail
  echo "Error: HOLD not held high in power-down"
end
if row_max > 0.1
  echo "Error: row not held low in power-down"
end

let i_vdd_ua = -vdd_avg * 1e6
let i_vddh_ua = -vddh_avg * 1e6
let i_total_ua = i_vdd_ua + i_vddh_ua
let i_detector_ua = detector_avg * 1e6
echo "i_total_ua = $&i_total_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vddh_ua = $&i_vddh_ua"
echo "i_detector_ua = $&i_detector_ua"
.endc
.end
