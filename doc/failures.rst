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

- **Trip rose with temperature.** With a PTAT load the replica ran above its zero-temperature-coefficient point, and the falling trip reached 1.70 V at ss_hot and 1.87 V at ff_hot. CLAMP then never released at those corners, so the whole circuit could not wake (bench top failed at ff_hot). DIBL in weak inversion also let the PMOS mirror outputs carry twice their reference at ff_hot. Cascoding the bias mirrors brought the trips to 1.17 to 1.38 V over the corners.
- **Rail loss clamped in 290 ns.** The fast and slow replicas shared one sense node, which carried the long slow replica. When VDD fell quickly its gate capacitance pulled the node down and the node lagged far behind its DC curve. The fast comparator now has its own sense node and a short replica, and the rail-loss clamp takes 36 to 64 ns.
- **Fast trip drifted more than the slow one.** The fast replica runs in moderate inversion, so a long one sat 80 mV below the slow trip at ss_cold and 100 mV above it when hot. A 5 um fast replica and a shorter slow one keep the fast trip at or above the slow one.
- **PD latch too weak at the 5.5 V crossing.** At ss, -40 C, 1.62 V and 5.5 V the pull-down ratio was 1.49. Longer latch pull-ups give 3.46.
- **Charge sharing into SENSE.** Switching the fast load in series dumped the charge of its mirror's internal node into SENSE at PD release, and CLAMP took 1.9 us to fall. The fast load is now switched at its gate.
- **SENSE glitch at PD assertion.** The fast replica's thin device was gated from PDB and turned off before its load. Its gate went back on VDD, with a thick enable that switches the replica together with its load.
- **PD delays of 0.03 ns.** The bench's 2 ns time step put the whole CLAMP edge inside one step. The detector_trip bench now forces fine steps around each PD edge and checks the settled state before it measures.
- **Model limits.** nfet_g5v0d10v5 is binned only up to L = 20 um, and 0.42 um fingers with nf above 1 fail a BSIM4 check. Long devices are series chains, and narrow devices have nf = 1. The ss corner's bin of the long pfet_01v8 in the bias has a negative Pclm, which ngspice's model check would stop on; our own scripts set ``ng_nomodcheck`` as signoff does.
- **Slow to call the rail good after power-up, and a bias knocked down by its own fast path.** The brown-out bench (both rails up from 0 together, PD low) found no row edge in 19 us at ss_hot. Runs of the detector alone outside CI (ngspice with the kit's settings and signoff's corner headers, a 0 V source in the source of the bias diode M1) showed the cause: the fast path's pull-up mirrors M11 and M12 hung on the bias node PB with 350 um2 of gate at L = 8 um. After the start-up injector's kick, PB and the fast pull-up took many microseconds to come back, so FAST read bad and RAIL_OK rose 18 us after VDD at ss_hot (8.1 us at tt, 9.0 us at ss_cold, 6.8 us at ff_hot); and when FAST switched, the current of M1 went below zero (-150 nA at tt) and the detector's current had not settled within 10% after 90 us at any corner. 100 fF from PC and PB to VDDH and 200 fF from NB to VSS kept the bias current positive but made RAIL_OK later (22 us at ss_hot), and were not adopted. The fix: M11 and M12 hang on their own diode M71 at L = 2 um, fed with one unit from NB by M70, so PB carries no large gate. RAIL_OK now rises 2.4 to 5.1 us after the rails come up and the detector's current settles in 2.5 to 5.8 us (bench detector_powerup, every corner), and the brown-out rows are met. The shorter mirror moved the fast path's current by -30% to +24% across the corners, and with it the trips (falling 1.19 to 1.30 V, rising 1.28 to 1.45 V). A version with M11 20% wider and the hysteresis leg at 20% of it, tried to raise the falling trip at tt, gave a rising trip of 1.58 V at tt, because FAST crosses the middle of its range slowly, and was dropped.
- **CLAMP not high below 1.22 V of VDDH at -40 C.** No thick device of the detector conducts there, so CLAMP sits at 0.25 V. The row stays below 0.03 V because nothing else conducts either, but the fail-safe row is missed at ss_cold and stays open.

Wake sequencer
--------------

- **HOLD reported undriven after mapping.** The kit cells were unknown black boxes, so Yosys had no pin directions. The synthesis script reads the Liberty file first.
- **Liberty leakage is pessimistic.** The Liberty averages at ff_100C_1v95 sum to about 0.30 uA, over the 0.20 uA budget, while ngspice at the same conditions gives 14 nA. The power-down figure comes from ngspice.

Model
-----

- **Operating point of NaN.** The model's tanh widths were scaled by V(VDD), which is 0 at the first Newton guess. The widths are now a fixed 50 mV.
- **Negative chain lag under a slow OUT.** Splitting the level shifter and the driver at OUT = 50% gave a negative chain time constant when OUT rose slowly. The fit now reads the driver's threshold on OUT.
- **Agreement built in.** The first fit took its parameters from the same transient it was compared with. The parameters now come from two block runs on loads other than the row, and the whole chain on the real row is the comparison.

Benches
-------

- **Top bench too slow.** With a 20 ps time step and reltol = 1e-4 the top bench took 8.5 minutes at tt. A 0.5 ns step with reltol = 1e-3 takes 41 s, and every figure moved by less than 1%.
- **Stopped clock still cost time.** In the 100 us ramp the clock source had zero amplitude, but its edges still forced time points, and the run took 10 minutes. The stopped clock now starts after the end of the run, and the run takes under a minute.
- **Sag bench too slow with the sequencer.** The 100 us sag with the sequencer's 52 cells in transistors would have taken about 20 minutes a corner. The sag bench now holds HOLD low itself and keeps only the four analog blocks, which is the harder case for the row, and takes about 45 s.
