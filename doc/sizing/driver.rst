driver
======

The driver is a chain of thick inverters that taper by about 3.3 a stage (3.0, 3.8 and 3.2 in total gate width) into the final pair. Its devices switch with the full 5 V on their gates, so they work deep in strong inversion, where gm/ID is lowest and the current per width highest. Each is read at the current it carries at the middle of its own edge, from the tt, 27 C sweep tables.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L / nf (um)
     - gm/ID (1/V)
     - Read from
     - Reason
   * - MP4
     - pfet_g5v0d10v5
     - 72 / 0.5 / 8
     - 0.9
     - pfet_g5v0d10v5 L=0.5 at VGS = 2.5 V
     - output PMOS, about 100 ohm over the edge at ss_hot (2.65 ns rise into the row) against the 300 ohm budget; cut from 100 um to bring the energy per cycle under 70 pJ
   * - MN4
     - nfet_g5v0d10v5
     - 36 / 0.5 / 6
     - 0.7
     - nfet_g5v0d10v5 L=0.5 at VGS = 2.5 V
     - output NMOS, matched to MP4's pull-up
   * - MP3P, MN3P
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 18, 4 / 0.5 / 3, 1
     - 0.9, 0.7
     - L=0.5 at VGS = 2.5 V
     - PMOS predrive, fast rise and slow fall, so MP4 turns off before MN4 turns on
   * - MP3N, MN3N
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 4, 8 / 0.5 / 1, 2
     - 0.9, 0.7
     - L=0.5 at VGS = 2.5 V
     - NMOS predrive, fast fall and slow rise, so MN4 turns off before MP4 turns on
   * - MP2, MN2
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 6, 3 / 0.5 / 1, 1
     - 0.9, 0.7
     - L=0.5 at VGS = 2.5 V
     - second stage, about a quarter of the predrive load
   * - MP1, MN1
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 1, 2 / 0.5 / 1
     - 0.9, 0.7
     - L=0.5 at VGS = 2.5 V
     - first stage, the only load on the latch; strong NMOS so that it answers early to OUT's current-limited rise
