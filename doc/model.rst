Behavioural model
=================

``model/adars.va`` (module ``adars_model``) models the signal path from IN to
ROW as three smooth stages. It uses only ``ddt`` for its states and ``tanh`` for
switching, because OpenVAF simulates continuous-time Verilog-A only, and event
functions, ``transition`` and ``absdelay`` compile there but give wrong results.
The row itself is not modelled. Benches connect the real 500 ohm and 2 pF to ROW.
``make model`` compiles it to ``build/model/adars.osdi``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDD
     - supply
     - core rail, sets the input threshold at VDD/2
   * - VDDH
     - supply
     - 5 V rail of the output stage
   * - VSS
     - supply
     - ground, reference of every state
   * - IN
     - input
     - row command on VDD
   * - HOLD
     - input
     - gates IN off when high, as the level shifter does
   * - ROW
     - output
     - row node, driven through R_up or R_dn

Equations
---------

We write s(x, w) = (1 + tanh(x / w)) / 2 for a smooth step of width w.

* Gating. The input INP = s(V(IN) - VDD/2) (1 - s(V(HOLD) - VDD/2)) uses
  ``switch_voltage`` as width.
* Latch decision. A first-order lag D of INP, dD/dt = (INP - D) / tau_shift,
  with tau_shift_rise while INP is above D and tau_shift_fall below it. The latch
  flips at G = s(D - 1/2).
* OUT. dV_OUT/dt = S tanh(E / (S tau_out)) with E = G VDDH - V_OUT. Far from its
  rail OUT moves at the slew limit S, which is out_slew_rise (the latch current
  limit over the OUT capacitance) when E > 0 and out_slew_fall otherwise. Near
  the rail it settles with tau_out.
* Driver chain. A first-order lag C of s(V_OUT - driver_threshold VDDH), with
  tau_chain_rise or tau_chain_fall chosen as for D. The output stage switches at
  P = s(C - 1/2).
* Output stage. I(VDDH to ROW) = P (VDDH - V_ROW) / r_pullup and
  I(ROW to VSS) = (1 - P) V_ROW / r_pulldown.

Behind the output stage, a load of R_load in series with C_load crosses a part f
of its swing at

    t_f = tau_chain ln 2 + (R + R_load) C_load ln(1 / (1 - f))

after OUT passes the driver threshold, where R is r_pullup or r_pulldown. On a
step of IN the 50% delay to the far node of the real row is therefore

    tau_shift ln 2 + d VDDH / S + tau_chain ln 2 + ln 2 (R + 500) 2 pF

where d is the distance of driver_threshold from OUT's starting rail (the
smoothing adds a few picoseconds). Each state equation is scaled by
``c_state`` (1 pF) so that its currents stay in the milliampere range.

Fitting bench
-------------

``model/fit.py`` is a signoff command bench::

    [[bench]]
    name = "model"
    command = "python3 model/fit.py"
    cell = ["bias", "level_shifter", "driver"]

At the corner it is given, it simulates the blocks through ``$SIGNOFF_HEADER``
and ``$SIGNOFF_NETLIST`` in three transistor runs. The model is fitted from the
first two, which never see the real row, and is then compared with the third.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Use
   * - A, level shifter
     - bias and level_shifter, OUT loaded by the driver, ROW into 1 pF
     - latch, OUT and driver threshold parameters
   * - B, driver
     - two drivers, IN from a PWL ramp with OUT's fitted slews, into 250 ohm
       and 4 pF and into 1 kohm and 1 pF
     - chain lag and output resistance
   * - comparison
     - bias, level_shifter and driver into 500 ohm and 2 pF (the real row)
     - transistor delays, against the model in the same place

In runs A and the comparison IN and HOLD come through sky130_fd_sc_hd__buf_2 on
VDD, HOLD stays low, and CLAMP is tied low by sky130_fd_sc_hd__conb_1. PD is
released through a third buffer at 10 ns, and the second pair of IN edges
(500 ns and 550 ns) is measured so that the reference current has settled. The
model run uses the same buffered IN and HOLD and the same row.

Run B measures, for each load and edge, the time from IN at the driver threshold
to the far node at 30, 40, 50, 60 and 70% of its swing. These ten times are
linear in tau_chain ln 2 and R by the equation above, and a least-squares fit
gives both. The bench prints the largest time residual of that fit
(``driver_fit_residual_ps``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted from
     - tt
   * - driver_threshold
     - OUT level, over VDDH, at which the chain switches
     - run A, OUT when S1 crosses VDDH/2 on the rising edge, where OUT is slow
     - 0.490
   * - out_slew_rise
     - latch current limit over OUT capacitance
     - run A, OUT from 10% to driver_threshold on the rise
     - 4.90 V/ns
   * - out_slew_fall
     - pull-down current over OUT capacitance
     - run A, OUT from 90% to driver_threshold on the fall
     - 23.5 V/ns
   * - tau_shift_rise, tau_shift_fall
     - gating and latch decision lag
     - run A, IN at VDD/2 to OUT at 10% of its swing, less the slew time, over ln 2
     - 0.395 ns, 0.290 ns
   * - tau_chain_rise, tau_chain_fall
     - inverter chain lag
     - run B, least squares over both loads
     - 0.454 ns, 0.902 ns
   * - r_pullup, r_pulldown
     - output stage resistance
     - run B, least squares over both loads
     - 68.8 ohm, 51.5 ohm
   * - tau_out, switch_width, switch_voltage, c_state
     - OUT settling, step widths, state scale
     - fixed at 20 ps, 0.005, 50 mV, 1 pF
     -

The bench prints ``delay_error_pct``, the larger of the two edges'
\|model - transistor\| over the transistor delay in percent, with both delays
and every fitted parameter. It exits non-zero when a simulation reports an
error, when an output file is missing or garbled, when a crossing is not found,
when the least-squares points cannot separate lag from resistance, or when a
fitted time constant, slew or resistance is not positive.

Results
-------

The figures below compare the model with the schematic netlists of bias,
level_shifter and driver (no layout exists yet). Each corner was run on its own
with::

    signoff sim signoff/adars.toml model --corner NAME

for NAME in tt, ss_cold, ss_hot and ff_hot. A corner takes 23 to 28 s of CPU
time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor tplh (ns)
     - Model tplh (ns)
     - Transistor tphl (ns)
     - Model tphl (ns)
     - delay_error_pct
   * - tt
     - 1.867
     - 1.871
     - 1.698
     - 1.687
     - 0.65
   * - ss_cold
     - 2.086
     - 2.087
     - 1.819
     - 1.814
     - 0.25
   * - ss_hot
     - 2.209
     - 2.202
     - 2.035
     - 2.031
     - 0.31
   * - ff_hot
     - 1.693
     - 1.687
     - 1.643
     - 1.649
     - 0.38

.. list-table:: Fitted parameters per corner
   :header-rows: 1

   * - Corner
     - tau_shift rise / fall (ns)
     - out_slew rise / fall (V/ns)
     - driver_threshold
     - tau_chain rise / fall (ns)
     - r_pullup / r_pulldown (ohm)
     - driver fit residual (ps)
   * - tt
     - 0.395 / 0.290
     - 4.90 / 23.5
     - 0.490
     - 0.454 / 0.902
     - 68.8 / 51.5
     - 22.8
   * - ss_cold
     - 0.604 / 0.421
     - 3.84 / 16.6
     - 0.485
     - 0.479 / 0.916
     - 63.1 / 45.8
     - 21.1
   * - ss_hot
     - 0.627 / 0.400
     - 4.03 / 13.3
     - 0.514
     - 0.573 / 1.165
     - 89.1 / 68.7
     - 33.8
   * - ff_hot
     - 0.264 / 0.232
     - 6.42 / 29.4
     - 0.501
     - 0.429 / 0.895
     - 71.7 / 55.8
     - 23.8

The fitted rise follows the latch current limit. We applied
``tests/faults/mirror_ratio.patch`` (XMLIM and XMLIMB at W = 8 um instead of
24 um, a 4:1 mirror in place of 12:1), rebuilt the level shifter's netlist and
ran the bench at tt. out_slew_rise fell from 4.90 to 0.98 V/ns and
tau_shift_rise rose from 0.395 to 0.627 ns. The transistor tplh rose from 1.867
to 3.542 ns, the model gave 3.552 ns, and delay_error_pct was 1.05.

Limits
------

* The model has no power-down, bias start-up, wake sequencer, rail-loss
  detector or CLAMP, so it covers the awake signal path only.
* The comparison run leaves out the sequencer and the detector, so its delays
  differ slightly from those of ``bench/top.sp`` (1.88 and 1.73 ns at tt).
* A single driver_threshold serves both edges. It is read while S1 switches, so
  it includes the first stage's lag at OUT's rise slew and moves with that slew
  (0.377 under the mirror fault). Run B measures its lag from the same level on
  a ramp of the same slew, so the two stay consistent. On the fast fall of OUT
  the first stage lags the threshold crossing, and tau_chain_fall takes up the
  difference.
* The driver's own capacitance on ROW is not modelled. r_pullup and r_pulldown
  are effective values over the two loads, and the residuals above show what
  the single-pole form leaves out.
* OUT's slews in run A are taken with the driver as the only load, as in the
  circuit. A different load on OUT would need run A again.
