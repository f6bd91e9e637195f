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

On a step of IN the 50% delay to the far row node is therefore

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

At the corner it is given, it runs one transistor transient through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``: IN through sky130_fd_sc_hd__buf_2
on VDD, bias, level_shifter loaded by the driver, and the driver into the row.
PD is released through a second buffer at 10 ns, HOLD and CLAMP are tied low,
and the second pair of IN edges (500 ns and 550 ns) is measured so that the
reference current has settled. The bench reads the block figures at the ports
(IN, OUT, the driver's first stage S1, ROW and the far node), fits the model
from them, then simulates the model with the same buffered input into the same
row and compares the two delays. The level shifter's only realistic 5 V load is
the driver, and the driver's only realistic input edge is the level shifter's,
so the blocks are measured together rather than in two benches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted from
     - tt
   * - driver_threshold
     - OUT level, over VDDH, at which the chain switches
     - OUT when S1 crosses VDDH/2 on the rising edge, where OUT is slow
     - 0.490
   * - out_slew_rise
     - latch current limit over OUT capacitance
     - OUT from 10% to driver_threshold on the rise
     - 4.90 V/ns
   * - out_slew_fall
     - pull-down current over OUT capacitance
     - OUT from 90% to driver_threshold on the fall
     - 23.5 V/ns
   * - tau_shift_rise, tau_shift_fall
     - gating and latch decision lag
     - IN at VDD/2 to OUT at 10% of its swing, less the slew time, over ln 2
     - 0.396 ns, 0.290 ns
   * - r_pullup, r_pulldown
     - output stage resistance
     - (VDDH - V_ROW) or V_ROW over the row current when the far node crosses VDDH/2
     - 58.3 ohm, 39.3 ohm
   * - tau_chain_rise, tau_chain_fall
     - inverter chain lag
     - OUT at driver_threshold to the far node at VDDH/2, less ln 2 (R + 500) 2 pF, over ln 2
     - 0.462 ns, 0.924 ns
   * - tau_out, switch_width, switch_voltage, c_state
     - OUT settling, step widths, state scale
     - fixed at 20 ps, 0.005, 50 mV, 1 pF
     -

The bench prints ``delay_error_pct``, the larger of the two edges'
\|model - transistor\| over the transistor delay in percent, with both delays
and every fitted parameter. It exits non-zero when a simulation reports an
error, when a crossing is not found, or when a fitted time constant, slew or
resistance is not positive.

Because the parameters come from the same transistor run as the reference, the
comparison mainly shows that the model's stages add up to the measured delay.
What remains is the smoothing of the steps and the driver's own capacitance on
ROW, which the model leaves out and which the chain lag absorbs. The fitted rise
follows the latch current limit. With the 12:1 mirror of the level shifter
reduced to 4:1 (XMLIM and XMLIMB at W = 8 um instead of 24 um) at tt,
out_slew_rise falls from 4.90 to 0.98 V/ns, the transistor tplh rises from 1.87
to 3.54 ns, and the model still follows within 1.1%.

Results
-------

The figures below come from the model and from the schematic netlists of bias,
level_shifter and driver (no layout exists yet), one corner at a time with
``signoff sim signoff/adars.toml model --corner NAME``. Each corner takes about
11 s of CPU time.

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
     - 1.859
     - 1.698
     - 1.686
     - 0.72
   * - ss_cold
     - 2.086
     - 2.073
     - 1.819
     - 1.810
     - 0.63
   * - ss_hot
     - 2.209
     - 2.187
     - 2.035
     - 2.028
     - 1.01
   * - ff_hot
     - 1.693
     - 1.684
     - 1.643
     - 1.646
     - 0.53

.. list-table:: Fitted parameters per corner
   :header-rows: 1

   * - Corner
     - tau_shift rise / fall (ns)
     - out_slew rise / fall (V/ns)
     - driver_threshold
     - tau_chain rise / fall (ns)
     - r_pullup / r_pulldown (ohm)
   * - tt
     - 0.396 / 0.290
     - 4.90 / 23.5
     - 0.490
     - 0.462 / 0.924
     - 58.3 / 39.3
   * - ss_cold
     - 0.604 / 0.421
     - 3.84 / 16.6
     - 0.485
     - 0.479 / 0.932
     - 53.3 / 34.7
   * - ss_hot
     - 0.627 / 0.400
     - 4.03 / 13.3
     - 0.514
     - 0.585 / 1.198
     - 74.1 / 50.3
   * - ff_hot
     - 0.264 / 0.232
     - 6.42 / 29.4
     - 0.501
     - 0.437 / 0.919
     - 60.9 / 42.8

Limits
------

* The model has no power-down, bias start-up, wake sequencer, rail-loss
  detector or CLAMP, so it covers the awake signal path only.
* The transistor run leaves out the sequencer and the detector, so its delays
  differ slightly from those of ``bench/top.sp`` (1.88 and 1.73 ns at tt).
* A single driver_threshold serves both edges. On the fast fall of OUT the
  first stage lags the threshold crossing, and tau_chain_fall takes up the
  difference.
