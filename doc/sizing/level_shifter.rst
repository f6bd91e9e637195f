level_shifter
=============

The latch's pull-up current is set by the 12:1 mirror of IBN (42 uA at tt in bench ratio), so every switching device below is read at that current, the point where the latch flips. The gating gates are read at mid-swing (VGS = VDD/2), where they switch. Values come from the tt, 27 C sweep tables (``make gmid``) with ``bench/gmid/lookup.py``.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L / nf (um)
     - gm/ID (1/V)
     - Read from
     - Reason
   * - MREF
     - pfet_g5v0d10v5
     - 2 / 1 / 1
     - 6.7
     - pfet_g5v0d10v5 L=1 at 2 uA/um
     - mirror reference, low in gm/ID and twice minimum length for matching with MLIM
   * - MLIM, MLIMB
     - pfet_g5v0d10v5
     - 24 / 1 / 4
     - 6.7
     - pfet_g5v0d10v5 L=1 at 2 uA/um
     - current limit, 12 times MREF (42 uA at tt with OUTB at VDDH/2) so that OUT rises in about 0.8 ns into the driver's first stage
   * - MLAT, MLATB
     - pfet_g5v0d10v5
     - 4 / 0.5 / 1
     - 4.1
     - pfet_g5v0d10v5 L=0.5 at 10.5 uA/um
     - latch pair, small so that the pull-downs see little gate load, strong enough to pass the limit with a small drop
   * - MCAS, MCASB
     - nfet_g5v0d10v5
     - 12 / 0.5 / 2
     - 12.9
     - nfet_g5v0d10v5 L=0.5, VSB 0.5 V, at 3.5 uA/um
     - cascode gated from VDD; width sets the pull-down ratio (13 at ss_hot, 20 at tt from bench ratio) and the control-loss VDD (0.92 V at tt, 0.87 to 0.99 V over the corners)
   * - MIN, MINB
     - nfet_01v8
     - 4 / 0.15 / 1
     - 14.1
     - nfet_01v8 L=0.15 at 10.5 uA/um
     - thin input switch, high gm/ID at the flip point; its drain stays below VDD behind the cascode
   * - MCLAMP
     - nfet_g5v0d10v5
     - 4 / 0.5 / 1
     - 7.5
     - nfet_g5v0d10v5 L=0.5 at 10.5 uA/um
     - clamp on OUT, driven to VDDH by CLAMP, overpowers the limit by more than 20 times
   * - MINVP, MINVN
     - pfet_01v8, nfet_01v8
     - 1, 0.5 / 0.15 / 1
     - 8.2, 7.7
     - L=0.15 at VGS = 0.9 V
     - input inverter, light load on IN
   * - MNORP1, MNORP2, MNORN1, MNORN2
     - pfet_01v8, nfet_01v8
     - 4, 4, 1, 1 / 0.15 / 1
     - 8.2, 7.7
     - L=0.15 at VGS = 0.9 V
     - NOR2 gating, series PMOS four times the NMOS for equal edges into MINB
   * - MINNP, MINNN
     - pfet_01v8, nfet_01v8
     - 4, 2 / 0.15 / 1
     - 8.2, 7.7
     - L=0.15 at VGS = 0.9 V
     - INN inverter, drives MIN
