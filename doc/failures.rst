Design failures
===============

Each note gives what failed, why, and what we changed.

Bias reference
--------------

- **No headroom in the first loop.** With the resistor and the wide device on the NMOS side, the stack of a pfet_01v8 diode (about 1.2 V of gate drive) over the NMOS pair left M2 in triode even at 1.8 V. We moved the resistor and the wide device to the PMOS side.
- **Start-up stuck at ss_cold.** The start-up device first tied PG to NG, which put both diodes in series across 1.62 V and let only 60 nA flow. The start-up now pulls PG to VSS.
- **False settling time.** With trapezoidal integration the IBN current alternated by 4% from sample to sample and gave a settling time of 340 ns. The startup bench uses Gear integration.

Level shifter and driver
------------------------

- **Model check error on the thick NMOS.** nfet_g5v0d10v5 at W = 20 um with nf = 4 (and W = 16 um) stops ngspice with a negative Pclm in the selected bin, while 24 um with nf = 4 runs. We keep thick devices at widths whose bins pass, and the cascodes are 12 um with nf = 2.
- **Pull-down far stronger than needed.** The first cascode and input widths gave a pull-down ratio of 44 at tt and 28 at ss_hot. We cut them to a third, which still gives 13 at ss_hot, and the smaller drain capacitance made the rising delay 0.2 ns shorter.

Detector
--------

- **Trip rose with temperature.** With a PTAT load the replica ran above its zero-temperature-coefficient point, and the falling trip reached 1.70 V at ss_hot and 1.87 V at ff_hot. CLAMP then never released at those corners, so the whole circuit could not wake (bench top failed at ff_hot). DIBL in weak inversion also let the PMOS mirror outputs carry twice their reference at ff_hot. Cascoding the bias mirrors brought the trips to 1.18 to 1.35 V over the corners.
- **Charge sharing into SENSE.** Switching the fast load in series dumped the charge of its mirror's internal node into SENSE at PD release, and CLAMP took 1.9 us to fall. The fast load is now switched at its gate.
- **SENSE glitch at PD assertion.** The fast replica's thin device was gated from PDB and turned off before its load. Its gate went back on VDD, with a thick enable that switches the replica together with its load.
- **Model limits.** nfet_g5v0d10v5 is binned only up to L = 20 um, and 0.42 um fingers with nf above 1 fail a BSIM4 check. Long devices are series chains, and narrow devices have nf = 1.

Wake sequencer
--------------

- **HOLD reported undriven after mapping.** The kit cells were unknown black boxes, so Yosys had no pin directions. The synthesis script reads the Liberty file first.
- **Liberty leakage is pessimistic.** The Liberty averages at ff_100C_1v95 sum to about 0.30 uA, over the 0.20 uA budget, while ngspice at the same conditions gives 14 nA. The power-down figure comes from ngspice.

Benches
-------

- **Top bench too slow.** With a 20 ps time step and reltol = 1e-4 the top bench took 8.5 minutes at tt. A 0.5 ns step with reltol = 1e-3 takes 41 s, and every figure moved by less than 1%.
- **Stopped clock still cost time.** In the 100 us ramp the clock source had zero amplitude, but its edges still forced time points, and the run took 10 minutes. The stopped clock now starts after the end of the run, and the run takes under a minute.
- **Sag bench too slow with the sequencer.** The 100 us sag with the sequencer's 52 cells in transistors would have taken about 20 minutes a corner. The sag bench now holds HOLD low itself and keeps only the four analog blocks, which is the harder case for the row, and takes about 45 s.
