Layout of the drawn core
========================

The level shifter is drawn by ``layout/core.py``, a short KLayout script that places each device with its contacts, its taps and guard rings, and wires them with straight metal on the kit's GDS layers. ``make layout`` writes ``build/layout/level_shifter.gds``, and ``make check`` and ``make tt`` build it first. ``make check`` runs ``signoff run`` on ``signoff/level_shifter.toml`` as well as on the whole circuit's configuration. The GDS is never committed. The detector is not drawn yet and is still simulated from its schematic.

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
