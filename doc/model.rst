Behavioural model
=================

``model/adars.va`` (module ``adars_model``) models ADARS from IN to ROW as a
chain of smooth first-order states, and holds the row low as the detector does
when the core rail is lost or PD is asserted. It uses only ``ddt`` for its
states and ``tanh`` for switching, because OpenVAF simulates continuous-time
Verilog-A only, and event functions, ``transition`` and ``absdelay`` compile
there but give wrong results. The row itself is not modelled, and every bench
connects the real 500 ohm and 2 pF to ROW. ``make model`` compiles the model to
``build/model/adars.osdi``, and the fitting bench compiles its own copy in each
run folder.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDD
     - supply
     - core rail, sets the input thresholds at VDD/2 and is sensed by the rail comparator
   * - VDDH
     - supply
     - 5 V rail of the output stage
   * - VSS
     - supply
     - ground, reference of every state
   * - IN
     - input
     - row command on VDD
   * - PD
     - input
     - power-down, active high, clamps the row as the detector does
   * - HOLD
     - input
     - gates IN off when high, as the level shifter does
   * - ROW
     - output
     - row node, driven through r_pullup or r_pulldown

The wake sequencer is not part of the model. In the top level it drives HOLD,
so a system simulation drives HOLD itself, or ties it low and relies on PD and
the rail comparator for the hold.

Equations
---------

We write s(x, w) = (1 + tanh(x / w)) / 2 for a smooth step of width w. Every
state is a first-order lag towards a target, with one time constant while it
rises and another while it falls.

* Rail comparator. The state R is 1 for a good rail. Its target is
  s(VDD - V_T, ``trip_width``) with V_T = trip_rise + (trip_fall - trip_rise) R,
  so the trip follows the state and gives the hysteresis. R moves with
  tau_rail_rise towards a good rail and with tau_rail_fall towards a lost one.
* Clamp. The state U is 1 while the clamp is released. Its target is
  s(R - 1/2) (1 - s(V(PD) - VDD/2)), and it moves with tau_clamp_fall while
  CLAMP falls (U rises) and with tau_clamp_rise while CLAMP rises.
* Gating. The input INP = s(V(IN) - VDD/2) (1 - s(V(HOLD) - VDD/2)) uses
  ``switch_voltage`` as width.
* Latch decision. A lag D of INP with tau_shift_rise or tau_shift_fall. The
  latch drives OUT high at G = s(D - 1/2) s(U - 1/2), so the clamp acts on the
  latch, as CLAMP does on the transistors.
* OUT. dV_OUT/dt = S tanh(E / (S tau_out)) with E = G VDDH - V_OUT. Far from its
  rail OUT moves at the slew limit S, which is out_slew_rise (the latch current
  limit over the OUT capacitance) when E > 0 and out_slew_fall otherwise. Near
  the rail it settles with tau_out.
* Driver chain. A lag C of s(V_OUT - driver_threshold VDDH) with
  tau_chain_rise or tau_chain_fall. The output stage switches at P = s(C - 1/2).
* Output stage. I(VDDH to ROW) = P (VDDH - V_ROW) / r_pullup and
  I(ROW to VSS) = (1 - P) V_ROW / r_pulldown.

A lag behind a step crosses half its swing after tau ln 2. On a step of IN the
50% delay to the far node of the real row is therefore

    tau_shift ln 2 + d VDDH / S + tau_chain ln 2 + ln 2 (R + 500) 2 pF

where d is the distance of driver_threshold from OUT's starting rail and R is
r_pullup or r_pulldown (the smoothing adds a few picoseconds). Behind the output
stage, a load of R_load in series with C_load crosses a part f of its swing at

    t_f = tau_chain ln 2 + (R + R_load) C_load ln(1 / (1 - f))

after OUT passes the driver threshold. PD reaches the latch after
tau_clamp_rise ln 2, and on a VDD ramp at rate r the clamp lets go at

    V_release = trip_rise + r (tau_rail_rise + tau_clamp_fall) ln 2

A collapse of VDD through trip_fall reaches the latch after
(tau_rail_fall + tau_clamp_rise) ln 2. A run from zero state (``uic``) starts
with R and U at 0, that is with the rail lost and the row clamped. Each state
equation is scaled by ``c_state`` (1 pF) so that its currents stay in the
milliampere range.

Fitting bench
-------------

``model/fit.py`` is the signoff command bench ``model``, with cells bias,
level_shifter, detector and driver. The level shifter and the detector have a
layout key, so the bench receives their extraction (capacitance only), and the
bias and driver as schematics. At the corner it is given, the script copies the
corner's header and the netlists into its run folder as ``header.spice`` and
``cells.spice``, writes the kit's buffer and tie cells to ``kit.spice``, and runs
the decks below from ``model/``. Each deck is a plain ngspice file that writes
its vectors with ``wrdata``, and the script fills in the values it fits by
rewriting the ``.param`` lines of the copy in the run folder.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Use
   * - shifter.sp
     - bias and level_shifter, OUT loaded by the driver, ROW into 1 pF
     - latch, OUT and driver threshold parameters
   * - driver.sp
     - two drivers, IN from a ramp at OUT's fitted slews, into 250 ohm and 4 pF
       and into 1 kohm and 1 pF
     - chain lags and output resistances
   * - detector.sp
     - detector with its CLAMP and RAIL_OK loads, from the operating point
     - trips, comparator lags and CLAMP lags
   * - transistor.sp
     - bias, level_shifter and driver into 500 ohm and 2 pF
     - transistor delays
   * - model.sp
     - the model with the fitted card into 500 ohm and 2 pF
     - model delays and pulse-width distortion
   * - hold.sp
     - the model with IN high, PD pulsed, then VDD falling to 0 in 1 us
     - PD and rail-loss hold of the model
   * - railloss.sp
     - the model as in bench railloss, VDDH ramping in 10 us with VDD at 0 V,
       then VDD floating
     - highest row voltage of the model with the core rail absent

``stimulus.spice`` holds the supplies and buffered inputs that shifter.sp,
transistor.sp and model.sp share. IN, PD and HOLD come through
sky130_fd_sc_hd__buf_2 on VDD, HOLD stays low, PD is released at 10 ns, and the
second pair of IN edges (500 ns and 550 ns) is measured, after the reference
current has settled. In the transistor decks CLAMP is tied low by
sky130_fd_sc_hd__conb_1. ``card.spice`` is the model card. Its committed values
are an earlier tt fit, made for commit 07c267c before the bandgap detector, and
are not the present design's: their trips (trip_fall 1.185 V, trip_rise 1.255 V)
lie well under the present detector's (1.342 V falling and 1.400 V rising at tt,
bench detector_trip, in the results table of the clean-clone CI run of commit
08ecb89). Each corner's card comes from the model bench, which fits it on the
present netlists and writes it into the copy in its run folder
(``spec/model/CORNER/card.spice`` under the run's ``--out`` folder) before the
model decks run.

The detector deck pulses PD from 1 us to 2 us, then takes VDD from the corner's
value to 0.9 V and back at 10 mV/us, drops it to 0.9 V in 1 us and brings it up
at 40 mV/us, and last collapses it at 1.8 V/us. CLAMP must cross VDDH/2 exactly
seven times in that order, or the fit stops. The rising trip lags by several
microseconds (at tt, 1.304 V at 10 mV/us and 1.452 V at 40 mV/us in the run
below, against 1.246 V at 2 mV/us in bench detector_trip), so it is taken at
both rates, and the equation for V_release gives the trip and the lag. The
falling trip is read on the 10 mV/us ramp.

To run a deck by hand, run the bench once at the corner and start ngspice in
its run folder, for example::

    signoff sim signoff/adars.toml model --corner tt -j 1 --out /tmp/model_tt
    cd /tmp/model_tt/spec/model/tt && ngspice driver.sp

The folder holds the filled-in decks, the card, the compiled model and a
``.spiceinit`` with the lines that signoff's own runs use (``ng_nomodcheck``
among them, without which the slow corner stops ngspice on a negative Pclm in
the pfet_01v8 model). Another corner or netlist only needs other
``header.spice`` and ``cells.spice`` files.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Set by
     - Committed card, earlier tt fit (commit 07c267c)
   * - trip_fall
     - VDD at which a falling rail is lost
     - detector.sp, VDD where CLAMP rises on the 10 mV/us ramp
     - 1.185 V
   * - trip_rise
     - VDD at which a rising rail is good again
     - detector.sp, rising trips at 10 and 40 mV/us, extrapolated to zero rate
     - 1.255 V
   * - tau_rail_rise
     - comparator lag on a rising rail
     - detector.sp, from the same two trips, less tau_clamp_fall
     - 7.07 us
   * - tau_rail_fall
     - comparator lag on a falling rail
     - detector.sp, VDD through trip_fall to CLAMP rising in the collapse, over
       ln 2, less tau_clamp_rise
     - 71.2 ns
   * - tau_clamp_rise, tau_clamp_fall
     - PD path and CLAMP driver lag
     - detector.sp, PD at VDD/2 to CLAMP at VDDH/2, over ln 2
     - 7.69 ns, 2.65 ns
   * - driver_threshold
     - OUT level, over VDDH, at which the chain switches
     - shifter.sp, OUT when S1 crosses VDDH/2 on the rising edge, where OUT is slow
     - 0.481
   * - out_slew_rise
     - latch current limit over OUT capacitance
     - shifter.sp, OUT from 10% to driver_threshold on the rise
     - 5.32 V/ns
   * - out_slew_fall
     - pull-down current over OUT capacitance
     - shifter.sp, OUT from 90% to driver_threshold on the fall
     - 22.0 V/ns
   * - tau_shift_rise, tau_shift_fall
     - gating and latch decision lag
     - shifter.sp, IN at VDD/2 to OUT at 10% of its swing, less the slew time,
       over ln 2
     - 0.438 ns, 0.290 ns
   * - tau_chain_rise, tau_chain_fall
     - inverter chain lag
     - driver.sp, least squares over both loads
     - 0.488 ns, 0.801 ns
   * - r_pullup, r_pulldown
     - output stage resistance
     - driver.sp, least squares over both loads
     - 99.2 ohm, 75.3 ohm
   * - tau_out, switch_width, switch_voltage, trip_width, c_state
     - OUT settling, step widths, state scale
     - fixed
     - 20 ps, 0.005, 50 mV, 5 mV, 1 pF

driver.sp measures, for each load and edge, the time from IN at the driver
threshold to the far node at 30, 40, 50, 60 and 70% of its swing. These ten
times are linear in tau_chain ln 2 and R by the equation for t_f, and a
least-squares fit gives both. The bench prints the largest time residual of
that fit (``driver_fit_residual_ps``).

The bench prints ``delay_error_pct``, the larger of the two edges'
\|model - transistor\| over the transistor delay in percent, ``model_pwd_ns``,
the model's own \|tpLH - tpHL\| on the real row, both sets of delays, the hold
figures of hold.sp and railloss.sp, and every fitted parameter. It exits
non-zero when a simulation reports an error, when an output file is missing or
garbled, when a crossing is not found or CLAMP switches out of order, when the
least-squares points cannot separate lag from resistance, when the rising trip
is not above the falling one, or when a fitted time constant, slew or
resistance is not positive.

Results
-------

Each corner was run on its own, on the extracted level shifter and detector and
the schematic bias and driver, with::

    signoff sim signoff/adars.toml model --corner NAME -j 1 --out /tmp/model/final_NAME

for NAME in tt, ss_cold, ss_hot and ff_hot. A corner takes 33 to 40 s of CPU
time. Rows model_delay (at most 15%) and model_pwd (at most 0.7 ns) are met at
every corner. These runs, like the committed card, were made for commit 07c267c,
before the bandgap detector, so the detector parameters and the detector_trip
figures of this section are of the earlier detector; the results table of the
README and the datasheet gives rows model_delay and model_pwd of the present
design.

.. list-table:: Delay, model against transistors
   :header-rows: 1

   * - Corner
     - Transistor tpLH (ns)
     - Model tpLH (ns)
     - Transistor tpHL (ns)
     - Model tpHL (ns)
     - delay_error_pct
     - model_pwd_ns
   * - tt
     - 1.915
     - 1.919
     - 1.668
     - 1.665
     - 0.22
     - 0.254
   * - ss_cold
     - 2.097
     - 2.096
     - 1.800
     - 1.802
     - 0.13
     - 0.294
   * - ss_hot
     - 2.271
     - 2.263
     - 2.021
     - 2.017
     - 0.33
     - 0.246
   * - ff_hot
     - 1.856
     - 1.854
     - 1.606
     - 1.603
     - 0.21
     - 0.251

.. list-table:: Fitted signal-path parameters per corner
   :header-rows: 1

   * - Corner
     - tau_shift rise / fall (ns)
     - out_slew rise / fall (V/ns)
     - driver_threshold
     - tau_chain rise / fall (ns)
     - r_pullup / r_pulldown (ohm)
     - driver fit residual (ps)
   * - tt
     - 0.438 / 0.290
     - 5.32 / 22.0
     - 0.481
     - 0.488 / 0.801
     - 99.2 / 75.3
     - 36.0
   * - ss_cold
     - 0.634 / 0.428
     - 4.30 / 15.5
     - 0.482
     - 0.502 / 0.828
     - 91.4 / 67.3
     - 34.1
   * - ss_hot
     - 0.673 / 0.409
     - 4.33 / 12.4
     - 0.505
     - 0.608 / 1.053
     - 129.1 / 100.4
     - 52.2
   * - ff_hot
     - 0.392 / 0.235
     - 6.24 / 28.7
     - 0.483
     - 0.474 / 0.777
     - 103.0 / 81.3
     - 36.8

.. list-table:: Fitted detector parameters per corner
   :header-rows: 1

   * - Corner
     - trip_fall / trip_rise (V)
     - tau_clamp rise / fall (ns)
     - tau_rail_fall (ns)
     - tau_rail_rise (us)
   * - tt
     - 1.185 / 1.255
     - 7.69 / 2.65
     - 71.2
     - 7.07
   * - ss_cold
     - 1.171 / 1.265
     - 8.47 / 3.23
     - 94.5
     - 7.09
   * - ss_hot
     - 1.232 / 1.316
     - 11.38 / 3.82
     - 82.7
     - 5.67
   * - ff_hot
     - 1.328 / 1.442
     - 7.23 / 2.34
     - 56.6
     - 4.63

At tt, bench detector_trip on the extracted detector
(``signoff sim signoff/adars.toml detector_trip --corner tt -j 1``) gives a
falling trip of 1.188 V and a rising trip of 1.246 V at 2 mV/us, PD to CLAMP
in 5.40 ns and 1.83 ns, and a rail clamp of 59.5 ns, where the fit above gives
1.185 V, 1.255 V, 5.33 ns, 1.84 ns and 54.7 ns. The rail clamp of the fit is
taken from its own falling trip, 3 mV under the bench's, which the collapse
crosses 2 ns later.

Hold
----

In the cases below the model holds the row as the transistors do, and a VDD
collapse brings its row down within 15 ns of theirs. The figures below come from the same runs as the results above (model),
and from bench railloss at tt and bench sag at each corner with
``--at sag_s=1e-6`` (transistors, extracted level shifter and detector).

.. list-table::
   :header-rows: 1

   * - Corner
     - Row down after a 1 us VDD collapse starts, model (ns)
     - Same, bench sag, row_down_ns (ns)
     - PD rising to the row at VDDH/2, model (ns)
     - Highest row voltage, core rail absent, model (mV)
   * - tt
     - 397.5
     - 396.9
     - 6.70
     - 0.059
   * - ss_cold
     - 349.2
     - 342.5
     - 7.31
     - 0.066
   * - ss_hot
     - 305.6
     - 291.2
     - 9.58
     - 0.049
   * - ff_hot
     - 374.1
     - 375.2
     - 6.41
     - 0.053

Bench railloss at tt (``signoff sim signoff/adars.toml railloss --corner tt -j
1``) gives a highest row voltage of 17.9 mV with VDDH ramping in 10 us and
11.7 mV with a 1 ms ramp. The model gives 0.059 mV and 0.116 mV (the second from
railloss.sp run by hand in the tt run folder with ``vddh_ramp_s=1m``). Both are
far under the 0.3 V of row hold_core_absent. The model has no leakage and no
capacitance from VDDH to the row, so it does not show the transistors' few
millivolts.

Planted fault
-------------

``tests/faults/mirror_finger.patch`` enters the current limits MLIM and MLIMB
with W = 6 um, the width of one finger, in the schematic and in the layout
script, a 3:1 mirror where 12:1 was meant. With it applied to a copy of the
project and the level shifter rebuilt (``make build/xschem/level_shifter.spice
layout``), the model bench at tt (``signoff sim signoff/adars.toml model
--corner tt -j 1`` in that copy) fitted out_slew_rise at 0.58 V/ns (5.32 on the
design), tau_shift_rise at 0.735 ns and driver_threshold at 0.354. The model
then gives tpLH 4.843 ns and tpHL 1.634 ns, so model_pwd_ns is 3.21 and row
model_pwd fails, while the transistors agree with the model (tpLH 4.888 ns,
delay_error_pct 0.92) and row model_delay still passes. The same runs at
ss_cold, ss_hot and ff_hot give model_pwd_ns of 4.32, 3.49 and 2.74, with
delay_error_pct at most 0.78. The ``[[fault]]`` entry mirror_finger names row
model_pwd alone.

Limits
------

* The model has no bias start-up, wake sequencer, RAIL_OK or VDDH sensing. Its
  rail comparator is good at once in an operating point with VDD above the
  rising trip, and has no bias that must start first.
* The rising trip is a line through two ramp rates, 10 and 40 mV/us. Outside
  them the model's release is an extrapolation that was not compared with the
  transistors.
* The comparison runs leave out the sequencer and the detector, so their delays
  differ slightly from those of bench top.
* A single driver_threshold serves both edges. It is read while S1 switches, so
  it includes the first stage's lag at OUT's rise slew and moves with that slew
  (0.354 under the planted fault). driver.sp measures its lags from the same
  level on a ramp of the same slew, so the two stay consistent. On the fast
  fall of OUT the first stage lags the threshold crossing, and tau_chain_fall
  takes up the difference.
* The driver's own capacitance on ROW is not modelled. r_pullup and r_pulldown
  are effective values over the two loads, and the residuals above show what
  the single-pole form leaves out.
* OUT's slews are taken with the driver as the only load, as in the circuit. A
  different load on OUT would need shifter.sp again.
