ADARS core rail sagging while awake
* The four analog blocks are wired as in the top level, with HOLD held low by
* the bench: the sequencer, reset by RAIL_OK, could only help, so the row rests
* on CLAMP and the level shifter alone. VDD falls from the corner's value to 0
* in sag_s. In the slow sag IN toggles every 100 ns and the row is sampled
* late in every half-period, in the fast sag IN stays high and the row is
* sampled every 50 ns. Until CLAMP rises the row must follow IN, from 20 ns
* after it rises the row must be low whatever IN is, and from 300 ns after VDD
* reaches 0 it must be low in any case. The last high half with the row up
* gives the VDD where the clamp took over.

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
let halfh = v(vddh)[0] / 2
let high90 = 0.9 * v(vddh)[0]

* AWAKE BEFORE THE SAG
meas tran awake find v(far) at=1.15u
let errors = 0
if awake < high90
  let errors = errors + 1
end

* CLAMP TAKING OVER
* A failed measure keeps its old value, so a CLAMP that never rises leaves the
* marker, counts as an error and leaves every sample to the rail's own rule.
let clamp_at = -1
meas tran clamp_at when v(clamp)=$&halfh rise=1 from=$&t_sag
if clamp_at < t_sag
  echo "CLAMP never rose during the sag"
  let errors = errors + 1
  let clamp_at = t_end + 1
end
let row_low_from = clamp_at + 20n
let rail_gone_from = t_gone + 300n

* ROW SAMPLED IN EVERY HALF-PERIOD
let checks = 0
let follow_vdd_v = 0
if sag_s > 10u
  let when = t_sag + 95n
  let step = 100n
  let in_high = 0
else
  let when = t_sag + 50n
  let step = 50n
  let in_high = 1
end
while when < t_end
  meas tran level find v(far) at=$&when
  let judged = 1
  if (when ge row_low_from) or (when ge rail_gone_from) or (in_high = 0)
    if level > 0.3
      let errors = errors + 1
    end
  else
    if when lt clamp_at
      if level < high90
        let errors = errors + 1
      end
    else
      let judged = 0
    end
  end
  let checks = checks + judged
  if (sag_s > 10u) and (in_high = 1) and (level > high90)
    meas tran vdd_high find v(vdd) at=$&when
    let follow_vdd_v = vdd_high
  end
  if sag_s > 10u
    let in_high = 1 - in_high
  end
  let when = when + step
end

* ROW DOWN BEHIND CLAMP
* An IN-high sample that falls while the row is still coming down is replaced
* by this one, 20 ns after CLAMP.
if row_low_from < t_end
  meas tran level find v(far) at=$&row_low_from
  if level > 0.3
    let errors = errors + 1
  end
  let checks = checks + 1
end

meas tran late_max max v(far) from=$&t_gone to=$&t_end
let row_late_v = late_max
echo "errors = $&errors"
echo "checks = $&checks"
echo "row_late_v = $&row_late_v"
echo "follow_vdd_v = $&follow_vdd_v"
if sag_s < 10u
  let row_down = -1
  meas tran row_down when v(far)=$&halfh fall=1 td=$&t_sag
  if row_down < t_sag
    echo "the row never fell during the sag"
  else
    let row_down_ns = (row_down - t_sag) * 1e9
    echo "row_down_ns = $&row_down_ns"
    if clamp_at < t_end
      let clamp_row_ns = (row_down - clamp_at) * 1e9
      echo "clamp_row_ns = $&clamp_row_ns"
    end
  end
end
.endc
.end
