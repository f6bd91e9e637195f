detector
========

The detector runs on VDDH from its own bias. A weak-inversion PTAT pair (M1, and M2
with eight units) over about 2.6 Mohm of res_high_po sets the unit current, about 31 nA at
tt, and a cascoded PMOS mirror (M3 with M10, M4 with M19) carries it. A start-up
injector (M5) pushes NB until C3 has been charged by one unit (M6).

Two comparators watch VDD through replicas of the level shifter's pull-down, a thick
nfet_g5v0d10v5 with its gate on VDD over a thin nfet_01v8 with its gate on VDD. Each
replica sinks a mirrored load, and its node rises when VDD can no longer carry the load.

- The slow comparator is always on. One unit of load (M7, M26) runs into SENSE over a
  replica of three 0.42 / 20 segments (M20 to M22) and M30. GOOD follows SENSE through
  an inverter whose pull-up is starved by one unit (M40) and whose threshold is lifted
  by the diode M48. A long leg (M8a, M8b) adds a fraction of a unit through M9 while the
  rail is bad.
- The fast comparator runs only while PD is low. M15 feeds its load (M11, with the short
  cascode M27) into FAST over a single 0.42 / 5 replica (M31, M32, enabled by M33).
  M11 and M12 mirror their own diode M71 (node PBF), which M70 feeds with one unit from
  NB, so that their gates hang neither on PB nor on its settling.
  FAST_GOOD follows FAST through an inverter with no threshold lift, so FAST only has to
  reach about one volt. M12 adds 30% of the load through M13 while the rail is bad. In
  power-down M15 and M33 are off and M34 holds FAST low, so the path draws nothing.

BAD is the NAND of GOOD and FAST_GOOD. Its pull-ups need no bias and its pull-down runs
through M45, which the bias starves, so BAD is high whenever the bias is absent. PD reaches
the 5 V side through an unstarved latch (M52, M53 over VDD-gated cascodes M54, M56 and thin
pull-downs M55, M57), and CLAMP is the OR of the latch output PDH and BAD.

VDDH is sensed by two thick diodes (M81, M82) from VDDH into HS, which a sink of three units
(M84) pulls down. HS rises once VDDH exceeds the stack's voltage, and the reader M87 pulls
HSB low when HS passes its threshold. While HSB is high a further two units (M85 through
M86) raise the rising trip. M80 opens the stack in power-down, so HS is low and the path
draws nothing.

RAIL_OK must read low whenever the 5 V side cannot say that all is well, also with VDDH
absent. GOODH, the NOR of CLAMP and HSB, is high only while PD is low, VDD is good and VDDH
is good. It drives the gate of the follower M46 from VDD into RAIL_OK. Four thin devices in
series (M96a to M96d), gated from VDD, pull RAIL_OK low by default, and M47 pulls it low
while VDDH is up and GOODH is low. In power-down RAIL_OK is low, so the default pull-down
carries no current.

The fast replica runs in moderate inversion, so the awake falling trip moves from 1.19 V
at tt to 1.30 V at ff_hot. The slow replica sits in weak inversion, and it alone sets
the trips with PD asserted. Which comparator sets each awake trip was read for the design
before M70 and M71 (the fast one, at every corner) and has not been read again.

Figures
-------

The figures come from benches detector_trip, detector_startup and detector_powerup in the
run ``signoff run signoff/adars.toml`` of ``make check``, on the schematic. Currents are the detector's own, through 0 V
sources in its supply leads, averaged in a transient after settling.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - falling trip (V)
     - 1.188
     - 1.199
     - 1.270
     - 1.304
   * - rising trip (V)
     - 1.275
     - 1.287
     - 1.400
     - 1.446
   * - hysteresis (mV)
     - 87
     - 88
     - 130
     - 143
   * - PD to CLAMP, rise / fall (ns)
     - 2.05 / 0.57
     - 2.16 / 0.68
     - 2.98 / 0.79
     - 1.91 / 0.50
   * - rail loss to CLAMP (ns)
     - 49.1
     - 60.1
     - 53.0
     - 39.0
   * - power-down, VDDH / VDD (nA)
     - 127 / 0.2
     - 94 / 0.002
     - 133 / 0.7
     - 242 / 37
   * - awake, VDDH (uA)
     - 0.80
     - 0.52
     - 0.84
     - 1.39
   * - bias settling, VDD absent (us)
     - 2.0
     - 2.0
     - 1.6
     - 1.4
   * - current settling, VDD present (us)
     - 3.5
     - 5.8
     - 5.2
     - 2.5
   * - RAIL_OK after power-up (us)
     - 3.4
     - 4.7
     - 5.1
     - 2.4

At ss_cold with VDDH at 5.5 V the PD latch switches in 1.90 ns (rise) and 0.73 ns
(fall). Its pull-down sinks 3.5 times what the pull-up sources at VDDH/2 there.

At ss_cold no thick device conducts below about 1.2 V of VDDH. C17 carries CLAMP up with
the ramp there, and CLAMP stays above 0.92 of VDDH from 1 V on at every corner (bench
detector_startup, one run a corner, outside CI).

The table above was made before the VDDH comparator and the new RAIL_OK stage were added,
and has not been rerun. The awake currents now include the VDDH stack and reader and
about 2 uA from VDD through M96a to M96d; the power-down figures change only by leakage.

Sizing
------

The values below were read from an operating point of the block at tt, awake, with VDD at
1.8 V. gm comes from the model and the current from 0 V sources in the branches, because
the thick PMOS under-reports its own drain current. The mirror units are longer than the
project's sweep tables (L up to 4 um), so those tables were not used here.

M71 is a 0.42 um diode and sits at a higher threshold than the wide fingers of M11 and M12.
M11 is 80 widths of M71 but carries about 16 times its current at tt and ss_cold and 19
times at the hot corners (runs of the detector alone, outside CI). The trips above include
that ratio.

M70, M71 and M11 were read from a separate operating point of the block at tt, at the end
of a 40 us power-up with VDD present (a run outside CI). M71 and M11 sit at gm/ID 14.6 and
18.8, higher than the project's rule for mirrors: at L = 8 um, M11 and M12 hung 350 um2 of
gate on the bias and knocked it down (Design failures, section Detector), and at L = 2 um
they need width for their current. The fixed-seed mismatch run (bench detector_mismatch, 20
samples a corner) shows that this mirror is not what spreads the trips: a four times larger
M71 left the spread unchanged, while a four times wider M31 cut it from 73 to 21 mV at tt.
M31 runs in triode with its gate on VDD, so FAST moves slowly with VDD near the trip and
small errors in the fast path become large errors in VDD. The trip rows under mismatch are
still open (Design failures, section Detector).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L / nf (um)
     - gm/ID (1/V)
     - Read from
     - Reason
   * - M1
     - nfet_g5v0d10v5
     - 4 / 2 / 1
     - 18
     - operating point, tt
     - PTAT pair unit, weak inversion by design
   * - M2
     - nfet_g5v0d10v5
     - 32 / 2 / 8
     - 18
     - operating point, tt
     - eight units of M1, sets the PTAT drop across R1 to R15
   * - R1 to R15
     - res_high_po
     - 0.35 / 177 each
     - n/a
     -
     - about 2.6 Mohm for about 31 nA a unit at tt
   * - M3, M4, M6, M7, M35, M40
     - pfet_g5v0d10v5
     - 0.42 / 8 / 1
     - 9.5
     - operating point, tt
     - mirror unit, 16 times minimum length
   * - M10, M19, M26
     - pfet_g5v0d10v5
     - 0.42 / 8 / 1
     - 9.5
     - operating point, tt
     - cascodes, hold the mirror outputs at the VDS of M3
   * - M5
     - pfet_g5v0d10v5
     - 0.42 / 1 / 1
     - switch
     -
     - start-up injector into NB, off once C3 is charged
   * - C3
     - cap_mim_m3_1
     - 5 / 5
     - n/a
     -
     - keeps START low against the gate coupling of M5 while VDDH ramps
   * - M8a, M8b
     - pfet_g5v0d10v5
     - 0.42 / 20 / 1 each
     - not read
     -
     - slow hysteresis leg, a fraction of a unit
   * - M20 to M22
     - nfet_g5v0d10v5
     - 0.42 / 20 / 1 each
     - 1.0
     - operating point, tt
     - slow replica, in triode at full VDD. Three segments put its trip near 1.15 V
   * - M30, M32
     - nfet_01v8
     - 0.42 / 0.15 / 1
     - triode
     -
     - replica thin device, gate on VDD as in the level shifter
   * - M70
     - nfet_g5v0d10v5
     - 4 / 2 / 1
     - 17.9
     - operating point, tt, powered up
     - a copy of M1, one unit (33 nA at tt) into the fast path's diode
   * - M71
     - pfet_g5v0d10v5
     - 0.42 / 2 / 1
     - 14.6
     - operating point, tt, powered up
     - fast path diode, short so that PBF carries little gate and settles in microseconds
   * - M11
     - pfet_g5v0d10v5
     - 33.6 / 2 / 4
     - 18.8
     - operating point, tt, powered up
     - fast load, 0.50 uA at tt
   * - M27
     - pfet_g5v0d10v5
     - 2.1 / 0.5 / 1
     - 11.6
     - operating point, tt
     - cascode at the W/L of M10 scaled by 80, short so that FAST stays light
   * - M12
     - pfet_g5v0d10v5
     - 10.08 / 2 / 3
     - off
     -
     - fast hysteresis leg, 30% of M11
   * - M31
     - nfet_g5v0d10v5
     - 0.42 / 5 / 1
     - 1.1
     - operating point, tt
     - fast replica, in triode at full VDD. Its length sets the fast trip
   * - M15, M33
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 2 / 0.5, 1 / 0.5
     - switch
     -
     - fast path enables, on PDH and PDHB
   * - M34
     - nfet_g5v0d10v5
     - 0.42 / 0.5 / 1
     - switch
     -
     - holds FAST low in power-down, so FAST_GOOD reads good
   * - M37, M42
     - nfet_g5v0d10v5
     - 0.42 / 1 / 1
     - high
     -
     - comparator inputs, unstarved toward a bad rail
   * - M48
     - nfet_g5v0d10v5
     - 0.42 / 1 / 1
     - high
     -
     - lifts the SENSE threshold above the VDS at which the slow replica saturates
   * - M45
     - nfet_g5v0d10v5
     - 4 / 2 / 1
     - not read
     -
     - starved pull-down of BAD, so BAD stays high with no bias
   * - M52, M53
     - pfet_g5v0d10v5
     - 0.42 / 2.5 / 1
     - switch
     -
     - unstarved latch pull-ups, long for the 3:1 ratio
   * - M54 to M57
     - nfet_g5v0d10v5, nfet_01v8
     - 2 / 0.5, 2 / 0.15
     - switch
     -
     - latch pull-downs behind VDD-gated cascodes
   * - M64, M65
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 2 / 0.5, 1 / 0.5
     - switch
     -
     - CLAMP driver into the level shifter's clamp gate
   * - C17
     - cap_mim_m3_1
     - 7 / 7
     - n/a
     -
     - carries CLAMP up with VDDH before any thick device conducts (about 100 fF against about 10 fF on CLAMP)
   * - M80
     - pfet_g5v0d10v5
     - 0.42 / 0.5 / 1
     - switch
     -
     - VDDH stack supply, off in power-down through PDH
   * - M81, M82
     - nfet_g5v0d10v5
     - 0.42 / 2 / 1
     - not read
     -
     - VDDH stack diodes; with the reader they set the VDDH trip near 3.3 V at tt
   * - M84, M85
     - nfet_g5v0d10v5
     - 12 / 2 / 3, 8 / 2 / 2
     - as M1
     -
     - stack sink, three units, and hysteresis leg, two units, mirrored from NB
   * - M87, M88
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.42 / 1, 6.72 / 8
     - not read
     -
     - reader of HS and its load of sixteen units, large so that HSB rises within a microsecond of a VDDH dip
   * - M90 to M95
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 0.84 / 0.5, 0.42 / 0.5
     - switch
     -
     - NOR of CLAMP and HSB into GOODH, and its inverter GOODHB
   * - M46, M47
     - nfet_g5v0d10v5
     - 1 / 0.5, 0.42 / 0.5
     - switch
     -
     - RAIL_OK follower on GOODH, and active pull-down on GOODHB
   * - M96a to M96d
     - nfet_01v8
     - 0.42 / 8 / 1 each
     - not read
     -
     - default pull-down of RAIL_OK from a thin threshold, about 2 uA while RAIL_OK is high
