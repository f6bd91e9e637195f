Layout of the drawn core
========================

The level shifter and the detector are drawn by ``layout/core.py``, a short KLayout script that places each device with its contacts, its taps and guard rings, and wires them with straight metal on the kit's GDS layers. ``make layout`` writes ``build/layout/level_shifter.gds`` and ``build/layout/detector.gds``, and ``make check`` and ``make tt`` build them first. ``make check`` runs ``signoff run`` on ``signoff/level_shifter.toml`` as well as on the whole circuit's configuration, and every bench of the whole circuit simulates the level shifter extracted. The detector is drawn, but the whole circuit still simulates its schematic with estimated wire loads, because its drawn wiring makes it too slow (see below). The GDS is never committed.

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

The detector is a second cell of the same script, 182.3 um wide and 141.2 um tall (25,700 um2). Its width is set by the resistor R1 to R15, fifteen res_high_po strips of 0.35 x 177 um at a 0.83 um pitch, joined at alternate ends in met1. The devices stand in rows, each in its own guard ring, from the bottom up:

- The thin devices (M30, M32, M50, M51, M55, M57, M96a to M96d), outside the thick-oxide marker. The NMOS sit in a p-tap ring on VSS, and M50 in its own n-well with an n-tap ring on VDD.
- The comparators' 5 V NMOS, in a p-tap ring on VSS, with the slow comparator, the VDDH-good comparator and the PD latch each under its PMOS.
- The cascodes and the comparators' 5 V PMOS, in an n-tap ring on VDDH. The fast comparator's NMOS (M31, M34, M37, M39) stand in a small p-tap ring at the end of this row, beside the PMOS they connect to.
- The mirror units on PB with M11 and M12, in a second n-tap ring on VDDH. Both PMOS rings share one n-well.
- The bias NMOS (M1, M2, the NB mirrors and the slow replica M20 to M22), in a p-tap ring on VSS, with the resistor above them.

The MIM capacitors C17 (VDDH over CLAMP, 7 x 7 um) and C3 (START over VSS, 5 x 5 um) stand at the right, beside the PMOS rows, and reach their nets in met4. The thick-oxide marker covers the four thick rows.

Every row has a channel of met2 tracks below it for the gates and one above it for sources, drains and the ring's tap, one track for each net. A net that appears in more than one channel is joined by a met3 spine, placed as near the middle of its terminals as the other spines allow. The wire capacitance of a comparator node slows the rail-loss clamp by about 3 ns per fF at FAST, so FAST, FAST_GOOD, BAD, CLAMPB, PDH and PDHB are given the tracks nearest their rows, the cascodes stand under their mirror units, and the tall M11 and M12 sit in the mirror row so that the short devices below keep short straps.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - M1, M2
     - M2 is drawn as two halves of four fingers (W = 4 um, L = 2 um each) on either side of M1, with a dummy of the same finger at each side, so the pair shares one centroid. The NB mirrors (M70, M45, M84, M85) continue the same row with a dummy at its end.
   * - M3, M4, M6, M7, M35, M40, M88
     - One row of L = 8 um units on PB, between dummies with every terminal on VDDH. The cascodes M10, M19, M5 and M26 stand in the row below, each under its unit.
   * - M8a, M8b and the hysteresis switches
     - M8a and M8b continue the mirror row. Each comparator's hysteresis leg (M9 with M41, M13 with M36, M86 with M87) stands next to its load.
   * - R1 to R15
     - Parallel strips of one length and width in one implant and one rpm window.

Results
~~~~~~~

A configuration of kind analog for the detector alone, with the row below, was run once outside CI, on the netlist of the drawn cell before its wire estimates were put back into the schematic for the whole circuit. It found no DRC error in the kit's KLayout deck or in Magic's full rules, and an LVS match of 91 devices and 6 ports. Density and antenna rules are not run. The extracted netlist carries 1,160 fF of wiring capacitance in all, against the 3 fF a node that the schematic carried as wire estimates before the layout. The comparator nodes carry 8 to 26 fF each (FAST 8, FAST_GOOD 9, CLAMPB 12, PDH 19, PDHB 19, BAD 20, SENSE 25, HSB 26) and PB carries 53 fF.

The configuration's own row holds the delay from PD at the pin to CLAMP through VDDH/2, on the slower edge, in bench ``detector_pd``. Its loads are the level shifter's clamp NMOS and the B_N inputs of the sequencer's nine reset gates, and its bound is the 20 ns of the architecture's budget.

.. list-table:: PD to CLAMP (ns), bench detector_pd, extracted
   :header-rows: 1

   * - Corner
     - Rising
     - Falling
   * - tt
     - 5.43
     - 1.79
   * - ss_cold
     - 5.83
     - 2.16
   * - ss_hot
     - 7.99
     - 2.54
   * - ff_hot
     - 5.03
     - 1.57

The schematic without wire loads gives 2.1 ns and 0.9 ns at tt. Each whole-circuit bench below was run once at tt with the extracted detector and level shifter, outside CI:

.. list-table:: Whole circuit at tt, extracted
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - Falling and rising VDD trips
     - 1.187 V, 1.284 V (97 mV hysteresis)
     - detector_trip
   * - PD to CLAMP, rise and fall
     - 5.43 ns, 1.77 ns
     - detector_trip
   * - Rail loss to CLAMP
     - 64.3 ns (row 100 ns)
     - detector_trip
   * - Detector power-down current
     - 128 nA
     - detector_trip
   * - Bias settling with VDD absent
     - 5.6 us (row 20 us)
     - detector_startup
   * - CLAMP at zero bias, over VDDH
     - 0.844
     - detector_startup
   * - Row peak, VDDH ramps of 10 us and 1 ms with VDD absent
     - 18 mV, 12 mV
     - railloss
   * - RAIL_OK to HOLD, VDDH ramps of 1, 10 and 100 us
     - 693, 695, 698 ns, no row error
     - supply_order

The extracted detector raises RAIL_OK 7.4 us after a 1 us VDDH ramp ends at tt, so bench ``supply_order`` now runs 12 us past the ramp instead of 8 us. The other corners of these benches have not been run with the extracted detector here.

The drawn detector is not in the whole circuit yet. One whole-circuit run of every corner with it extracted (``.ci/run`` on a clean clone, outside the landed state) found RAIL_OK 10.4 us after power-up at ss_hot against the 10 us of row detector_powerup_rail_ok, 10.3 us after a 1 us VDDH ramp against the 10 us of row detector_vddh_start, no second row edge in the brown-out and VDDH-dip benches, and one wrong row level at ss_cold in bench top. Its floorplan must put less wiring on PB, SENSE, HSB and the PD latch before it can stand in the whole circuit, and until then its layout key, its configuration (``signoff/detector.toml``) and its bench (``detector_pd``) are kept out of the project, and the item stays open in ``signoff/pending``.
