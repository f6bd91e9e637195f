ADARS datasheet
===============

ADARS drives one transfer-gate row of a CMOS image sensor. A 1.8 V command on IN becomes a 0 to 5 V edge on the row, a lumped 2 pF behind 500 ohm, measured at the far node. The driver sleeps between rows, wakes at a known clock edge, and holds the row low while the core rail is down or power-down is asserted.

Operation
---------

The figures in the text come from the clean-clone CI run of commit c1b754d (``signoff run signoff/adars.toml``), with the level shifter and the detector extracted, unless a run is named beside them.

Awake, IN passes through the gating to the level shifter. Its thin pull-downs sit behind thick cascodes gated from VDD and overpower a PMOS latch whose pull-up current is a 12:1 mirror of the reference (42 uA at tt in bench ratio). The latch's output drives a four-stage tapered inverter chain on VDDH, whose final stage has a split, non-overlapping predrive.

When PD is asserted the reference stops, so the latch loses its pull-up, the sequencer sets HOLD, which pulls OUT low from the core side, and the detector raises CLAMP, which pulls OUT low from the 5 V side. Each of these alone holds the row low.

When PD falls the reference restarts and settles within about 70 ns. The detector sends its good signal only while PD is low, and its VDDH comparator restarts from HS low after every power-down, so RAIL_OK follows PD with a delay, and the sequencer's reset ends when RAIL_OK rises. The sequencer drops HOLD exactly N + 2 rising CLK edges after the first edge that samples the released reset, which comes within one period. At the default count of 32 and 50 MHz the first edge reaches the row at most 752 ns after PD falls at tt, 813 ns at ss_cold and ss_hot and 732 ns at ff_hot (row wake of the electrical characteristics, clean-clone CI run of commit 08ecb89: the whole circuit with the extracted core, CLK from a kit buffer, and the worse of bench top's two PD releases, one from the operating point with PD high and one after 211 ns of power-down). At another phase of PD against CLK the wake can be up to one period, 20 ns, longer. This is the wake time that the other sections refer to.

With VDDH present and VDD absent the detector keeps CLAMP high. The detector compares VDD, on a comparator gate, with a tap of a PNP bandgap reference made on VDDH; an accurate comparator runs at all times on a few nA and a fast one carries about 1 uA while PD is low, and either one calling the rail bad raises CLAMP. Both release CLAMP on the same rising tap; on a falling rail the fast one trips on a tap two strips higher, so that a fast collapse is clamped sooner. When the core rail sags while awake, the fast comparator clamps the row before the level shifter loses control, and RAIL_OK resets the sequencer, so the row comes back N + 2 cycles after the rail does.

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

The sequencer's reset ends when RAIL_OK rises, which follows PD with a delay (see Operation). HOLD falls N + 2 edges after the first edge that samples the released reset, and that edge comes within one period. At 50 MHz the first row edge therefore comes (N + 2) x 20 ns to (N + 3) x 20 ns after RAIL_OK rises, plus about 2 ns of propagation delay, and each count more or less moves the wake by one period.

The table starts from the wake time at the default count given under Operation and adds (N - 32) x 20 ns. Its range runs from the fastest corner (ff_hot) to the slowest (ss_cold and ss_hot), at bench top's two PD phases. At another phase a wake can be up to 20 ns longer, so these figures keep a count's wake within 1 us at every PD phase where the table's slowest figure is 980 ns or less; for 41 they leave it open.

.. list-table::
   :header-rows: 1

   * - WAKE_COUNT
     - N
     - Wake at 50 MHz, ff_hot to ss_cold and ss_hot (ns)
     - Within 1 us
   * - 0
     - 32
     - 732 to 813
     - at every corner and PD phase
   * - 1 to 25
     - 26
     - 612 to 693
     - at every corner and PD phase
   * - 26 to 40
     - WAKE_COUNT
     - 612 to 973
     - at every corner and PD phase
   * - 41
     - 41
     - 912 to 993
     - at bench top's PD phases; at another phase up to 1013 ns at ss_cold and ss_hot
   * - 42 to 63
     - WAKE_COUNT
     - 932 to 1433
     - no: later than 1 us at ss_cold and ss_hot from 42 on (1013 ns at 42, 1033 ns at 43), at tt from 45 (1012 ns) and at ff_hot from 46 (1012 ns)

WAKE_COUNT = 43 therefore wakes later than 1 us at ss_cold and ss_hot, and 40 is the highest count that these figures keep within 1 us at every corner and PD phase.

The default count was simulated on transistors at every corner (row wake), and WAKE_COUNT = 1, read as 26, at ss_cold, with no wrong row level (row wake_count_1). The other rows of this table are computed from the default count's figures and were not simulated on transistors; the count itself is checked edge by edge by the Icarus bench, on the RTL and on the synthesised gates, for fifteen codes from 0 to 63.

Power-up and brown-out
----------------------

RAIL_OK, the detector's decision, resets the sequencer together with PD. With PD held low, both rails brought up together from 0 and a 1 us loss of VDD at 13 us (bench brownout, extracted core, every corner), the row stays low until RAIL_OK has risen for the last time, and its first edge comes 685 to 701 ns later, both after power-up and after the brown-out. RAIL_OK rises 2.9 us (ff_hot) to 5.7 us (ss_hot) after the rails come up (bench detector_powerup) and 1.1 to 2.0 us after VDD returns from the brown-out (bench brownout). A first wake after power-up can be late by that time; a wake after PD release from the settled state takes the wake time given under Operation.

Supply order
------------

The detector also watches VDDH. RAIL_OK reads low by default on the core side and rises only when the 5 V side reports that VDD and VDDH are both good and PD is low, so the sequencer holds the row while VDDH is absent, ramping or dipping. The VDDH trip lies at 3.09 to 3.62 V falling and 3.32 to 3.78 V rising over the corners and 20 mismatch samples (bench detector_mismatch). With VDD up and PD low, a VDDH ramp of 1, 10 or 100 us leaves the row below 0.3 V until HOLD falls, 683 to 697 ns after RAIL_OK (bench supply_order, whole circuit, every corner).

After VDDH enters its range with VDD present, RAIL_OK needs about 3 us (bench detector_vddh_start) for the detector's reference to start: during its start-up kick the reference's tap is tied to VDD and CLAMP is held high, and afterwards the tap comes down from VDD, so the reference settles from above and never reads a low VDD as good. VDDH must therefore be in range for 4 us before PD is released for the 1 us wake to hold. A slower VDDH ramp passes the trip after the bias has started, and then RAIL_OK is already high when VDDH reaches 4.5 V.

If VDDH comes up while VDD is absent, the tap is tied to 0 V during the kick and rises from below afterwards, settling within 20 us of VDDH entering its range (bench reference_startup). VDD cannot read good while it is absent, but a core rail applied in that time would meet trips that are still low. Keep PD asserted, or apply VDD first, until VDDH has been in range for 20 us (``power_up_vdd_late`` in ``signoff/pending``).

Because RAIL_OK follows PD through the detector, and the VDDH comparator restarts from HS low after every power-down, the sequencer's reset ends only when RAIL_OK has followed PD; the wake time given under Operation includes that delay.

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
     - 4 us with VDD present, for the wake to stay within 1 us
   * - VDD applied after VDDH
     - keep PD asserted until VDDH has been in range for 20 us
   * - WAKE_COUNT
     - 0 (32), 1 to 25 (26) or 26 to 40 for a wake within 1 us at every corner and PD phase; 43 wakes later than 1 us at ss_cold and ss_hot (Wake time against WAKE_COUNT)

Electrical characteristics
--------------------------

Every figure below is the worst of its corner in one run of ``signoff run signoff/adars.toml``, over the mismatch samples and swept conditions that a row has. The level shifter and the detector are drawn and simulated from their extraction (capacitance only), while the bias, the driver and the sequencer's standard cells are simulated from their netlists. The source column says which: "extracted core" is the whole circuit or a part of it with both drawn cells, "extracted detector" a bench of the drawn detector alone, "extracted level shifter, no wire estimates" bench pwd's bias, drawn level shifter and driver without the wire capacitances that the top level puts between the blocks (8.5 fF on IN and 4.25 fF on OUT among them), which lengthen the rising delay, so that the whole circuit's pulse-width distortion is larger than that row's, and "model" a figure of the Verilog-A model fitted at that corner on the extracted cells. The corners are tt (1.8 V, 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C), ss_hot (1.62 V, 4.5 V, 85 C) and ff_hot (1.98 V, 5.5 V, 85 C), with the passives moved with the process.

.. include:: results.rst

Behavioural model
-----------------

``model/adars.va`` models the signal path from IN to ROW and the hold that the detector applies when VDD is lost or PD is asserted, with parameters fitted at each corner from block runs of the extracted level shifter and detector (the model notes give the equations and the fit). Its delay is within 1% of the transistors' at every corner (row model_delay, limit 15%), and it predicts 0.25 to 0.29 ns of pulse-width distortion without mismatch (row model_pwd, limit 0.7 ns, the systematic part of the budget). On bench railloss at tt its row stays at 0.06 to 0.12 mV, against 12 to 18 mV on the transistors (runs named in the model notes), because the model has no leakage or capacitance from VDDH to ROW. The model leaves out the wake sequencer, so a system simulation drives HOLD itself. The committed card, ``model/card.spice``, is an earlier tt fit and not the present design's; each corner's card comes from the model bench (the model notes, Fitting bench).

Curves
------

The curves are drawn by ``bench/plots/datasheet.py`` from the runs that ``bench/plots/sweeps.py`` makes with ``signoff sim``, one at a time, into ``build/plots`` (``make datasheet-plots``). They run at tt, except the power-down current, which is taken at ff_hot. Each figure prints the command that made it, and all come from the extracted core. The curves were drawn for commit a53d037, and those of the wakes, the row edges and the delay again for commit 694f8d8, both before the bandgap detector, and have not been remade since; where a curve and the tables differ, the tables give the present design.

.. figure:: plots/wake.png

   PD, CLAMP and the far row node over two wakes at the default count and the short pattern at tt. Run top_tt, extracted core, commit 694f8d8; the present wake time is given under Operation.

.. figure:: plots/row_edges.png

   Row rising and falling edges at the far node (500 ohm, 2 pF) at tt. Run top_tt, extracted core.

.. figure:: plots/delay.png

   Delay of both edges, rise and fall time at tt against VDD and temperature. Runs top_vdd and top_temp, extracted core.

.. figure:: plots/pulse_width.png

   Pulse-width distortion without mismatch at tt against VDD and temperature. Runs pwd_vdd and pwd_temp: the bias, the extracted level shifter and the driver, with no detector and without the top level's wire estimates, which lengthen the rising delay, so that the whole circuit's distortion is larger.

.. figure:: plots/current.png

   Power-down current at ff_hot with IN and CLK low, and active current at tt, against temperature, both rails and each rail alone. Runs powerdown_temp and idle_temp, extracted core. Bench powerdown holds IN and CLK low, so its figures are of that input state.

.. figure:: plots/pwd_mismatch.png

   Pulse-width distortion of 20 fixed-seed mismatch samples at each corner. Runs pwd_mismatch_tt, pwd_mismatch_ss_cold, pwd_mismatch_ss_hot and pwd_mismatch_ff_hot: the bias, the extracted level shifter and the driver without the top level's wire estimates, which lengthen the rising delay, so that the whole circuit's distortion is larger.

.. figure:: plots/layout_level_shifter.png

   Drawn level shifter, from ``layout/core.py`` (``bench/plots/layout_png.py``).

.. figure:: plots/layout_detector.png

   Drawn detector, from ``layout/core.py`` (``bench/plots/layout_png.py``).

Open items
----------

Each stands in ``signoff/pending`` with its reason, and the attempts are in the design failure notes.

- After VDDH comes up in 1 us, the reference's tap RL settles within 2% in 20.81 us at ss_cold with VDD present and 20.08 us at ss_hot with VDD absent, against 20 us, and falls 12.68 mV below its end value after the start-up kick at ss_hot with VDD present, against 5 mV (clean-clone CI run of commit 08ecb89, extracted detector). The kick ends low when hot and high when cold, and no size of it meets both.
- With VDDH coming up while VDD is absent, the detector's reference rises from below after its start-up kick and takes up to 20 us to settle. The operating range asks for PD held, or VDD applied first, meanwhile.
- Planted fault top_loose_step, which removes bench top's tight truncation error, no longer makes row function_cold fail with the bandgap detector, so it guards nothing until a stimulus puts the second wake's release inside the clock's high phase again.
- The detector's nine crossings (the corner crossing notes) ran on the design of commit c1b754d, before the fast comparator's own tap and the changes after it, and were not rerun.
- The clean-clone CI run takes longer than the 30 minutes aimed at (the README gives the time).
