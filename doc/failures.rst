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
- **CLAMP not high below 1.22 V of VDDH at -40 C.** No thick device of the detector conducts there, so CLAMP sat at 0.25 of VDDH. The row stayed below 0.03 V because nothing else conducts either, but the fail-safe row was missed at ss_cold. A 7 x 7 um MIM capacitor (C17) from VDDH to CLAMP now carries CLAMP up with the ramp, and the lowest ratio is 0.92 at ss_cold (bench detector_startup, one run a corner).
- **RAIL_OK high with the 5 V side dead.** RAIL_OK was BAD inverted by a thick inverter on VDD. With VDDH at 0 V, BAD is 0 V as well, so the inverter's PMOS pulled RAIL_OK to VDD and the sequencer counted and released HOLD with no 5 V supply. When VDDH then ramped in, the latch followed IN before the clamp took over, and the far node pulsed to 1.23 to 1.39 V at ss, -40 C (VDDH ramps of 1 to 10 us), 0.58 V at ss, 85 C and 0.36 V at tt. RAIL_OK now comes from a thick NMOS follower (M46) whose gate is GOODH, the 5 V NOR of CLAMP and HSB. GOODH is high only while PD is low, VDD is good and VDDH is above its own trip, so the core side sees a positive "good" or nothing. A thin pull-down on VDD holds RAIL_OK low by default, and M47 pulls it low while VDDH is up and says bad. Benches supply_order, vddh_dip and detector_vddh_start cover the case.
- **VDDH trip too high.** The first VDDH stack had three thick diodes and gave a rising trip of 4.75 V at tt, because the upper diodes sit on raised sources and their threshold grows with body effect. Two diodes at L = 2 um with the reader M87 give falling trips of 2.97 to 3.64 V and rising trips of 3.11 to 3.75 V over the corners.
- **Default pull-down too weak while VDD ramps.** A thick NMOS gated from VDD conducts only above about 1 V, and the nine reset-gate inputs that RAIL_OK drives coupled it up to 0.66 V at ss_cold while VDD ramped in 1 us. A keeper (a thin inverter on RAIL_OK and a thin NMOS) did not help, because its inverter sees RAIL_OK close to VDD and never turns on. Four thin 0.42 / 8 devices in series, gated from VDD, hold the bump to 0.39 V at ss_cold and 0.43 V at ff_hot. They draw about 2 uA from VDD while RAIL_OK is high and nothing in power-down.
- **VDDH loss seen late.** With a reader load of four units, a VDDH drop to 2.5 V in 1 us reached RAIL_OK 1.7 us after VDDH had settled at 2.5 V (tt). The bias node PB lags a fast VDDH step and starves the PMOS loads until it recovers. With M88 at sixteen units, a dip over 5 us was seen at 2.71 V at tt, against a slow trip of 3.29 V, and at 2.16 V at ff_hot (VDDH falling at 1.1 V/us, slow trip 2.97 V). The dip bench holds the delay from VDDH falling through 2.6 V to RAIL_OK falling, against 500 ns. Attempts, each a run of bench vddh_dip outside CI:

  1. M88 from four to sixteen units: at tt, 587 ns for the dip to 0 V (RAIL_OK falls at 2.01 V of VDDH, once the 5 V side itself collapses) and 0 ns for the dip to 2.5 V (it falls at 2.85 V).
  2. A further 50 fF from PB to VDDH, so that PB follows a falling VDDH: at ff_hot RAIL_OK fell at 2.29 V instead of 2.16 V for the dip to 0 V. Not kept.
  3. M88 on its own short diode (PBH), fed with one unit from NB while PD is low: 641 ns at tt for the dip to 0 V, and the row rose to 1.89 V while VDDH returned. Not kept.

  The late decision also costs the hold: at ss_cold the dip to 0 V reached RAIL_OK at 1.99 V of VDDH, and the driver, on a VDDH that low and still falling, left the row at 1.88 V 120 ns later (row vddh_dip_hold).

  4. HS falls with VDDH at once, so HS now has a second reader on the core side, a thick inverter on VDD (M97, M98) whose output NX pulls RAIL_OK low through M99 and opens the follower's drain through M100, so that M99 never fights M46. It needs no bias current. RAIL_OK now falls at 2.93 to 3.08 V of VDDH for the dip to 0 V (runs of the detector alone at the four corners and two crossings, outside CI), before VDDH reaches 2.6 V, and bench vddh_dip at tt gives 0 ns for both dips with the row held at 0.01 V. The inverter is static, so the power-down current at ff_hot stays at 0.295 uA (bench powerdown). Kept, and M88 went back to four units, since the new reader catches the dips (2.95 to 3.06 V of VDDH with four units, runs of the detector alone).
- **Wake one period late at ss_cold.** RAIL_OK now rises only after PD has fallen and GOODH has followed, 5.9 to 16.8 ns after PD at ss_cold. Bench top released PD 10 ns before a clock edge and expected the count from that edge, so at ss_cold it saw the row one period late and counted an error. The sequencer's reset really ends when RAIL_OK rises, so the bench now takes the later of PD falling and RAIL_OK rising as the release, and prints that delay (pd_rail_ok_ns). The wake at ss_cold is 713 ns.
- **Detector current rang in the power-up bench.** Once a capacitor hung on VDDH (C17), the trapezoidal rule made the VDDH current ring by about 20% around a settled state, and the settling time read 89 us at ss_hot. Bench detector_powerup now uses Gear integration, as bench startup does, and reads 5.2 us there.
- **Mismatch spread of the VDD trips.** The first fixed-seed run of 20 samples gave a spread (sigma) of 73 mV at tt and 100 mV at ff_hot on both trips, so some samples fall below 1.10 V or rise above 1.55 V. The hysteresis spreads by only 8 to 13 mV, so one cause moves both trips. Each attempt below is a 20-sample run of bench detector_mismatch at tt (and ff_hot where noted), outside CI:

  1. M71 four times wider with M70 at four units, to cut the fast mirror's current error: sigma 75 mV at tt, unchanged, and both trips rose by about 0.23 V. Reverted.
  2. The thin replica devices M30 and M32 four times wider: sigma 72 mV, unchanged, trips unchanged. Reverted.
  3. The fast replica cascode M31 four times wider (1.68 / 5): sigma 21 to 25 mV, but both trips fell by about 0.14 V and the falling trip reached 1.04 V. With the slow replica then setting the trips, this is the direction we keep. At the same W/L and sixteen times the area (1.68 / 20) the sigma went back to 72 mV, so the spread is not the area of M31 but the fast comparator's operating point. Reverted.
  4. The fast inverter's input M37 sixteen times larger (1.68 / 4): sigma 72 mV at tt and 99 mV at ff_hot, unchanged. Reverted.

  5. Attempt 3 with a fourth 0.42 / 20 segment in the slow replica, to lift the trips back: sigma 28 mV at tt, but the falling trip still spans 1.085 to 1.194 V, under 1.10 V. With the fast replica this strong, its own trip falls below the slow one, so the fast path clamps a 1 us collapse later, and row sag_fast_clamp already has only 13 ns of margin at tt. Reverted, and the change was tried on the netlist only.

  The next three attempts were runs of the detector alone (VDD ramps at 8 mV/us, the kit's corner files, 20 fixed seeds), outside CI:

  6. With ideal current sources in place of the fast path's mirrors, the fast trip's sigma is 29 mV at tt, so the mirrors M70, M71 and M11 carry most of the spread, and M11's current also rises with VDDH. A thick cascode on M70 gated from VDD, with M27 at 4.2 / 1 um, brought the sigma to 34 mV at tt and 49 mV at ff_hot and the VDDH shift from 87 to 16 mV, but the fast trip fell to 1.13 V at tt and a 1 us collapse was clamped 30 to 55 ns later, which misses sag_fast_clamp (413 to 440 ns at tt against 400 ns). A longer M31 to lift the trip put the fast trip at 1.51 V at the crossing ss, 85 C, low passives, 1.98 V and 5.5 V.
  7. The fast pull-up from PB through a cascoded mirror of sixteen units, as the slow path's: sigma 19 to 21 mV and no VDDH shift, but the current is too small to clamp in time, and a 1 us collapse was clamped only at 0.75 to 0.94 V of VDD.
  8. A fast replica built as a scaled copy of the slow one (five stacked devices of 0.42 / 1.25 um or 1.68 / 5 um, M32 at 6.72 um), so that both trips move alike: the fast trip lay 0.15 to 0.21 V under the slow one and the collapse was clamped at 0.45 to 0.91 V.

  The fast path must carry microamps to clamp a 1 us collapse in time, so its replica runs in strong inversion, and its trip follows the bias current (PTAT over res_high_po) and the mirrors' errors, while the slow replica sits near its zero-temperature point. The fix needs a fast comparator whose trip does not depend on its own current, or a fast path that acts only while VDD falls quickly, so that the slow replica alone sets the trips at DC (with five stacked segments it sits at 1.19 V at tt). With the detector drawn into every bench and M11 and M31 twice as wide (see Layout), the CI run of commit 126c2d5 meets the falling trip under mismatch at every corner (lowest sample 1.109 V at tt), and the rising trip misses only at ff_hot (1.579 V), which stays open.

- **Trips outside their window at the crossings.** Bench detector_trip run once at nine crossings outside CI (the corner crossing notes) gave a falling trip of 1.059 V at ff, -40 C, high passives, 1.62 V and 4.5 V, and a rising trip of 1.646 V at ss, 85 C, low passives, 1.98 V and 5.5 V. At ss, 85 C, low passives, 1.62 V and 5.5 V the rising trip lies above VDD, so RAIL_OK never rises and the whole circuit never wakes (bench top there: 7 wrong levels). Paired crossings show the cause: the replica's load is the detector's PTAT current over res_high_po, so low-resistance passives raise both trips, high ones lower them, and a volt more of VDDH raises them by 40 to 130 mV. The trips span 0.59 V where the rows allow 0.45 V, so no shift of the trips can close them. Attempts, runs of the detector alone at the four corners and the crossings, outside CI:

  1. A res_high_po strip under a wider fast replica (M31 at 1.68 um, strip 80 to 354 um), so that its drop, a PTAT current times a resistor ratioed to the bias resistor, lifts the trip without more overdrive. The trip rose only 40 mV with 80 um, and with 354 um the spread grew and the fast comparator never read good at ff_hot.
  2. A wider fast replica (M31 at 0.84 and 1.26 um) to lower its overdrive: the crossings then follow the slow replica (falling 1.05 to 1.20 V, rising 1.14 to 1.35 V), which sits 0.1 V too low, and the fast trip at tt fell to 1.02 to 1.08 V, too late for sag_fast_clamp.
  3. A 2 to 4 Mohm strip under the slow replica and a fourth and fifth stacked segment to lift the slow trip: the strip lifted it by only 12 to 23 mV, and five segments lifted it by 0.1 V but raised its sigma from 25 to 35 mV and its rising trip to 1.52 V at a crossing.

  With attempts 6 to 8 of the mismatch note, these show the same cause. A second run with the drawn detector (which by then had a wider M31 and M11 and the VDDH comparator) left one miss: the falling trip is 1.069 V at ff, -40 C, high passives, 1.62 V and 4.5 V. The rising trip stays at or below 1.499 V, so the rail is called good at every crossing. Listed as open.

- **Replica replaced by a bandgap reference.** The notes above record eleven attempts on the replica comparators. Their trips follow the PTAT current over res_high_po and the mirrors' errors, and no sizing of the replica held a 1.10 to 1.55 V window over mismatch, supplies and crossings. The detector now compares VDD on a gate with a tap of a PNP delta-VBE reference (Detector reference, below).

Detector reference
------------------

The notes below are runs of the detector alone with the kit's corner files (ngspice, outside CI) while the reference was designed, unless a bench is named.

- **Mirror matching against settling time.** The first reference used PMOS mirror stacks of 2 / 200 um at about 35 nA, for a 0.5% mirror error. The 7 pF that they hung on PB gave the loop a time constant of about 20 us, and the reference was still 40 mV off 60 us after VDDH came up. The stacks are now 0.42 / 80 um at about 58 nA. The 48 to 1 PNP ratio (a 100 mV delta-VBE) lowers the weight of the mirror and pair errors, so the trips keep a sigma of 10 to 12 mV over 20 samples.
- **String precharged to VDDH.** Pulling the top of the string to VDDH during the start-up kick made the reference settle from above, but the string then took about 10 us to come down, and RAIL_OK rose 14 to 16 us after VDDH. Two diodes then held RH near 2 V while the kick lasted, which the drawn detector showed to be too slow as well (below).
- **Tap dragged down by a collapsing VDD.** With each comparator's load diode on the VDD side, the tail followed VDD, and the gate capacitance of the device on VSEL pulled the high-impedance tap down with it. In a 1 us collapse the tap fell from 1.32 to 1.06 V and the trip-to-CLAMP delay was 250 ns. The load diodes are now on the reference side, so the tails follow VSEL, and the trip-to-CLAMP delay is 50 to 81 ns over the corners (bench detector_trip, row detector_rail_clamp).
- **Tap switch unable to pass a high tap.** M118 was gated from SENSE, whose high level is only 2.5 to 3 V. An NMOS with that gate could not carry VSEL down from its precharge, and RAIL_OK waited for RH to fall below about 1.6 V. GOODB, a full-swing inverter of GOOD (M119, M127), now drives M118.
- **NB late after start-up.** NB was fed with a quarter unit through a 0.42 / 320 um stack, and took about 10 us to reach its level. Until then the fast comparator (PBF is fed from NB) and BAD's sink were starved, and RAIL_OK was late. M108 kicks NB while START is low, and the feed is half a unit.
- **Reference below its value after the kick.** With a weak kick (M5 at L = 8 um or more) the core current was still below its final value when START rose, and the reference rose from below for more than 20 us, reading a low VDD as good. With M5 at 4 um and STARTB falling only after the kick (M107 weak), the reference settles from above at every corner, and RAIL_OK rises 1.4 to 8.9 us after VDDH enters its range (benches detector_vddh_start and detector_powerup on the schematic).
- **Power-down current over budget.** A core at about 66 nA with a two-unit output mirror and a one-unit accurate tail drew 580 nA at ff_hot in power-down. The output mirror is now 1.5 units, the tail and GOOD's pull-up hang on PBF, and the PD inverter M50, M51 is 0.5 um long, which cut the current from VDD at ff_hot from 37 nA to 0.3 nA. Bench detector_trip gives 370 nA at ff_hot on the schematic.

- **Drawn FAST node too slow.** With the detector drawn, the trip-to-CLAMP delay of a 1 us collapse was 113 to 137 ns at tt, ss_cold and ss_hot (bench detector_trip with the extracted detector, runs outside CI), against 100 ns. The fast tail carried 0.32 uA at tt, because the narrow diode M71 conducts about six times more per square than the tail's wide fingers, so each fF of FAST's 12.8 fF of wiring cost about 4 ns. M130 with 24 fingers instead of 8 gives 0.9 uA and 73 to 82 ns at tt and ss_cold.
- **Drawn accurate path too slow at ss_cold.** With 27 fF of wiring on SENSE and 26 fF on GOOD, the accurate comparator's 5 to 13 nA took more than 20 us to call a 1.62 V rail good at ss_cold, and bench detector_trip found RAIL_OK still low 20 us after VDD came up. M125 adds four PBF units to its tail while PD is low, and GOOD's pull-up M40 is four units, which leaves the power-down current unchanged.
- **Start-up clamp too slow with the drawn core.** With two diodes holding RH near 2 V during the kick, RAIL_OK rose 15.5 us after VDDH entered its range at ss_cold (bench detector_vddh_start, extracted detector, outside CI), against 10 us, because the tap had to come down from the clamp with the core's slow tail. Attempts, each a run of that bench at ss_cold with the extracted detector: M5 at L = 8 um gave 14.2 us, C3 at 3 x 3 um 11.4 us, both 10.6 us, and C3 at 2 x 2 um 9.4 us, but with the short kick the reference fell 190 to 235 mV below its value afterwards at tt, ss_hot and ff_hot (bench reference_startup). The clamp is gone: while the kick lasts, M116 ties RH to VDD and M128 holds GOOD low. RAIL_OK then rises 3.0 to 3.1 us after VDDH at ss_cold, and with C3 at 4 x 4 um the reference stays within 4.8 mV of its value after the kick with VDD present (ss_hot) and the detector's current settles in 18.9 us at ss_cold (bench detector_powerup). With VDD absent the tap is tied to 0 V and rises from below, which the datasheet's power-up condition covers.
- **Wake counted short after a brown-out at ss_cold.** With the new detector, bench brownout gave 368 ns from RAIL_OK to the row at ss_cold after the brown-out, against 670 to 720 ns. The counter jumped from 0 to 16 when RAIL_OK released the reset during the clock's high phase, the numerical flop flip that bench top met before (section Benches). Bench brownout was the one sequencer bench without ``trtol = 1``; with it the wake is 683 and 691 ns.

- **Rising trip spread by a slow GOOD.** With the detector drawn, the rising VDD trip over 20 mismatch samples had a sigma of 28 mV at ss_cold and 16 to 20 mV at ss_hot and ff_hot, and its highest sample reached 1.582 V at ff_hot (bench detector_mismatch, extracted detector, runs outside CI). CLAMP fell as much as 210 mV above the falling trip in some samples, against the taps' 50 to 70 mV: GOOD's pull-up M40, four units of the narrow PBF mirror, charged GOOD's 40 fF in about 14 us at ss_cold, and the ramp of 8 mV/us turned that delay and its spread into trip. Attempts, each a run of that bench with the extracted detector: M125 at twelve units gave a rising sigma of 16.2 mV at ff_hot and 28.2 mV at ss_cold; at thirty-six units, with the fast comparator's load mirror at 4 / 2 um (which brought the falling sigma to 7 mV), 16.5 and 30.7 mV; M40 at forty units, 11.9 and 18.0 mV; M40 at eighty units, the figures of the CI run. M40 conducts only while GOOD switches, so its size costs no static current. The tap string also moved by one strip, RH1 to RH4 over RL1 to RL42, for more hysteresis at ss_cold (29.8 mV in one sample on the schematic) without raising the rising trip.
- **VDDH hysteresis at ss_cold.** With HSB's pull-up M88 at seven PBF units, the VDDH comparator's hysteresis was 28.5 mV in one sample at ss_cold (bench detector_mismatch on the schematic). M88 at 11.76 um, about the current of the first design's four bias units, gives 136 mV or more.
- **Statistic rows could not read bench detector_mismatch.** ngspice prints every measure, and the bench printed trip_rise_v twice with two values (CLAMP alone, then the later of CLAMP and RAIL_OK), so the sigma rows saw two values a sample. The measures now have names of their own.
- **CLAMP chattered at the rising trip.** In the clean-clone CI run of commit adc003a the model's fit found CLAMP crossing VDDH/2 eleven times where seven were expected (rows model_delay and model_pwd gave no value, and fault mirror_finger could catch nothing). On a slow rise FAST_GOOD climbed through M35's four PBF units over about 5 us, BAD's NAND, starved through M45, sat near mid-rail for microseconds, and the drawn wiring coupled CLAMP's edges back, so CLAMP pulsed for 30 to 100 ns after each rising trip (model bench at tt, extracted detector, outside CI). M135, in parallel with M45 and gated from CLAMPB, latches BAD low once CLAMP has let go, and the fit now reads one crossing for each event.
- **Collapse clamped late at ff_hot.** The same CI run gave 408.7 ns from the start of a 1 us collapse to CLAMP at ff_hot (row detector_collapse_clamp, 12 of 80 samples over 395 ns). The falling tap RL was 1.31 to 1.34 V there, crossed about 330 ns into the collapse, and the fast comparator's FAST node took about 60 ns to reach M37's threshold. Attempts, each a run of bench detector_collapse at ff_hot (20 samples, extracted detector, outside CI): with M135 alone, 383.6 to 407.6 ns; M37 at 2 / 0.5 um took 10 ns off one sample; with it, the fast comparator on its own tap RF two strips over RL while CLAMP is low (M136, M137), 351.5 to 377.8 ns; with M138 as below, 356.4 to 390.2 ns; with one strip more under RL (RL43), 346.8 to 376.0 ns; with M37 back at 0.42 / 1 um (below), 355.3 to 381.1 ns.
- **Fast tap gated from FAST floated.** M136 and M137 were first gated from FAST_GOOD and FAST. M137 needs FAST above RH plus a threshold, so while FAST sat near 0.5 V and FAST_GOOD had fallen both switches were off, VSF floated, and FAST_GOOD bounced twice at a falling trip (bench detector_mismatch at ss_cold, one sample rerun with probes). They are gated from CLAMPB and CLAMP, full-swing and complementary.
- **FAST_GOOD too slow for the fast tap.** With the tap swapped only when CLAMP falls and M37 at 2 / 0.5 um, FAST_GOOD's four-unit pull-up lifted the rising trip: 18.9 mV of rising sigma at tt (bench detector_mismatch). M138 adds sixteen units while PD is low: 12.5 mV at tt, in a run with the tap then gated from FAST. Fed from NW, which floats low in power-down, M138 conducted backwards from NF and drew M35's current: row detector_powerdown_current gave 391 nA at ff_hot against 400 nA (371 nA without it). M138 is now fed from VDDH through M139, gated from PDH: 371 nA.
- **An unstarved NAND tail chattered.** On the rising trip at ss_cold BAD fell 2.6 us after GOOD crossed mid-rail, because M43 turns off only near VDDH and M45 is starved. M140, a tail gated from GOOD, made the NAND strong while FAST_GOOD fell slowly on a falling ramp, and BAD and CLAMP oscillated at about 100 MHz at the falling trip (bench detector_trip at ss_cold: hysteresis -0.001 mV). It was dropped.
- **Hysteresis with two strips.** With RH two strips over RF the hysteresis was 33.3 mV in one sample at ss_cold (bench detector_mismatch) against 30 mV. RH5 makes it three strips: 53.0 mV or more.
- **Rising sigma with a strong M37.** M37 at 2 / 0.5 um needs FAST further down before FAST_GOOD rises, which spread the rising trip over 15.3 mV at ss_cold (bench detector_mismatch) against 15 mV. Back at 0.42 / 1 um: 11.6 mV at ss_cold and 10.5 mV at ff_hot, highest rising sample 1.492 V at ff_hot, at the cost of 5 ns of collapse clamp.
- **Current settled late after power-up at ss_cold.** Row detector_powerup read 20.97 us in the clean-clone CI run of commit c1b754d and 21.40 us with this commit's detector (bench detector_powerup at ss_cold, extracted, outside CI), against 20 us. The last node to settle is PBF: one 12 nA unit into the diode M71 drives about 550 um2 of mirror gates, M130's 24 fingers most of it, with a time constant of several microseconds. M70 now gives two units into two diodes (M71, M71b), which keeps PBF's voltage and every mirror's current and halves the time constant: 15.67 us at ss_cold, and 387.7 nA of power-down current at ff_hot (bench detector_trip) against 400 nA.
- **Noise row blind to the drawn strips.** Bench reference_noise summed the strips' noise by their schematic names, which the extracted netlist does not keep, so the row read nothing in CI. The deck now writes every generator's integrated noise to a rawfile, and bench/reference_noise_strips.py finds the strips in the netlist by model (dummies, with both ends on one net, left out): 57 strips, 225.7 uV of 461 uV at RL on the drawn detector at tt, 274.6 of 523 uV on the schematic.
- **Reference start-up over its rows again.** In the clean-clone CI run of commit 08ecb89 row reference_settle read 20.81 us at ss_cold with the core rail present and 20.08 us at ss_hot with it absent, against 20 us, and row reference_undershoot 12.68 mV at ss_hot with the core rail present, against 5 mV; both had been met in the CI run of commit adc003a. Runs of bench reference_startup with the core rail present (the extracted netlist of that commit edited, outside CI) show the kick ending with the core below its final current at ss_hot (PB 2.66 V against 2.60 V) and about 8% above it at ss_cold, where it relaxes with a time constant near 8 us. Putting back PBF's single unit, or tying the fast comparator's tap to RF, left 13.9 mV and 20.7 us, and 18.9 mV and 20.8 us, so neither is the cause. Attempts, each giving the undershoot at ss_hot and the settling at ss_cold: C3 at 3.5 um, 41.8 mV and 18.6 us; at 4.2 um, 1.36 mV and 21.5 us; at 4.5 um, 0.01 mV and 22.5 us; at 5 um, 0.02 mV and 23.8 us; M5 at L = 2 um, 0.02 mV and 23.0 us; at 3 um, 0.01 mV and 21.8 us; at 6 um, 46.2 mV and 18.8 us; M108 at L = 4 um, 24.6 mV and 21.1 us; at 16 um, 13.6 mV and 20.2 us; C3 at 4.2 um with M5 at 6 um, 34.5 mV and 19.8 us; with M108 at 16 um, 1.04 mV and 21.0 us. No size of the kick serves both corners, since it ends low when hot and high when cold. Part of the slow tail at ss_cold is M5 itself: START approaches VDDH slowly through M6, and M5 keeps feeding N1 below threshold meanwhile. A PMOS from VDDH to START gated from STARTB (M141 in the netlist, not in the design), which snaps START to VDDH once the kick ends, gave 33.6 mV and 18.4 us; with C3 at 4.5 um, 3.31 mV and 20.8 us; at 5 um, 0.01 mV and 22.5 us; at 6 um, 0.02 mV and 24.9 us; with M5 at L = 2 um, 0.01 mV and 21.4 us. Both rows stay open (signoff/pending), and the kick is as it was.

Layout
------

- **Split latch halves are slower.** A one-finger latch device cannot be common-centroid, so MLAT and MLATB are each drawn as two 2 um halves. The kit's pfet_g5v0d10v5 model makes a 2 um device weaker per micron than a 4 um one, and the split alone moved the rising delay at ff_hot from 0.56 to 0.67 ns. With the drawn wiring the level shifter's own delay is 0.99 ns at ss_hot, 0.04 ns over its 0.95 ns share of the delay budget and inside its 1.2 ns row. We kept the split, since the whole-circuit delay stays far inside its limit.
- **OUT to OUTB coupling.** Extraction gave 1.66 fF between the latch nodes. Spreading their tracks from 0.5 to 1.0 um pitch brought it only to 1.5 fF, because most of it lies inside the latch devices.
- **First DRC errors.** Local interconnect short of the VDD tap, dummy bridges narrower than their contacts, 0.20 um poly spacing beside 0.33 um gate pads (now 0.27 um), 0.35 um psdm spacing between the 5 V ring and the thin VSS tap (gap now 0.7 um), and a VSS rail 0.135 um from the thick-oxide edge.
- **Mirror-ratio fault stopped catching.** Once the level shifter was extracted in every bench, a change to its schematic alone reached no simulation, and the planted fault gave 0.26 ns of pulse-width distortion. The fault's patch now narrows the drawn current-limit array too and rebuilds the layout.

- **N-well edge inside the detector's tap ring.** Magic's rule for n-well overlap of a 5 V n-tap failed, because the n-well box was measured from the ring's inner edge. It now starts 0.33 um outside the ring.
- **Long tracks in the first detector layout.** All the joining lines sat at the cell's right edge, so each net's track ran up to 120 um, PDH and PDHB carried 80 fF each with 20 fF between them, PD to CLAMP took 16 ns and the start-up 24 us. The joining lines now sit near each net's terminals, the track pitch went from 0.5 to 0.7 um, and the rows were reordered so that each comparator's devices stand over their partners.
- **Rail-loss clamp at 104 ns.** With the bias row between the comparator rows, FAST carried 20 fF, and each fF of FAST costs about 3 ns of clamp delay. The fast comparator's NMOS moved into a small ring beside its PMOS and the bias row and resistor to the top. FAST carries 8 fF and the clamp takes 64 ns at tt.
- **Finer fingers moved the fast trip.** Splitting M11 and M12 into narrower fingers to shorten their row still matched in LVS, but the narrow devices carry a different current per micron, and the fast trip rose to 1.28 V, above the slow one. The schematic's fingers were restored.
- **Drawn detector slower than its schematic.** The extracted detector carries 1,163 fF of wiring, 53 fF on PB and 8 to 26 fF on each comparator node. PD to CLAMP takes 5.4 / 1.8 ns at tt against 2.1 / 0.9 ns on the schematic without wire loads, and RAIL_OK rises 7.4 us after a 1 us VDDH ramp at tt, so bench supply_order now runs 12 us past the ramp. A whole-circuit run of every corner with the detector extracted then missed rows that its schematic meets (RAIL_OK 10.4 us after power-up at ss_hot against 10 us, no second edge in benches brownout and vddh_dip, one wrong row level at ss_cold in bench top). The whole circuit kept the detector's schematic with estimated wire loads until the floorplan was reworked (the entries below).
- **Upright devices alone did not shorten the wiring.** Standing the L = 8 and 20 um devices upright and folding the resistor brought the rows from 160 to about 60 um, but the wiring only fell from 1,163 to 965 fF. Every net still had a track of its own in each channel, so the channels grew tall and the spines long. The script now draws the cell twice: a draft pass places the spines, and the final pass packs nets whose spans, spine included, lie apart onto one track. The cell went from 190 to 141 um in height and the wiring to 746 fF.
- **Less wiring, but RAIL_OK no earlier.** At 746 fF RAIL_OK still rose 10.1 us after power-up at ss_hot (bench detector_powerup). Removing the wiring of one node at a time from the extracted netlist showed that the power-up runs through the fast comparator and the NAND into BAD, whose pull-downs are starved. BAD's 17 fF cost 1.3 us, FAST_GOOD's 10 fF 1.2 us and PBF's 30 fF 1.0 us, while SENSE, HS and GOOD cost 0.1 us or less. The devices on BAD and FAST_GOOD had been spread along their rows. They now stand side by side next to the fast comparator's NMOS, the cascodes stand beside their mirror units, so that the comparators' PMOS row is 3 um tall instead of 9 um, M71 stands beside M11 and M12, and the NB sinks M45, M84 and M85 sit in the comparators' NMOS row. RAIL_OK now rises 9.1 us after power-up at ss_hot.
- **HV n-well outside the thick-oxide marker.** The ring of M8a and M8b is the first PMOS ring in the top row, and its n-well reached 0.33 um above the ring, beyond the hvi box that ended 0.185 um above it (KLayout nwell.9). The hvi box now reaches 0.33 um above the top row.
- **Whole-circuit benches too short for the drawn detector.** With the reworked floorplan every row of benches detector_trip and detector_powerup is met, but two whole-circuit benches give the detector less time than their rows do. In bench vddh_dip at ss_hot RAIL_OK first rises about 10 us after the rails start, after the VDDH dip at 8.5 us, so the circuit first wakes at 25.7 us and the dip is never seen awake. In bench brownout at ss_cold there is no second row edge, since RAIL_OK and the count of about 0.7 us after it do not fit in the 4.5 us between VDD's return at 14.5 us and the end of the run (at ss_hot the second edge comes at 18.993 us, 7 ns before the end). Both come from the starved edges of BAD and FAST_GOOD, which took their current from one bias unit each. M35 and M45 are now four units each, which brought RAIL_OK at ss_hot from 9.06 to 6.38 us after power-up (bench detector_powerup, extracted, before M11, M31 and the HS reader changed; 5.7 us in the CI run of commit 126c2d5), and the benches no longer tie their events to a guessed wake time. Bench vddh_dip starts the clock at 11 us and the dip at 12.5 us, after the latest RAIL_OK that row detector_powerup_rail_ok allows, and bench brownout runs until 100 ns after the row's second edge (24 us at most). The rows themselves are unchanged.
- **Rail-loss clamp too slow once drawn.** With the drawn detector, a 1 us VDD collapse at tt brought the row down 417 ns after the collapse began (bench sag, row sag_fast_clamp, 400 ns). The delay is FAST charging from about 0.2 V to the inverter's threshold, and the drawn FAST carries 7.5 fF of wiring, 1.8 fF of it to FAST_GOOD. A stronger inverter M37 or a weaker M35 moved it by 3 ns or less. M11 and M31 are now twice as wide, so FAST charges with twice the current at the same trip, and the row falls after 397 ns at tt and 375 ns at ff_hot (CI run of commit 126c2d5, extracted), 3 ns inside the row at tt. The rising trip at ff_hot is 1.426 V in the same run.
- **VDDH dip seen late once drawn.** With the drawn detector, a VDDH fall to 0 V at 1.1 V/us reached RAIL_OK only at 1.9 to 2.1 V of VDDH at every corner, 530 to 680 ns after 2.6 V (runs of the extracted detector alone, outside CI). The bias sags with a fast VDDH fall (NB from 0.63 to 0.46 V at tt), so the sink M84 stops discharging HS, HS stays near 0.8 V, and neither reader switches. A 60 fF capacitor from VDDH to HS now carries HS down with a fast fall (C18, a 5.5 x 5.5 um MIM), and the core-side reader M97, M98 is back at equal sizes, with its own hysteresis from a 0.42 / 40 um leg (M101, M102) that pulls HS down while NX says bad. In runs of the extracted detector alone the dip was then seen at 2.82 to 2.99 V of VDDH. In the CI run of commit 126c2d5 (with M103 as well) row vddh_dip_detect gives 0 ns at every corner, and the VDDH trips over the corners and 20 samples are 3.09 to 3.62 V falling and 3.32 to 3.78 V rising, with 146 mV or more of hysteresis.
- **Second wake lost after a short power-down.** The first CI run with the drawn detector in every bench failed bench top at ff_hot. PD was high for only 211 ns before the second release, C18 held HS part-way down, and when PD fell the core-side reader first let RAIL_OK rise and then pulled it low again, so the count restarted and the row came up late. M103 now empties HS in power-down, so every wake starts from HS low and RAIL_OK rises once, 23 to 74 ns after PD (bench top, CI run of commit 126c2d5). That moved the second wake of bench top past the bench's end (2440 ns) and past its last fixed sample (2435 ns, row expected high). The bench now runs to 2520 ns and judges the row after the second wake only at its computed edge (up_again), as it already did for the first.

Wake sequencer
--------------

- **Count wrong in transient with large steps.** With ngspice's default trtol and 1 ns steps, HOLD's master latch flipped when its set was released during the clock's high phase, so HOLD fell at once, and in another run the counter skipped from 1 to 3. The cell alone does not do this, and with trtol = 1 or reltol = 1e-4 the whole circuit gives the exact count of N + 2 periods. Benches supply_order and vddh_dip set trtol = 1.

- **HOLD reported undriven after mapping.** The kit cells were unknown black boxes, so Yosys had no pin directions. The synthesis script reads the Liberty file first.
- **Liberty leakage is pessimistic.** The Liberty averages at ff_100C_1v95 sum to about 0.30 uA, over the 0.20 uA budget, while ngspice at the same conditions gives 14 nA. The power-down figure comes from ngspice.
- **Second wake miscounted at tt, -40 C.** In a sweep outside CI (`signoff sim signoff/adars.toml top --corner tt --at temp=-40 -j 1`), the second wake of bench top never came at the default count, and came after 261 ns with WAKE_COUNT = 1. RESET_B rose 4 ns into the clock's high phase, and in one 0.5 ns step count0's and count5's latches jumped to their other state, so the count restarted at 33 and wrapped. The masters held their reset value throughout power-down and the counter's inputs were 0. The nodes rang by about 10 mV from step to step, and with trtol = 1 or Gear integration the count is exact, so the flip is numerical. Benches top and top_long now set trtol = 1, and row function_cold keeps the case at tt and -40 C. A wake that never comes now counts as an error in bench top (its measure may fail), where it had voided the run, so that the planted fault top_loose_step fails row function_cold with two errors. Bench top also accepts either clock edge for a release within 1 ns of it, since at tt and VDDH 5.5 V the release reaches the flops with the 1730 ns edge and the wake came one period before the bench's exact edge.

Model
-----

- **Operating point of NaN.** The model's tanh widths were scaled by V(VDD), which is 0 at the first Newton guess. The widths are now a fixed 50 mV.
- **Negative chain lag under a slow OUT.** Splitting the level shifter and the driver at OUT = 50% gave a negative chain time constant when OUT rose slowly. The fit now reads the driver's threshold on OUT.
- **Agreement built in.** The first fit took its parameters from the same transient it was compared with. The parameters now come from two block runs on loads other than the row, and the whole chain on the real row is the comparison.

Benches
-------

- **Top bench too slow.** With a 20 ps time step and reltol = 1e-4 the top bench took 8.5 minutes at tt. A 0.5 ns step with reltol = 1e-3 takes 41 s, and every figure moved by less than 1%.
- **Stopped clock still cost time.** In the 100 us ramp the clock source had zero amplitude, but its edges still forced time points, and the run took 10 minutes. The stopped clock now starts after the end of the run, and the run takes under a minute.
- **Benches that missed a case.** Bench top released PD at one clock phase, 10 ns before the sampling edge, and no check caught a HOLD edge one period late; it now also releases PD 1 ns after an edge and holds each row edge to within one period. Bench sag judged only the IN-low halves; every half is now judged against CLAMP. Bench top_long stopped checking about 190 ns before its second wake's edge. The bias benches loaded IBN with MREF alone; they now drive the level shifter, and no figure moved.
- **Sag bench too slow with the sequencer.** The 100 us sag with the sequencer's 52 cells in transistors would have taken about 20 minutes a corner. The sag bench now holds HOLD low itself and keeps only the four analog blocks, which is the harder case for the row, and takes about 45 s.
- **CI over its 30 minutes.** With the drawn detector in every bench a clean-clone `.ci/run` took 37.9 minutes on 8 cores. The whole-circuit benches spend about 2,900 time points per microsecond while the clock runs, against about 225 while it is stopped (a hand run of bench supply_order at tt with `rusage`). IN now toggles once per fiftieth of a VDDH ramp until the clock starts (supply_order) or stays low until it starts (vddh_dip), supply_order's clock starts at 3.1 V of VDDH instead of 2.9 V, the 5.5 V PD-latch run of detector_trip ends after its PD edges, detector_trip's slow ramps take 20 ns steps with Gear integration and a coarser step train over the rail loss, railloss's 1 ms ramp takes 100 ns steps, and the rows of the longest benches come first so that their runs start first. trtol = 3 in the sequencer's benches gave a fifth fewer time points, but we kept trtol = 1 once a looser step was found to flip the counter's flops (see the wake sequencer's notes). The clean-clone run then took 34.6 minutes, with 14,500 s of CPU in the runs of signoff/adars.toml. Listed as open (ci_time).
- **Rising trip read low with the trapezoidal rule.** Bench detector_trip at 20 ns steps read the rising VDD trip 5 to 6 mV lower and the hysteresis 4 to 6 mV smaller than at 2 ns steps (tt and ff_hot). Gear integration at 20 ns steps gives the 2 ns figures within 0.5 mV. Bench detector_mismatch, which had run at 20 ns steps with the trapezoidal rule, now uses Gear too, and its rising trips read 3 to 13 mV higher (three samples at ff_hot), within 1 mV of Gear at 10 ns steps. Gear at 50 ns moved one sample by 10 mV, so the steps stay at 20 ns.
- **CI at 57.5 minutes with the bandgap detector's rows.** The clean-clone CI run of commit 08ecb89 took 57.5 minutes and 405 CPU-minutes; supply_order, vddh_dip and brownout took 245 of the 433 CPU-minutes of signoff/adars.toml's runs (from each run folder's file times, with other runs beside them). Bench vddh_dip clocked the sequencer through the whole dip, with RAIL_OK low. Its clock now runs 50 periods for the wake and restarts on the same 20 ns grid as VDDH passes 2.6 V on its return, below the lowest rising VDDH trip, so before RAIL_OK can return: 244 s at tt with vddh_low = 0, against 789 s in that CI run with other runs beside it. Its count moved from 683.89 to 689.42 ns there (684.90 and 684.87 ns with vddh_low = 2.5): with the clock stopped through the dip the steps grew, and RAIL_OK, which ends a slow nA comparator's swing, returned 5.5 ns later; the count is whole periods from that return, so it follows by the same amount, inside its 670 to 710 ns. Bench supply_order may now take 25 ns steps where 5 ns were the limit, which matters while VDDH ramps for 100 us with the clock stopped: 778 against 895 s at tt, both beside other runs, the count 682.86 against 684.05 ns (RAIL_OK 1.2 ns later, VDDH 0.1 mV higher there). A clock stopped between the first wake and the brown-out in bench brownout saved nothing (824 against 737 s at tt, both beside other runs), and was dropped. The three configurations now run side by side in `make signoff`. With these, the clean-clone CI run of commit 5c35ec7 took 44.8 minutes and 341 CPU-minutes, still over the 30 minutes aimed at. Tried and dropped: Gear integration in place of trtol = 1 in bench vddh_dip, stopped unfinished after 6 minutes beside other runs, where the trapezoidal run had taken 4 minutes alone.
