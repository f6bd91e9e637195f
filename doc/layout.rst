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
   * - Pulse-width distortion, worst of 20 samples, extracted; bench pwd's blocks without the top level's wire estimates, so the whole circuit's is larger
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

The detector is a second cell of the same script, 255.2 um wide and 166.2 um tall (42,411 um2 in signoff's area figure, at this commit). The reference's resistor spans the top, the PNP array stands under it at the right, and the devices stand in three rows to its left and below it, each group in its own guard ring. From the bottom up:

- The logic row. M97, a 5 V PMOS whose body is VDD, sits in a ring and n-well of its own. The thin devices follow, outside the thick-oxide marker (M96, M99, M105, M51, M55 and M57 in a p-tap ring on VSS, M50, M100 and M104 in an n-well on VDD). Then come the 5 V NMOS of HS, RAIL_OK, GOOD's inverter, the tap switches of both comparators (M117, M118, M136, M137), BAD with its latch M135, the CLAMP OR and the PD latch, their PMOS in the mirrored order in an n-tap ring on VDDH, and the bias NMOS M1, M70, M116 and M128.
- The comparator row. The accurate pair and the fast pair have a ring each, with their loads (M123 and M124, M133 and M134) in p-tap rings beside them. FAST's pull-down M34 and its inverter NMOS M37 share M134's ring. The last PMOS ring holds M36, M35, FAST_GOOD's awake pull-up M138 and its switch M139, the tails M120 and M130 with M15, PBF's diodes M71 and M71b and the start-up PMOS M5, M106 and M108.
- The mirror row. The PMOS stacks M110 to M113 with M6, the pair M114 and M115, and the long NMOS M101, M102, M107 and M116, all upright.

Devices of L = 8 um or more in the 5 V rows stand upright, with the gate across the diffusion's length and the gate contact at its foot. M101 stands drain down, so that HS leaves towards the logic row. The MIM capacitors C3 (START over VSS), C18 (VDDH over HS) and C17 (VDDH over CLAMP) stand right of the logic row under the PNP array and reach their nets in met4. Every thick ring carries its own thick-oxide marker, and the PNP array and the resistor lie outside it.

Every row has a channel of met2 tracks below it for the gates, and one above it for sources, drains and the ring's tap. Rings of one row whose heights differ by 5 um or more get a strap channel each, the taller one's above the other's. A net in more than one channel is joined by a met3 spine. The script draws the cell twice. A draft with one track a net places the spines, as near the middle of each net's terminals as the others allow, and the final pass puts nets whose spans, spine included, lie apart on one track. No spine is placed over or right of the PNP array at the array's height, because the array's E2 rows are met2. FAST, PDH and CLAMP take the tracks nearest their rows, then the comparators' nets.

The resistor's named nodes (R1T, E2, RH, RL, E3) and the dummy strips' ends leave the array sideways and drop in met1 to a channel under it, which the PNP array's emitters and VSS strap also join.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Q1, Q2_1 to Q2_48, Q3
     - The kit's fixed cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, read from the PDK's GDS when the script runs, nine by nine at a 6.7 um pitch. Q1 is in the middle and the 48 Q2 cells fill the 7 x 7 block round it, so both share its centroid. The outer ring holds 31 dummies with emitter, base and collector on VSS, and Q3 at its top middle. The collector taps are merged into one grid inside a p-tap guard ring on VSS, and each base is tied to the collector grid in li. E2 runs on met2 over every block row, and E1 and E3 leave upwards in met1.
   * - RP1 to RP9, RH1 to RH5, RL1 to RL43
     - 57 res_high_po strips of 0.35 x 200 um at a 0.83 um pitch, with a dummy strip on VSS at each end. The RP strips are spread evenly along the array, so their centroid is the array's. Strips that are neighbours in a chain are joined in met1 at their ends, and the others in met2 on a column of their chain.
   * - M114a, M114b, M115a, M115b
     - D A B B A D, upright (W = 10 um, L = 20 um), A being M114. The dummies have the same size and every terminal on VSS.
   * - M121a, M121b, M122a, M122b
     - D A B B A D in an n-tap ring of their own (W = 2.5 um, L = 5 um), A being M121, with dummies on VDDH.
   * - M131a, M131b, M132a, M132b
     - D A B B A D in an n-tap ring of their own (W = 5 um, L = 2.5 um). Here A is M132, so that the two FAST drains stand side by side.
   * - M110, M111, M112
     - Their four segments run A B C C B A A B C C B A (A being M110) in the mirror row. The order is symmetric, so each stack's centroid is the row's centre although M112 is wider. M113's eight segments and M6 follow, and a dummy on VDDH closes each end.

Results
~~~~~~~

The tables of this section were made before the fast comparator got its own tap and BAD its latch (design failure notes, Detector reference) and were not rerun since; the detector's rows of the CI run are in the README's results.

``signoff run signoff/detector.toml`` ends in SIGNOFF PASS: no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS match, and the row below. Density and antenna rules are not run. The row holds the delay from PD at the pin to CLAMP through VDDH/2, on the slower edge, in bench ``detector_pd``, against the 20 ns of the architecture's budget.

.. list-table:: PD to CLAMP on the slower edge (ns), bench detector_pd
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Extracted
     - 4.74
     - 5.06
     - 6.93
     - 4.43
   * - Schematic
     - 2.02
     - 2.22
     - 2.98
     - 1.85

The extracted netlist carries 1,388 fF of wiring capacitance in all. The nodes that set the detector's timing carry the following (all capacitors to and from each node, from ``signoff extract``):

.. list-table::
   :header-rows: 1

   * - Nodes
     - Wiring (fF)
   * - PB, NB, N1, PBF, START
     - 99, 74, 67, 38, 36
   * - E1, E2, E3, R1T, RH, RL
     - 27, 69, 14, 24, 60, 26
   * - SENSE, GOOD, NTA, NAD, VSEL
     - 27, 26, 21, 12, 20
   * - FAST, NTF, NFD, FAST_GOOD, BAD
     - 13, 27, 14, 16, 18
   * - PDH, PDHB, CLAMPB, CLAMP
     - 16, 9, 16, 37
   * - HS, HSB, GOODH, NX
     - 60, 41, 39, 43

Bench ``detector_trip`` was run at each corner with the schematic and again with the extracted detector put in its place, outside CI. The trips hold, but the rail-loss clamp does not:

.. list-table:: Bench detector_trip, schematic against extracted detector
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Rail loss to CLAMP, schematic (ns)
     - 69.9
     - 82.2
     - 71.5
     - 54.0
   * - Rail loss to CLAMP, extracted (ns)
     - 112.9
     - 136.7
     - 116.7
     - 81.0
   * - Falling trip, schematic (V)
     - 1.342
     - 1.323
     - 1.378
     - 1.388
   * - Falling trip, extracted (V)
     - 1.340
     - 1.321
     - 1.376
     - 1.387
   * - Rising trip, schematic (V)
     - 1.400
     - 1.372
     - 1.448
     - 1.454
   * - Rising trip, extracted (V)
     - 1.440
     - 1.417
     - 1.489
     - 1.485
   * - Power-down current, extracted (nA)
     - 252
     - 182
     - 262
     - 370

The fast comparator's tail carries about 0.3 uA, so FAST's wiring costs about 4 ns per fF. With FAST's 12.8 fF of wiring removed from the extracted netlist, the rail-loss clamp at ss_cold falls from 136.7 ns to 87.3 ns. The row's 100 ns then leaves FAST about 3 fF of wiring at ss_cold, less than its drains, pull-downs and inverter gates can be joined with, although they already stand within about 30 um of each other. The rising trip rises by 30 to 45 mV, because the accurate comparator's starved stages are slower with their wiring and the bench ramps VDD at 2 mV/us. Removing the wiring of SENSE, NTA, NAD, GOOD and GOODB alone brings it back to 1.374 V at ss_cold. The falling trip and the power-down current do not move.
