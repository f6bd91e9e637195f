Detector
========

The detector runs on VDDH from its own bias, a weak-inversion PTAT pair (M1, M2, eight
units) over 1.76 Mohm of res_high_po, with a PMOS mirror of about 50 nA a unit at tt.
A replica of the level shifter's pull-down (thick cascode over a thin device, both gated
from VDD) sinks a mirrored load on SENSE, so SENSE rises when VDD can no longer carry
the load. Two replicas share SENSE: a slow one with one unit of load, always on, and a
fast one with eight units of a second mirror (M14) that runs only while PD is low.
GOOD and BAD follow SENSE through two inverters whose returning edges are starved by the
bias, so BAD is high whenever the bias is absent. BAD switches the hysteresis legs, feeds
RAIL_OK through a thick inverter on VDD, and enters the 5 V OR with the PD latch.

The gm/ID sweep tables were not yet available. The values below were read from an
operating point of the block at tt, awake, with VDD at 1.8 V. The replica devices sit in
triode at full VDD, so their gm/ID there says little. Their lengths were set from the
trips found in slow VDD ramps at tt.

M11 and M14 sit at gm/ID 4.0 and 3.5, below the range of 5 to 10 wanted for mirrors.
They must be widened together, and the fast replica retuned, in the next pass.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L / nf (um)
     - gm/ID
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
     - eight units of M1, sets the PTAT drop across R1 to R10
   * - R1 to R10
     - res_high_po
     - 0.35 / 177 each
     - n/a
     - 
     - 1.76 Mohm for about 50 nA a unit at tt
   * - M3, M4, M6, M7, M40
     - pfet_g5v0d10v5
     - 0.42 / 8 / 1
     - 7.4 to 7.8
     - operating point, tt
     - mirror unit, 16 times minimum length
   * - M14
     - pfet_g5v0d10v5
     - 0.42 / 8 / 1
     - 3.5
     - operating point, tt
     - fast load diode, carries four units from M17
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
   * - M8a to M8d
     - pfet_g5v0d10v5
     - 0.42 / 20 / 1 each
     - not read
     - 
     - slow hysteresis leg, about a tenth of a unit
   * - M11
     - pfet_g5v0d10v5
     - 3.4 / 8 / 1
     - 4.0
     - operating point, tt
     - fast load, eight units of M14
   * - M12
     - pfet_g5v0d10v5
     - 0.42 / 13 / 1
     - not read
     - 
     - fast hysteresis leg, about 8% of M11
   * - M17
     - nfet_g5v0d10v5
     - 16 / 2 / 4
     - 18
     - operating point, tt
     - four units of M1 into the fast load diode
   * - M20 to M25
     - nfet_g5v0d10v5
     - 0.42 / 20 / 1 each
     - 1.0 to 1.3
     - operating point, tt
     - slow replica cascode, 120 um in all, sets the falling trip with one unit
   * - M30, M32
     - nfet_01v8
     - 0.42 / 0.15 / 1
     - triode
     - 
     - replica thin device, gate on VDD as in the level shifter
   * - M31
     - nfet_g5v0d10v5
     - 0.42 / 5 / 1
     - 1.1
     - operating point, tt
     - fast replica cascode, trip matched to the slow replica at tt
   * - M33, M16
     - nfet_g5v0d10v5
     - 1 / 0.5 / 1
     - switch
     - 
     - fast path enables, both on PDHB so load and replica switch together
   * - M42
     - nfet_g5v0d10v5
     - 0.42 / 0.5 / 1
     - high
     - 
     - unstarved input of the first inverter, fast toward a bad rail
   * - M45
     - nfet_g5v0d10v5
     - 4 / 2 / 1
     - not read
     - 
     - starved pull-down of BAD, so BAD stays high with no bias
   * - M52, M53
     - pfet_g5v0d10v5
     - 0.42 / 1 / 1
     - switch
     - 
     - unstarved PD latch pull-ups
   * - M54 to M57
     - nfet_g5v0d10v5, nfet_01v8
     - 2 / 0.5, 2 / 0.15
     - switch
     - 
     - PD latch pull-downs behind VDD-gated cascodes, 3:1 target at ss, -40 C, 1.62 V, 5.5 V
   * - M64, M65
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 2 / 0.5, 1 / 0.5
     - switch
     - 
     - CLAMP driver into the level shifter's clamp gate
