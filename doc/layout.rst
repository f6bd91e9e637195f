Layout of the drawn core
========================

The level shifter and the detector are drawn by ``layout/core.py``, a short KLayout script that places each device with its contacts, its taps and guard rings, and wires them with straight metal on the kit's GDS layers. ``make layout`` writes ``build/layout/level_shifter.gds`` and ``build/layout/detector.gds``, and ``make check`` and ``make tt`` build them first. ``make check`` runs ``signoff run`` on ``signoff/level_shifter.toml`` as well as on the whole circuit's configuration, and every bench of the whole circuit simulates the level shifter extracted. ``make check`` also runs ``signoff/detector.toml``, and every bench of the whole circuit simulates the detector extracted as well. The GDS is never committed.

.. image:: plots/layout_level_shifter.png

The plot is written from the built GDS by ``bench/plots/layout_png.py``.

Floorplan
---------

The cell is 17.6 um wide and 36.8 um tall (649 um2). From the top down:

- The 5 V PMOS share one n-well on VDDH inside an n-tap guard ring, whose top side carries the VDDH rail in met1. The upper row holds MREF and the current-limit array, with the IBN gate bar above it. The lower row holds the latch.
- The 5 V NMOS (MCASB, MCAS and MCLAMP) sit in their own p-tap guard ring on VSS. The thick-oxide marker covers both rings.
- The thin devices sit below, outside the marker. MINB, MIN and the gating's NMOS hang under a VSS tap strip, and the gating's PMOS stand in a VDD n-well over a VDD tap strip. The gating's N and P devices share their gate poly across the gap between them, where the INP and INN tracks run to MINB and MIN.

Every source and drain is contacted over its full width and strapped in met1. Horizontal connections run on met2 tracks (TOP and TOP_B between the array and the latch, OUT and OUTB under the latch, INP and INN in the gating gap). The guard rings are contacted all round in li, and carry met1 only on stretches that no vertical wire crosses, so OUT, OUTB, FOOT, FOOT_B and the cascodes' VDD cross them on met1.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Pair
     - Arrangement
   * - MLIM, MLIMB
     - One diffusion of ten gates (L = 1 um, W = 6 um). The end gates are dummies on VDDH, and the drains between shared VDDH sources run A B B A, so the four fingers of each device share one centroid.
   * - MLAT, MLATB
     - Six islands D A B B A D. Each device is drawn as two parallel halves of W = 2 um, mirrored about the cell's axis, and the end islands are dummies with every terminal on VDDH.
   * - MCASB, MCAS
     - Mirrored about the same axis, each drain directly under the latch's OUTB or OUT strap. One poly bar carries VDD to all four gates and is contacted on the axis.
   * - MINB, MIN
     - Mirrored about the same axis, each drain (FOOT_B, FOOT) straight under its cascode's inner source.

A device of one finger cannot share a centroid with its partner, so each latch device is drawn as two halves in parallel. LVS merges the halves and matches the schematic's W = 4 um, nf = 1. The extracted netlist keeps them as W = 2 um devices, and the kit's pfet_g5v0d10v5 model makes a 2 um device weaker per micron than a 4 um one. With the wiring capacitance removed from the extracted netlist, the level shifter's rising delay at ff_hot is 0.67 ns with the halves and 0.56 ns with one 4 um device each (runs of the extracted netlist outside CI), so about half of the extracted slow-down comes from the split and half from wiring.

The dummies are dropped by LVS and stay in the extracted netlist, where every terminal is on VDDH.

Results
-------

``signoff run signoff/level_shifter.toml`` finds no DRC error in the kit's KLayout deck or in Magic's full rules, and an LVS match. Density and antenna rules are not run. The extracted OUT and OUTB carry 5.9 fF and 5.2 fF of wiring capacitance, of which 1.5 fF couples them to each other, against the 3 fF wire estimate that the schematic carried for each before the layout.

The configuration's own row holds the level shifter's delay from IN to OUT, driver and row as load, in bench ``level_shifter``. Its bound of 1.2 ns is the level shifter's 0.95 ns budget (gating 0.15 ns, latch 0.8 ns) with a quarter added for drawn wiring.

.. list-table:: IN to OUT through VDDH/2 (ns), bench level_shifter
   :header-rows: 1

   * - Corner
     - Rising, extracted
     - Rising, schematic
     - Falling, extracted
     - Falling, schematic
   * - tt
     - 0.80
     - 0.71
     - 0.33
     - 0.28
   * - ss_cold
     - 0.99
     - 0.90
     - 0.45
     - 0.40
   * - ss_hot
     - 0.99
     - 0.88
     - 0.47
     - 0.41
   * - ff_hot
     - 0.73
     - 0.54
     - 0.26
     - 0.23

The extracted rising delay at ss_hot is 0.04 ns over the 0.95 ns budget. In the whole circuit the drawn level shifter adds 0.06 to 0.18 ns to the propagation delay, which stays far inside its limit:

.. list-table:: Whole circuit (ns)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Bench
   * - Propagation delay, extracted
     - 1.93
     - 2.13
     - 2.29
     - 1.88
     - top
   * - Propagation delay, schematic
     - 1.87
     - 2.04
     - 2.19
     - 1.70
     - top
   * - Pulse-width distortion, worst of 20 samples, extracted
     - 0.29
     - 0.36
     - 0.31
     - 0.30
     - pwd

Bench ``level_shifter`` was also run once outside CI at two crossings, extracted. At ff, 85 C, 1.62 V and 4.5 V with low-resistance passives the rising delay is 0.79 ns (0.65 ns on the schematic), and at ss, 85 C, 1.62 V and 4.5 V with low-resistance passives it is 0.88 ns (0.77 ns). The pull-down ratio at ss_hot with the extracted level shifter is 13.7 (bench ratio).

Planted fault
-------------

``tests/faults/layout_latch_cross.patch`` takes the gate lead of the second MLATB half to the OUTB track instead of OUT. The layout stays DRC-clean and LVS fails, which the configuration's ``[[fault]]`` entry checks. Since every bench simulates the drawn level shifter, the whole circuit's mirror-ratio fault narrows the drawn current-limit array as well as the schematic's MLIM and MLIMB.

Detector
--------

.. image:: plots/layout_detector.png

The detector is a second cell of the same script, 83.3 um wide and 136.6 um tall (11,385 um2). The devices stand in rows, each in its own guard ring, from the bottom up:

- The thin devices (M30, M32, M50, M51, M55, M57, M96a to M96d, M99, M100), outside the thick-oxide marker. The NMOS sit in a p-tap ring on VSS, and M50 and M100 in their own n-well with an n-tap ring on VDD.
- The comparators' 5 V NMOS in a p-tap ring on VSS, in the same order as the PMOS above them: the slow comparator, the VDDH-good comparator, the RAIL_OK gates, the PD latch and the CLAMP OR. The NAND pull-down M44 and its sink M45 stand at the end nearest the fast comparator, and the VDDH comparator's sinks M84 and M85 and the core-side reader's M98 close the row. The reader's PMOS M97, a 5 V device whose body is VDD, stands beside them in a ring and n-well of its own, inside the thick-oxide marker.
- The comparators' 5 V PMOS in an n-tap ring on VDDH, with BAD's and FAST_GOOD's devices side by side at the end. The fast comparator's NMOS (M31, M34, M37, M39) stand in a small p-tap ring beside them.
- The mirror units on PB, each cascode (M10, M19, M26) beside its unit, then M11, M12 and their diode M71, in a second n-tap ring on VDDH. Both PMOS rings share one n-well.
- The slow replica M20 to M22 with the HS reader's hysteresis leg M101, M102, and the hysteresis leg M8a, M8b, each group upright in a ring of its own, and beside them the bias NMOS (M1, M2, M70) in a p-tap ring on VSS.
- The resistor R1 to R45 on top, 45 res_high_po strips of 0.35 x 59 um at a 0.83 um pitch, joined at alternate ends in met1.

Devices of L = 8 um or more in the 5 V rows stand upright, with the gate across the diffusion's length and the gate contact at its foot, so that the mirror row is 56 um long instead of 147 um. M20 and M8b stand drain down, so that SENSE and NH1 leave towards the comparators. The thin M96a to M96d lie flat, since the thin row is short anyway. The MIM capacitors C17 (VDDH over CLAMP, 7 x 7 um), C3 (START over VSS, 5 x 5 um) and C18 (VDDH over HS, 5.5 x 5.5 um, about 60 fF) stand at the right, beside the PMOS rows, and reach their nets in met4. The thick-oxide marker covers the thick rows.

Every row has a channel of met2 tracks below it for the gates, and one above it for sources, drains and the ring's tap. Rings of one row whose heights differ by 5 um or more get a strap channel each, the taller one's above the other's, so that a short device never climbs a tall ring's height. A net in more than one channel is joined by a met3 spine. The script draws the cell twice. A draft with one track a net places the spines, as near the middle of each net's terminals as the others allow, and the final pass puts nets whose spans, spine included, lie apart on one track. The comparators' nets take the tracks nearest their rows.

The resistor strips were shortened from 177 to 59 um, so the schematic now holds 45 segments of 59 um in place of 15 of 177 um, with the same total length. The wire estimates C1, C2 and C4 to C16 are gone from the schematic, since every bench simulates the extracted detector.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - M1, M2
     - M2 is drawn as two halves of four fingers (W = 4 um, L = 2 um each) on either side of M1, with a dummy of the same finger at each side, so the pair shares one centroid. M70 follows in the same row, closed by a dummy.
   * - M3, M4, M6, M7, M35, M40, M88
     - One row of upright L = 8 um units on PB between dummies with every terminal on VDDH. The cascodes M10, M19 and M26 stand in the same row beside their units.
   * - M84, M85, M45
     - Side by side at the end of the comparators' NMOS row. They mirror M1 from a row away, so only their ratio to each other is matched.
   * - M8a, M8b and the hysteresis switches
     - M8a and M8b stand upright in their own ring. Each comparator's hysteresis leg (M9 with M41, M13 with M36, M86 with M87) stands next to its load.
   * - M20 to M22
     - Upright in one ring, of one length and width.
   * - R1 to R45
     - Parallel strips of one length and width in one implant and one rpm window.

Extracted wiring
~~~~~~~~~~~~~~~~

The extracted netlist carries 762 fF of wiring capacitance in all, against 1,163 fF for the previous floorplan (182 x 141 um), and 647 fF for this floorplan before the core-side HS reader, its hysteresis leg and C18 were added. The wiring of the slow nodes, from ``signoff extract`` (all its capacitors to and from each node, in fF):

.. list-table::
   :header-rows: 1

   * - Node
     - Previous floorplan
     - This floorplan
   * - NB, PB, PC
     - 39, 53, 33
     - 58, 35, 34
   * - PBF, START
     - 40, 23
     - 35, 17
   * - SENSE, GOOD, BAD
     - 25, 16, 20
     - 13, 15, 12
   * - FAST, FAST_GOOD, NK
     - 8, 9, 13
     - 10, 10, 16
   * - HS, HSB, GOODH
     - 21, 26, 18
     - 44, 12, 12
   * - PDH, PDHB, CLAMPB
     - 19, 19, 12
     - 21, 13, 13
   * - NX
     - 
     - 29

HS carries the bottom plate of C18. The power-up runs through the fast comparator and the NAND into BAD, whose pull-downs are starved. With one bias unit on each of M35 and M45, removing one node's wiring at a time from the extracted netlist of bench detector_powerup at ss_hot moved RAIL_OK earlier by 1.0 us for FAST_GOOD, 0.8 us for BAD, 0.75 us for PBF, 0.5 us for PC, 0.35 us each for FAST and CLAMPB, and 0.1 us or less for SENSE and GOOD. With no wiring at all it rises after 5.1 us. The rail-loss clamp costs about 3 ns per fF on FAST.

Results
~~~~~~~

``signoff run signoff/detector.toml`` ends in SIGNOFF PASS: no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS match, and the row below. Density and antenna rules are not run. The configuration's own row holds the delay from PD at the pin to CLAMP through VDDH/2, on the slower edge, in bench ``detector_pd``. Its loads are the level shifter's clamp NMOS and the B_N inputs of the sequencer's nine reset gates, and its bound is the 20 ns of the architecture's budget.

.. list-table:: PD to CLAMP on the slower edge (ns), bench detector_pd, extracted, CI run of commit 126c2d5
   :header-rows: 1

   * - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 5.41
     - 5.79
     - 7.96
     - 5.04

The whole circuit's configuration simulates the drawn detector and level shifter in every bench. The table below sets the worst corner of each detector-related row in the CI run of commit ae5901f, where the detector was a schematic with 3 fF wire estimates, against the CI run of commit 126c2d5 with the detector drawn and extracted. The circuit changed in between, so the shift is not the layout's alone: M11 and M31 are twice as wide and M35 and M45 four times, to win back the rail-loss clamp and the power-up time that the drawn wiring cost, and the core-side HS reader (M97 to M103, C18) was added, which holds RAIL_OK low until the VDDH comparator has restarted after PD falls (20 to 60 ns, which the wake now includes).

.. list-table:: Worst of the four corners, schematic detector against drawn detector
   :header-rows: 1

   * - Figure
     - Schematic (ae5901f)
     - Extracted (this run)
     - Shift
   * - Detector falling trip (V)
     - 1.187
     - 1.175 (ss_cold)
     - -0.012
   * - Detector rising trip (V)
     - 1.446
     - 1.426 (ff_hot)
     - -0.020
   * - Detector hysteresis (mV)
     - 87
     - 58 (tt)
     - -29
   * - Rail loss to CLAMP, VDD falling in 1 us (ns)
     - 60
     - 68 (ss_cold)
     - +8
   * - Row down after a 1 us rail collapse (ns)
     - 387
     - 397 (tt)
     - +10
   * - Detector power-down current (nA)
     - 279
     - 280 (ff_hot)
     - +1
   * - RAIL_OK after both rails come up together (us)
     - 5.7
     - 5.7 (ss_hot)
     - +0.0
   * - VDDH in range to RAIL_OK, core rail present, ramps of 1 us and 1 ms (us)
     - 5.7
     - 5.7 (ss_hot)
     - +0.0
   * - PD to CLAMP, assert (ns)
     - 3.85
     - 8.02 (ss_hot)
     - +4.17
   * - PD to CLAMP, release (ns)
     - 1.56
     - 2.77 (ss_hot)
     - +1.21
   * - Wake, PD release to first row edge, default count, worse of two PD phases (ns)
     - 713
     - 773 (ss_hot)
     - +60
   * - Propagation delay, IN to 50% at the far row node (ns)
     - 2.42
     - 2.42 (ss_hot)
     - +0.00

Every row in the table is met. The closest are the row's fall after a 1 us rail collapse, 397 ns at tt against 400 ns, and the rail-loss clamp, 68 ns at ss_cold against 100 ns. Benches vddh_dip and brownout now start their events after the latest RAIL_OK that the detector's own rows allow (the design failure notes), and both are met at every corner with the drawn detector.
