detector
========

The detector compares VDD, on a gate, with a tap of a PNP delta-VBE reference in the 5 V domain. Two comparators compare VDD with taps of one string: an accurate one that runs at all times on a few nA, and a fast one that carries about 1 uA only while PD is low and falls on a tap two strips higher. Either one calling the rail bad raises CLAMP. A VDDH comparator, the PD latch and RAIL_OK's default-low stage complete the block.

Reference
---------

- Q1 (one cell) and Q2_1 to Q2_48 (48 cells) carry equal currents, set by the PMOS mirror M110 (diode, PB) and M111. The NMOS pair M114 (diode, N1) and M115 holds the emitter of Q1 and the top of the strips RP1 to RP9 at one voltage, so the current is Ut ln 48 over 1.67 Mohm, about 58 nA at tt.
- M112 copies 1.4 times that current into the string RH, RH5, RH1 to RH4, RL, RL1 to RL43 and Q3, about 16 mV a strip at tt. RL sits at VBE of Q3 plus a resistor ratio times Ut ln 48, the fast comparator's tap RF two strips above it and RH three strips above RF. Every strip is res_high_po of 0.35 by 200 um, so the ratio holds over process and temperature, and ngspice keeps the strips' temperature coefficient.
- The falling trip rises about 0.5 mV/K, so it is highest at 85 C, where a 1 us collapse from 1.98 V is hardest to clamp in time.
- The mirror stacks are long (0.42 / 80 um) for a mirror error near 1% at 58 nA, which slows the loop to a time constant of several microseconds. The 48 to 1 ratio gives a 100 mV delta-VBE, so the pair's offset and the mirror errors weigh less in the tap.

Start-up
--------

- The cell has a zero-current state. While START is low, M5 kicks N1 and M108 kicks NB. M6 charges C3 from the core current, and STARTB (M106, M107) falls only once START is near VDDH, so C3 sets how long the kick lasts.
- While STARTB is high, M116 ties RH to VDD and M128 holds GOOD low, so CLAMP stays high and RAIL_OK low. When STARTB falls, the tap comes down from VDD towards its value, and the kick leaves the core above its final current, so the reference settles from above and never reads a low VDD as good. RAIL_OK rises once the tap is below VDD, about 3 us after VDDH enters its range.
- With VDD absent during the kick, the tap is tied to 0 V and rises from below afterwards. VDD cannot read good while it is absent, but a VDD that arrives within about 20 us of VDDH, with PD low, sees trips that are still low (the datasheet's power-up condition).

Comparators
-----------

- VSEL, the accurate comparator's tap, is RL while GOOD is high (M117) and RH otherwise (M118, driven by GOODB, a full-swing inverter of GOOD). VSF, the fast comparator's tap, is RF while CLAMP is low (M136) and RH while CLAMP is high (M137). Both rise on RH; on a falling VDD the fast path trips on RF, two strips before the accurate one, so that a 1 us collapse from 1.98 V is clamped within 400 ns at ff_hot (R17). CLAMP and CLAMPB are full-swing and complementary, so VSF never floats.
- The accurate comparator (tail M120 from PBF, with thirty-six more units from M125 while PD is low, inputs M121 on VDD and M122 on VSEL) and the fast one (tail M130, about 1 uA at tt, on only while PD is low through M15, inputs M131 and M132) have their load diodes on the VSEL side. Their tails then follow the tap, not VDD, and a collapsing VDD does not drag the high-impedance tap down through the input capacitance. SENSE and FAST are high while VDD is below the tap.
- GOOD follows SENSE through the starved inverter M40 to M42 (threshold lifted by M48), and FAST_GOOD follows FAST through M35 to M37, with sixteen more units from M138 through M139 while PD is low. BAD is their NAND, with its pull-down starved through M45 from NB, so BAD is high while the bias is absent; M135 latches it low once CLAMP has let go, so that BAD falls in one step however slowly its inputs rise. In power-down M15 is off and M34 holds FAST low.
- PBF is two NMOS units from NB (M70) into the short diodes M71 and M71b, so the fast tail's gate hangs neither on PB nor on its settling.

VDDH sense, RAIL_OK and PD
--------------------------

The VDDH comparator (M80 to M88, C18), its core-side reader (M97 to M103), GOODH (M90 to M95), the PD latch (M50 to M57) and the CLAMP OR (M60 to M65, C17) are unchanged from the replica design, with their loads on PBF (M88). RAIL_OK rises only through the follower M46 on GOODH. Its default pull-down M96 is held on by the keeper inverter M104, M105 only while RAIL_OK is low, so the follower never fights it and the stage draws no static current once RAIL_OK is high.

Sizing
------

The values were read from an operating point of the block at tt, awake, with VDD at 1.8 V (a run of the schematic outside CI). The reference's mirror stacks are longer than the project's sweep tables, so gm/ID comes from the model at the operating point.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L / nf (um)
     - gm/ID (1/V)
     - Reason
   * - M110a to M110d
     - pfet_g5v0d10v5
     - 0.42 / 20 each, in series
     - 4.6
     - mirror diode on PB, 58 nA; four segments make 0.42 / 80 for a mirror error near 1% at this current
   * - M111a to M111d
     - pfet_g5v0d10v5
     - 0.42 / 20 each, in series
     - 4.6
     - as M110, feeds the delta-VBE pair's diode
   * - M112a to M112d
     - pfet_g5v0d10v5
     - 0.63 / 20 each, in series
     - 4.7
     - output mirror, 1.4 units (81 nA) into the string
   * - M113a to M113h
     - pfet_g5v0d10v5
     - 0.42 / 20 each, in series
     - 6.6
     - half a unit (29 nA) into NB
   * - M114a, M114b
     - nfet_g5v0d10v5
     - 10 / 20 each
     - 19.7
     - delta-VBE pair diode, weak inversion; the area keeps its offset near 0.4 mV, which the string multiplies by about 7.6
   * - M115a, M115b
     - nfet_g5v0d10v5
     - 10 / 20 each
     - 19.6
     - delta-VBE pair, as M114, crossed with it
   * - RP1 to RP9
     - res_high_po
     - 0.35 / 200 each
     - n/a
     - 1.67 Mohm, sets the unit current from a 100 mV delta-VBE
   * - RH5, RH1 to RH4
     - res_high_po
     - 0.35 / 200 each
     - n/a
     - hysteresis: RH three strips over RF, the fast path's falling tap between RH2 and RH3, two strips over RL; three strips keep 30 mV of hysteresis at ss_cold with margin
   * - RL1 to RL43
     - res_high_po
     - 0.35 / 200 each
     - n/a
     - the PTAT part of the falling taps; the count sets the trips, and the 43rd strip lifts them so that the fast path clamps a collapse at ff_hot in time
   * - Q1, Q2_1 to Q2_48, Q3
     - pnp_05v5_W3p40L3p40
     - 3.4 x 3.4
     - n/a
     - 48 to 1 for a 100 mV delta-VBE; Q3 gives the tap's VBE
   * - M1
     - nfet_g5v0d10v5
     - 3.9 / 2
     - 18.0
     - NB diode at the unit density of the NB mirrors (M45, M70, M84, M85)
   * - M5
     - pfet_g5v0d10v5
     - 0.42 / 4
     - switch
     - start-up kick into N1 while START is low; 4 um keeps the overshoot small
   * - M6
     - pfet_g5v0d10v5
     - 0.42 / 20
     - off
     - charges START from the core current
   * - C3
     - cap_mim_m3_1
     - 4 x 4
     - n/a
     - holds START low while VDDH ramps; its size sets how long the kick lasts, long enough that the core ends above its final current and short enough for RAIL_OK in time
   * - M108
     - pfet_g5v0d10v5
     - 0.42 / 8
     - switch
     - start-up kick into NB
   * - M106, M107
     - pfet, nfet_g5v0d10v5
     - 0.42 / 1, 0.42 / 8
     - switch
     - STARTB; the weak NMOS lets STARTB fall only after the kick
   * - M116
     - nfet_g5v0d10v5
     - 0.42 / 1
     - switch
     - ties RH to VDD while STARTB is high, so the reference settles from VDD down
   * - M128
     - nfet_g5v0d10v5
     - 0.42 / 1
     - switch
     - holds GOOD low, and CLAMP high, while RH is tied to VDD
   * - M117, M118
     - nfet_g5v0d10v5
     - 0.42 / 1
     - switch
     - tap select, full-swing gates GOOD and GOODB
   * - M136, M137
     - nfet_g5v0d10v5
     - 0.42 / 1
     - switch
     - the fast comparator's tap select, full-swing gates CLAMPB and CLAMP
   * - M119, M127
     - pfet, nfet_g5v0d10v5
     - 0.42 / 1
     - switch
     - GOODB
   * - M120
     - pfet_g5v0d10v5
     - 0.42 / 2
     - 16.6
     - accurate comparator's tail, 13 nA from PBF, its only current in power-down
   * - M125
     - pfet_g5v0d10v5
     - 15.12 / 2
     - not read
     - thirty-six more PBF units into the tail while PD is low (from NW), so the drawn SENSE slews in time on a slow VDD ramp
   * - M121a, M121b, M122a, M122b
     - pfet_g5v0d10v5
     - 2.5 / 5 each
     - 22 to 27
     - accurate comparator's inputs (VDD, VSEL), weak inversion, two fingers each for a common centroid
   * - M123, M124
     - nfet_g5v0d10v5
     - 1 / 4
     - 17.8
     - load mirror, diode on the VSEL side so that the tail follows the tap and not VDD
   * - M130
     - pfet_g5v0d10v5
     - 201.6 / 2 / 24
     - 20.3
     - fast comparator's tail, 0.90 uA at tt while PD is low (M15). The narrow diode M71 conducts about six times more per square than these fingers at one gate voltage, so the mirror gives far less than its width ratio; 24 fingers keep the drawn FAST node within the 100 ns trip-to-CLAMP row
   * - M131a, M131b, M132a, M132b
     - pfet_g5v0d10v5
     - 5 / 2.5 each
     - 14 to 29
     - fast comparator's inputs (VDD, VSEL)
   * - M133, M134
     - nfet_g5v0d10v5
     - 4 / 2
     - not read
     - load mirror, diode on the VSEL side; 4 / 2 keeps its offset, which sets the falling trip, near 2 mV
   * - M70
     - nfet_g5v0d10v5
     - 3 / 2
     - 17.6 (at 1.5 / 2)
     - two PBF units from NB, twice the 12 nA read at tt with one, into two diodes; PBF drives about 550 um2 of mirror gates (M130 most of it), and with one unit the detector's current took 21.4 us to settle after power-up at ss_cold; with two, 15.7 us (bench detector_powerup), for 16.5 nA more in power-down at ff_hot (bench detector_trip, 371.2 to 387.7 nA)
   * - M71, M71b
     - pfet_g5v0d10v5
     - 0.42 / 2 each
     - not read
     - PBF's diodes, short so that PBF is light; two narrow ones rather than one wide, so that PBF's voltage, and every PBF mirror's current, stay those of one unit into one diode
   * - M40
     - pfet_g5v0d10v5
     - 33.6 / 2
     - not read
     - GOOD's pull-up, eighty PBF units. It conducts only while GOOD switches, so its size costs no static current, and a slow GOOD spread the rising trip over mismatch; without bias it is off, so GOOD needs the bias
   * - M35
     - pfet_g5v0d10v5
     - 1.68 / 2
     - 16.7
     - FAST_GOOD's pull-up, four PBF units, the only one in power-down
   * - M138, M139
     - pfet_g5v0d10v5
     - 6.72 / 2, 0.42 / 0.5
     - not read, switch
     - sixteen more PBF units on FAST_GOOD while PD is low (M139 off in power-down), so that the pull-up is five times M35's: with M35 alone FAST_GOOD took about 5 us to rise on a slow VDD ramp and lifted the rising trip (rising sigma 18.9 mV at tt, 12.5 mV with M138, bench detector_mismatch); fed from VDDH, not NW, which floats low in power-down and drew M35's current backwards through it
   * - M37
     - nfet_g5v0d10v5
     - 0.42 / 1
     - switch
     - FAST_GOOD's pull-down; at 2 / 0.5 it clamped a collapse 10 ns sooner but spread the rising trip over 15 mV at ss_cold
   * - M135
     - nfet_g5v0d10v5
     - 0.42 / 0.5
     - switch
     - BAD's latch, in parallel with M45 while CLAMPB is high; without it BAD sat mid-rail on a slow rise and CLAMP chattered with the drawn wiring
   * - M88
     - pfet_g5v0d10v5
     - 11.76 / 2
     - not read
     - HSB's pull-up, about the current of the first design's four bias units, which the VDDH comparator's hysteresis needs
   * - M96
     - nfet_01v8
     - 0.42 / 2
     - off
     - RAIL_OK's default pull-down, on only while RAIL_OK is low
   * - M104, M105
     - pfet, nfet_01v8
     - 0.42 / 0.15
     - switch
     - keeper inverter on RAIL_OK
   * - M50, M51
     - pfet, nfet_01v8
     - 0.84 / 0.5, 0.42 / 0.5
     - switch
     - PD inverter, 0.5 um to cut its leakage at ff_hot

The devices of the VDDH sense, GOODH, the PD latch and the CLAMP OR keep the sizes and reasons given in the schematic. Figures of the block at the corners are in the datasheet's results tables.
