ADARS datasheet
===============

ADARS drives one transfer-gate row of a CMOS image sensor. A 1.8 V command on IN becomes a 0 to 5 V edge on the row, a lumped 2 pF behind 500 ohm, measured at the far node. The driver sleeps between rows, wakes at a known clock edge, and holds the row low while the core rail is down or power-down is asserted.

Operation
---------

The figures in the text come from the run ``signoff run signoff/adars.toml --release`` of commit fdf06e8, with the level shifter and the detector extracted, unless a run is named beside them.

Awake, IN passes through the gating to the level shifter. Its thin pull-downs sit behind thick cascodes gated from VDD and overpower a PMOS latch whose pull-up current is a 12:1 mirror of the reference (42 uA at tt in bench ratio). The latch's output drives a four-stage tapered inverter chain on VDDH, whose final stage has a split, non-overlapping predrive.

When PD is asserted the reference stops, so the latch loses its pull-up, the sequencer sets HOLD, which pulls OUT low from the core side, and the detector raises CLAMP, which pulls OUT low from the 5 V side. Each of these alone holds the row low.

When PD falls the reference restarts and settles within about 70 ns. The sequencer drops HOLD exactly N + 2 rising CLK edges after the first edge that samples the released reset, so the first edge reaches the row 712 to 773 ns after PD falls at the default count of 32 and 50 MHz, depending on the phase of PD against CLK and on the 23 to 74 ns that RAIL_OK takes to follow PD.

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

The sequencer's reset ends when RAIL_OK rises, 23 to 74 ns after PD falls (bench top at the four corners), because the detector sends its good signal only while PD is low. HOLD falls N + 2 edges after the first edge that samples the released reset, and that edge comes within one period. At 50 MHz the first row edge therefore comes (N + 2) x 20 ns to (N + 3) x 20 ns after RAIL_OK rises, plus about 2 ns of propagation delay.

.. list-table::
   :header-rows: 1

   * - WAKE_COUNT
     - N
     - Wake time at 50 MHz (ns)
   * - 0
     - 32
     - 705 to 776
   * - 1 to 25
     - 26
     - 585 to 656
   * - 26 to 43
     - WAKE_COUNT
     - 585 to 996
   * - 44 to 63
     - WAKE_COUNT
     - 945 to 1336, over the 1 us wake limit at some PD phases from 44 on

The default count was simulated on transistors at every corner (712 to 773 ns over two PD phases, bench top), and WAKE_COUNT = 1, read as 26, at ss_cold (653 ns). The other rows of this table follow from the count, which the Icarus bench checks edge by edge on the RTL and on the synthesised gates.

Power-up and brown-out
----------------------

RAIL_OK, the detector's decision, resets the sequencer together with PD. With PD held low, both rails brought up together from 0 and a 1 us loss of VDD at 13 us (bench brownout, extracted core, every corner), the row stays low until RAIL_OK has risen for the last time, and its first edge comes 685 to 701 ns later, both after power-up and after the brown-out. RAIL_OK rises 2.9 us (ff_hot) to 5.7 us (ss_hot) after the rails come up (bench detector_powerup) and 1.1 to 2.0 us after VDD returns from the brown-out (bench brownout). A first wake after power-up can be late by that time; a wake after PD release from the settled state takes 712 to 773 ns at every corner (bench top).

Supply order
------------

The detector also watches VDDH. RAIL_OK reads low by default on the core side and rises only when the 5 V side reports that VDD and VDDH are both good and PD is low, so the sequencer holds the row while VDDH is absent, ramping or dipping. The VDDH trip lies at 3.09 to 3.62 V falling and 3.32 to 3.78 V rising over the corners and 20 mismatch samples (bench detector_mismatch). With VDD up and PD low, a VDDH ramp of 1, 10 or 100 us leaves the row below 0.3 V until HOLD falls, 683 to 697 ns after RAIL_OK (bench supply_order, whole circuit, every corner).

After VDDH enters its range with VDD present, RAIL_OK needs up to 5.7 us (ss_hot) for the detector's bias to start (bench detector_vddh_start). VDDH must therefore be in range for 6 us before PD is released for the 1 us wake to hold. A slower VDDH ramp passes the trip after the bias has started, and then RAIL_OK is already high when VDDH reaches 4.5 V.

Because RAIL_OK follows PD through the detector, and the VDDH comparator restarts from HS low after every power-down, the sequencer's reset ends 23 to 74 ns after PD falls (bench top, pd_rail_ok_ns), so the wake is 712 to 773 ns over the corners at the default count.

A VDDH dip while awake forces a fresh count. A second reader of the VDDH comparator's node on the core rail sees a fall at 1.1 V/us to 0 V before VDDH passes 2.6 V at every corner (row vddh_dip_detect), the row stays low while VDDH is out, and HOLD falls 681 to 689 ns after RAIL_OK returns (bench vddh_dip).

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 1.62 to 1.98 V
   * - VDDH
     - 4.5 to 5.5 V
   * - Temperature
     - -40 to 85 C
   * - CLK
     - 50 MHz while waking, may stop in power-down
   * - Row load
     - 500 ohm in series with 2 pF, edges and delays taken at the far node
   * - VDDH in range before PD is released
     - 6 us, for the wake to stay within 1 us
   * - WAKE_COUNT
     - 0 (32), 1 to 25 (26) or 26 to 43 for a wake within 1 us

Electrical characteristics
--------------------------

Every figure below is the worst of its corner in one run of ``signoff run signoff/adars.toml``, over the mismatch samples and swept conditions that a row has. The level shifter and the detector are drawn and simulated from their extraction (capacitance only), while the bias, the driver and the sequencer's standard cells are simulated from their netlists. The source column says which: "extracted core" is the whole circuit or a part of it with both drawn cells, "extracted detector" a bench of the drawn detector alone, and "model" a figure of the Verilog-A model fitted at that corner on the extracted cells. The corners are tt (1.8 V, 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C), ss_hot (1.62 V, 4.5 V, 85 C) and ff_hot (1.98 V, 5.5 V, 85 C), with the passives moved with the process.

.. include:: results.rst

Behavioural model
-----------------

``model/adars.va`` models the signal path from IN to ROW and the hold that the detector applies when VDD is lost or PD is asserted, with parameters fitted at each corner from block runs of the extracted level shifter and detector (the model notes give the equations and the fit). Its delay is within 1% of the transistors' at every corner (row model_delay, limit 15%), and it predicts 0.25 to 0.29 ns of pulse-width distortion without mismatch (row model_pwd, limit 0.7 ns, the systematic part of the budget). On bench railloss at tt its row stays at 0.06 to 0.12 mV, against 12 to 18 mV on the transistors (runs named in the model notes), because the model has no leakage or capacitance from VDDH to ROW. The model leaves out the wake sequencer, so a system simulation drives HOLD itself.

Curves
------

The curves are drawn by ``bench/plots/datasheet.py`` from the runs that ``bench/plots/sweeps.py`` makes with ``signoff sim``, one at a time, into ``build/plots`` (``make datasheet-plots``). They run at tt, except the power-down current, which is taken at ff_hot. Each figure prints the command that made it, and all come from the extracted core.

.. figure:: plots/wake.png

   PD, CLAMP and the far row node over two wakes at the default count and the short pattern at tt. The wakes take 732 and 721 ns. Run top_tt, extracted core.

.. figure:: plots/row_edges.png

   Row rising and falling edges at the far node (500 ohm, 2 pF) at tt. Run top_tt, extracted core.

.. figure:: plots/delay.png

   Delay of both edges, rise and fall time at tt against VDD and temperature. Runs top_vdd and top_temp, extracted core.

.. figure:: plots/pulse_width.png

   Pulse-width distortion without mismatch at tt against VDD and temperature. Runs pwd_vdd and pwd_temp, extracted level shifter (bench pwd has no detector).

.. figure:: plots/current.png

   Power-down current at ff_hot and active current at tt against temperature, both rails and each rail alone. Runs powerdown_temp and idle_temp, extracted core.

.. figure:: plots/pwd_mismatch.png

   Pulse-width distortion of 20 fixed-seed mismatch samples at each corner. Runs pwd_mismatch_tt, pwd_mismatch_ss_cold, pwd_mismatch_ss_hot and pwd_mismatch_ff_hot, extracted level shifter.

.. figure:: plots/layout_level_shifter.png

   Drawn level shifter, from ``layout/core.py`` (``bench/plots/layout_png.py``).

.. figure:: plots/layout_detector.png

   Drawn detector, from ``layout/core.py`` (``bench/plots/layout_png.py``).

Open items
----------

The first two stand in ``signoff/pending`` with their reasons, and the attempts at each are in the design failure notes.

- The detector's rising VDD trip spreads with a sigma of about 70 to 100 mV over mismatch, and its highest sample at ff_hot lies above 1.55 V (row detector_mismatch_rise). The falling trip stays above 1.10 V in every sample. A part whose rail is called good late wakes late, and never lifts the row early.
- At one crossing of process, passives and supplies (ff, -40 C, high-resistance passives, VDD 1.62 V, VDDH 4.5 V) the detector's falling trip is 1.069 V, below the 1.10 V row, though still 0.2 V above the VDD at which the level shifter loses control there (the crossing notes). Every other detector row holds at the nine crossings, and the whole circuit wakes at the crossing where the schematic detector never called the rail good.
- Energy per row cycle is 70.5 pJ at tt against the 70 pJ stretch goal, which gates nothing.
