Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They computed cases R1 to R11 from the plan and from the kit's model and Liberty files, with no simulation, and reported only faults they could show. A second reading of the plan added two cases (S1, S2). After the first cut had been simulated with VDDH absent and then ramped in, one reviewer read the requirements and the changed plan, with no simulation, and added R12 to R15. When the replica comparators' trips were found to spread too far over mismatch (R16), the architecture moved to a PNP bandgap reference, and one reviewer read the changed plan, with no simulation, and added R17 to R19. The table keeps each case and its fix, and the last column says how the project covers it now: simulated, and in which bench, or read from a netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The pull-down margin was set only at ss_cold. The beta-multiplier current rises 1.4 to 1.9 times from -40 C to 85 C while the cascoded pull-down barely moves, so a ratio of 3 at ss_cold falls to 0.6 to 1.9 at ss_hot and the latch flips late or never.
     - serious
     - Ratio of at least 3 at every corner, reference on res_high_po, latch delay budgeted at the lowest ratio.
     - Simulated in bench ratio at every corner (row pulldown_ratio). The crossing ss, 85 C, 1.62 V with low-resistance passives was simulated once outside CI with bench ratio's deck and the low passives: ratio 8.4, limit 62 uA, control lost at 0.99 V.
   * - R2
     - The detector's falling trip could sit below the VDD where the level shifter loses control, so a sagging rail at ss_hot leaves the row high with CLAMP low.
     - serious
     - Falling trip above the control-loss VDD at every corner, rising trip 1.55 V or less. The first design compared VDD with a replica of the pull-down path; since R16 the trips are set by a PNP bandgap reference.
     - Simulated at every corner in bench sag (rows sag_slow, sag_fast and sag_fast_clamp), in bench detector_trip (the detector's trips) and in bench ratio (the control-loss VDD, loss_vdd_v).
   * - R3
     - With VDD absent the hold rested on a self-biased nA source with a stable zero state, so during a VDDH ramp OUT could settle near 2.2 V and lift the row.
     - serious
     - Detector bias with its own start-up, CLAMP high at zero bias, rail-loss benches from both rails at zero.
     - Simulated at every corner in bench railloss (rows hold_core_absent and hold_core_absent_slow_vddh, 10 us and 1 ms VDDH ramps) and in bench detector_startup (row detector_startup).
   * - R4
     - The power-down budget gave the detector less than its own current and the logic too little, which summed to 1.23 uA.
     - serious
     - Detector 0.40 uA and logic 0.20 uA at ff_hot.
     - Simulated in bench powerdown at ff_hot with IN and CLK low, as a transient, which prints each rail's current and the detector's share.
   * - R5
     - With no power-on reset, a brown-out with PD low leaves the flops unknown, so the row comes back at a random moment.
     - moderate
     - RAIL_OK resets the sequencer together with PD.
     - Read from the netlists: the sequencer's reset is PD or not RAIL_OK in its RTL and gate netlist, and the top level takes RAIL_OK from the detector. Simulated in the Icarus bench's brown-out case with unknown flops (row logic_bench), and in bench brownout at every corner (rows brownout_hold and brownout_wake, whole circuit, both rails up from 0 and a 1 us loss of VDD with PD low, the row held until RAIL_OK and up N + 2 periods after it). Bench detector_powerup (rows detector_powerup and detector_powerup_rail_ok) simulates the detector's own start-up with the core rail present.
   * - R6
     - Releasing CLAMP through the detector's nA branch took about 0.8 us at ss_cold, so the clamp still fought OUT when HOLD dropped.
     - moderate
     - PD reaches CLAMP through a small unstarved latch and a 5 V OR, 20 ns or less on both edges.
     - Simulated in bench top at every corner (rows pd_clamp_release and pd_clamp_assert).
   * - R7
     - WAKE_COUNT below about 23 drops HOLD before the reference has settled, and 47 and above (or 0 read as 64) exceed 1 us.
     - moderate
     - 0 selects 32, 1 to 25 are read as 26.
     - Simulated in the Icarus bench at 0, 1, 25, 26, 32, 63 and more, and in bench top at ss_cold with WAKE_COUNT = 1, read as 26 (row wake_count_1).
   * - R8
     - HOLD dropped N + 2 to N + 3 cycles after PD, and a windowed check would pass an off-by-one.
     - moderate
     - HOLD drops exactly N + 2 rising edges after the first edge that samples the released reset.
     - Simulated in the Icarus bench, which checks the exact edge from seven PD phases; the planted fault sequencer_off_by_one must fail it. Bench top also holds the row's first edge to the expected CLK edge, within less than one period, for PD released 10 ns before and 1 ns after a rising CLK edge, at every corner.
   * - R9
     - A driver sized for 350 ohm small-signal is about 470 ohm over the edge, which makes the fall 5.1 ns at ss_hot.
     - moderate
     - Driver budget as effective resistance over the edge, 300 ohm or less at ss_hot; the row is a fixed 500 ohm and 2 pF.
     - Simulated in bench top at every corner (rows rise and fall).
   * - R10
     - The energy split left out static and clock power, so the figure depended on the bench's period.
     - moderate
     - Energy at a 100 ns row period with CLK running and all charge counted.
     - Simulated in bench energy at tt, which prints static and dynamic parts.
   * - R11
     - A 100 us ramp with CLK running is about 250 CPU-minutes a corner.
     - moderate
     - CLK stopped in the 100 us ramp, railloss and powerdown benches.
     - Timed: bench ramp stops the clock in the long ramp and takes about a minute a corner, and CI's wall time is in the README.
   * - S1
     - The nA-biased detector is too slow to clamp the row when VDD collapses in 1 us with IN high, and the sag row had no fall rate.
     - serious
     - A fast rail-loss path in the detector, biased with microamps only while PD is low.
     - Simulated at every corner in bench sag (rows sag_fast and sag_fast_clamp, VDD to 0 in 1 us with IN high, row down within 400 ns) and in bench detector_trip (row detector_rail_clamp, trip to CLAMP within 100 ns).
   * - S2
     - The unstarved PD latch is never checked at VDD 1.62 V with VDDH 5.5 V, where its PMOS is strongest, so PD may fail to release CLAMP at ss, -40 C.
     - moderate
     - PD latch sized for a 3:1 pull-down ratio at ss, -40 C, 1.62 V, 5.5 V.
     - Simulated at ss_cold with VDDH at 5.5 V in bench detector_trip (rows detector_pd_clamp_rise_5v5 and detector_pd_clamp_fall_5v5) and in bench top (rows wake_5v5 and pd_clamp_release_5v5). The ratio there is 3.46.
   * - R12
     - RAIL_OK reads high while VDDH is absent, so HOLD drops with the 5 V side dead and the row pulses to 1.39 V when VDDH comes in (ss, -40 C, 1 us ramp). Found by simulating the whole circuit.
     - serious
     - RAIL_OK defaults low on the core side and rises only on a positive "good" (GOODH) from the 5 V side.
     - Simulated: rows supply_order_hold, supply_order_count and supply_order_rail_ok (bench supply_order, whole circuit, VDD up, PD low, IN toggling, VDDH ramps of 1, 10 and 100 us, every corner).
   * - R13
     - A default-low RAIL_OK that senses only VDD still rises once VDDH can run the nA bias (about 2 V), and a VDDH sag that stays above 2 V forces no fresh count.
     - serious
     - A VDDH-good comparator in the detector (stack M81, M82 and reader M87, hysteresis leg M85, M86) with its rising trip below 4.5 V, gating GOODH. A second reader of HS on the core side (M97, M98, with its own hysteresis leg M101, M102) pulls RAIL_OK low through M99 as soon as VDDH collapses, without waiting for the nA bias, and C18 from VDDH to HS carries HS down with a fast fall while the bias sags.
     - Simulated: rows vddh_dip_hold, vddh_dip_count and vddh_dip_detect (bench vddh_dip, VDDH to 0 V and to 2.5 V while awake, every corner); rows vddh_trip_rise, vddh_trip_fall and vddh_hysteresis (bench detector_mismatch, 20 samples a corner).
   * - R14
     - A core-side default pull-down fights the 5 V side whenever both are up, also in power-down.
     - moderate
     - GOODH is the NOR of CLAMP and HSB, so it is low in power-down through the PD latch, RAIL_OK is low, and the pull-down carries no current. The VDDH stack is switched off by PDH. CLAMP keeps the raw decision.
     - Simulated: row detector_powerdown_current (bench detector_trip at ff_hot) and row powerdown_current (bench powerdown).
   * - R15
     - With VDD present and VDDH ramped in 1 us, RAIL_OK waits for the detector's bias, so a PD release soon after VDDH wakes late.
     - moderate
     - The datasheet gives the time that VDDH must be in range before PD is released.
     - Simulated: row detector_vddh_start (bench detector_vddh_start, VDDH ramps of 1 us and 1 ms with the core rail present, every corner).
   * - R16
     - The replica's trips follow the PTAT current over res_high_po and its mirrors' errors: in a clean-clone CI run the rising trip at ff_hot had a sigma of 60 mV over the 20 fixed-seed samples, with 2 of 20 samples above 1.55 V, and another draw of 100 samples gave a sigma of 85 mV with 7 samples above 1.62 V. Over the crossings the trips spanned 0.59 V against a 0.45 V window.
     - serious
     - VDD drives a comparator gate and is compared with a tap of a PNP delta-VBE reference (48 to 1 cells, every strip res_high_po of one size). The accurate and the fast comparator take the same two inputs, and the hysteresis moves the tap.
     - Simulated: rows detector_mismatch_fall, detector_mismatch_rise and the sigma and three-sigma rows of both trips (bench detector_mismatch, 20 samples a corner); rows detector_trip_fall, detector_trip_rise and detector_hysteresis (bench detector_trip, every corner); the crossings rerun outside CI (the corner crossing notes).
   * - R17
     - A falling trip near 1.30 V is crossed 343 ns into a 1 us collapse from 1.98 V at ff_hot, so with a trip-to-row path of 47 to 68 ns the row falls at about 390 ns, and past 400 ns for a sample three sigma low.
     - serious
     - The falling trip rises about 0.5 mV/K, so it is highest where the collapse is fastest. Sharing the accurate comparator's tap, 12 of 80 samples of the clean-clone CI run of commit adc003a clamped after 395 ns (408.7 ns at ff_hot), so the fast comparator now falls on its own tap RF, two strips over the accurate one's RL, while CLAMP is low, and rises on RH with it (the review's other way); one strip more under RL lifts every tap, and RH5 keeps RH three strips over RF for the hysteresis. The architecture's "same two inputs" now holds for the rising trip only.
     - Simulated: the 1 us collapse from the corner's VDD on 20 mismatch samples, detector with its next stage (bench detector_collapse), and row sag_fast_clamp (bench sag, whole circuit).
   * - R18
     - At nA currents the reference settles slowly, and a reference that settles from below reads a low VDD as good for several microseconds after the bias starts, with the falling trip in the level shifter's control-loss band.
     - serious
     - The reference settles from above: while the start-up kick lasts, M116 ties the tap to VDD and M128 holds GOOD low, and the kick leaves the core above its final current, so RAIL_OK rises only once the tap has come down below VDD. With VDD absent during the kick the tap rises from below, so the datasheet asks for PD to be held, or VDD applied first, while VDDH comes up.
     - Simulated: a 1 us collapse starting when RAIL_OK first rises after both rails come up and when it returns after a VDDH dip to 0 V and to 2.5 V, whole circuit (bench rail_ok_collapse, every corner); the reference's undershoot after the kick, VDD absent and present (bench reference_startup, every corner).
   * - R19
     - A PTAT resistor on res_high_po (TC1 +0.51e-3/K) beside an output resistor on res_xhigh_po (-1.47e-3/K) drift apart by 2e-3/K, about 7% of the trip over temperature, and ngspice drops res_xhigh_po's coefficient, so simulation would not show it.
     - moderate
     - Every strip of the reference is res_high_po of 0.35 by 200 um; the reference's current goes into the detector's power-down budget.
     - Simulated: the trips at -40 C and 85 C (bench detector_trip at every corner), row detector_powerdown_current at ff_hot, and a .noise run that shows the strips making noise (bench reference_noise).
