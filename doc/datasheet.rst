ADARS datasheet
===============

ADARS drives one transfer-gate row of a CMOS image sensor. A 1.8 V command on IN becomes a 0 to 5 V edge on the row, a lumped 2 pF behind 500 ohm, measured at the far node. The driver sleeps between rows, wakes at a known clock edge, and holds the row low while the core rail is down or power-down is asserted.

Operation
---------

Awake, IN passes through the gating to the level shifter. Its thin pull-downs sit behind thick cascodes gated from VDD and overpower a PMOS latch whose pull-up current is a 12:1 mirror of the reference (42 uA at tt in bench ratio). The latch's output drives a four-stage tapered inverter chain on VDDH, whose final stage has a split, non-overlapping predrive.

When PD is asserted the reference stops, so the latch loses its pull-up, the sequencer sets HOLD, which pulls OUT low from the core side, and the detector raises CLAMP, which pulls OUT low from the 5 V side. Each of these alone holds the row low.

When PD falls the reference restarts and settles within about 70 ns. The sequencer drops HOLD exactly N + 2 rising CLK edges after the first edge that samples the released reset, so the first edge reaches the row 701 to 713 ns after PD falls at the default count of 32 and 50 MHz, depending on the phase of PD against CLK and on the 6 to 17 ns that RAIL_OK takes to follow PD.

With VDDH present and VDD absent the detector keeps CLAMP high. When the core rail sags while awake, the detector's fast comparator clamps the row before the level shifter loses control, and RAIL_OK resets the sequencer, so the row comes back N + 2 cycles after the rail does.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - VDD
     - core
     - supply
     - 1.62 to 1.98 V
   * - VDDH
     - 5 V
     - supply
     - 4.5 to 5.5 V
   * - VSS
     - both
     - ground
     - common substrate
   * - IN
     - core
     - input
     - row command, high drives ROW to VDDH
   * - PD
     - core
     - input
     - power-down, active high, asynchronous
   * - CLK
     - core
     - input
     - 50 MHz wake clock, may stop in power-down
   * - WAKE_COUNT[5:0]
     - core
     - input
     - wake count in clock cycles; 0 selects 32, and 1 to 25 are read as 26
   * - ROW
     - 5 V
     - output
     - transfer-gate row

Wake time against WAKE_COUNT
----------------------------

HOLD falls N + 2 edges after the first edge that samples the released reset, and that edge comes within one period of PD falling. At 50 MHz the first row edge therefore comes between (N + 2) x 20 ns and (N + 3) x 20 ns after PD falls, plus the propagation delay.

.. list-table::
   :header-rows: 1

   * - WAKE_COUNT
     - N
     - Wake time at 50 MHz (ns)
   * - 0
     - 32
     - 680 to 700
   * - 1 to 25
     - 26
     - 560 to 580
   * - 26 to 46
     - WAKE_COUNT
     - 560 to 980
   * - 47 to 63
     - WAKE_COUNT
     - 980 to 1320, over the 1 us wake limit

The default count was simulated on transistors at every corner (701 to 713 ns over two PD phases), and WAKE_COUNT = 1, read as 26, at ss_cold (593 ns, bench top). The other rows of this table follow from the count, which the Icarus bench checks edge by edge.

Power-up and brown-out
----------------------

RAIL_OK, the detector's decision, resets the sequencer together with PD. With PD held low, both rails brought up together from 0 and a 1 us loss of VDD at 13 us (bench brownout, extracted core, every corner), the row stays low until RAIL_OK has risen for the last time, and its first edge comes 685 to 702 ns later, both after power-up and after the brown-out. RAIL_OK rises 2.9 us (ff_hot) to 5.7 us (ss_hot) after the rails come up (bench detector_powerup) and 1.1 to 2.0 us after VDD returns from the brown-out (bench brownout). A first wake after power-up can be late by that time; a wake after PD release from the settled state takes 712 to 773 ns at every corner (bench top).

Supply order
------------

The detector also watches VDDH. RAIL_OK reads low by default on the core side and rises only when the 5 V side reports that VDD and VDDH are both good and PD is low, so the sequencer holds the row while VDDH is absent, ramping or dipping. The VDDH trip lies at 3.09 to 3.62 V falling and 3.32 to 3.78 V rising over the corners and 20 mismatch samples (bench detector_mismatch). With VDD up and PD low, a VDDH ramp of 1, 10 or 100 us leaves the row below 0.3 V until HOLD falls, 684 to 700 ns after RAIL_OK (bench supply_order, whole circuit, every corner).

After VDDH enters its range with VDD present, RAIL_OK needs up to 5.7 us (ss_hot) for the detector's bias to start (bench detector_vddh_start). VDDH must therefore be in range for 6 us before PD is released for the 1 us wake to hold. A slower VDDH ramp passes the trip after the bias has started, and then RAIL_OK is already high when VDDH reaches 4.5 V.

Because RAIL_OK follows PD through the detector, and the VDDH comparator restarts from HS low after every power-down, the sequencer's reset ends 23 to 74 ns after PD falls (bench top, pd_rail_ok_ns), so the wake is 712 to 773 ns over the corners at the default count.

A VDDH dip while awake forces a fresh count. A second reader of the VDDH comparator's node on the core rail sees a fall at 1.1 V/us to 0 V before VDDH passes 2.6 V at every corner (row vddh_dip_detect), the row stays low while VDDH is out, and HOLD falls 681 to 689 ns after RAIL_OK returns (bench vddh_dip).

Electrical characteristics
--------------------------

The results table of the README holds every figure at the four corners, from the latest ``signoff run signoff/adars.toml``, with the level shifter and the detector extracted from their layout. The table below was made from the schematic netlists before the level shifter was drawn, except the wake, which is from an earlier run (the README holds the latest); the README's figures differ from it by the drawn level shifter (0.06 to 0.18 ns of delay, doc/layout.rst).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical (tt)
     - Worst over corners
     - Limit
   * - Propagation delay, IN to 50% at the far node
     - 1.94 ns
     - 2.29 ns (ss_hot)
     - 5.0 ns
   * - Row rise and fall, 10 to 90%
     - 2.55 / 2.42 ns
     - 2.63 ns (ss_hot)
     - 5.0 ns
   * - Wake at the default count
     - 701 ns
     - 713 ns (ss_cold, ss_hot)
     - 1000 ns
   * - Pulse-width distortion, worst of 20 samples
     - 0.29 ns
     - 0.44 ns (ss_cold)
     - 1.5 ns
   * - Power-down current, both rails
     - 
     - 0.29 uA (ff_hot)
     - 1.0 uA
   * - Active static current, both rails
     - 13.3 uA
     - 
     - 40 uA
   * - Energy per row cycle at 100 ns, CLK running
     - 69.5 pJ
     - 
     - 70 pJ (stretch)
   * - Detector falling / rising trip
     - 1.19 / 1.28 V
     - 1.19 to 1.45 V
     - 1.10 V or more / 1.55 V
   * - Rail loss to CLAMP, VDD falling in 1 us
     - 49 ns
     - 60 ns (ss_cold)
     - 100 ns

Curves
------

.. figure:: plots/row_edges.png

   Row edges at the far node at tt. Bench top, schematic, made by ``make plots``.

.. figure:: plots/wake.png

   Wake at the default count with IN held high at tt: CLAMP releases within a nanosecond of PD, and the row rises 692 ns after PD falls. Bench top, schematic, made by ``make plots`` before the RAIL_OK stage was changed; the wake at tt is now 732 ns (CI run of commit 126c2d5, extracted core).

Limits of this release
----------------------

- The level shifter and the detector are drawn and simulated extracted (capacitance only). The bias and the driver are schematics with estimated wire loads.
- The detector's VDD trips spread with a sigma of about 70 to 100 mV over mismatch, so at ff_hot some samples rise above 1.55 V (row detector_mismatch_rise, 1.579 V, open).
- At the crossings of process, passives and supplies (run before the detector was drawn into every bench) the detector's trips leave their window, and at ss, 85 C, low-resistance passives, VDD 1.62 V and VDDH 5.5 V the rail is never called good, so the circuit does not wake there (doc/crossings.rst).
- The Verilog-A model covers the signal path (IN to ROW with HOLD). Power-down, the clamp and the wake count are not modelled. Its equations and fit are in the model notes.
