Corner crossings
================

The four signed-off corners move the passives with the process and put the low
supplies beside the slow process and the high ones beside the fast process. The
specification's ranges allow every other combination as well, so each block's
shortest bench was also run once, outside CI, at the crossings below. The slow
process meets the high supplies and low-resistance, low-capacitance passives, and
the fast process meets the low supplies and high passives, both hot and cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - VDDH (V)
     - Temperature (C)
     - Passives
   * - ss_cold_high_supply
     - ss
     - 1.98
     - 5.5
     - -40
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 4.5
     - 85
     - low
   * - ss_hot_low_passives
     - ss
     - 1.62
     - 4.5
     - 85
     - low
   * - ss_cold_low_passives
     - ss
     - 1.62
     - 4.5
     - -40
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98
     - 5.5
     - 85
     - high
   * - ff_cold_high_passives
     - ff
     - 1.98
     - 5.5
     - -40
     - high
   * - ff_cold_high_passives_low_supply
     - ff
     - 1.62
     - 4.5
     - -40
     - high
   * - ss_hot_low_passives_high_supply
     - ss
     - 1.98
     - 5.5
     - 85
     - low
   * - ss_hot_low_passives_high_vddh
     - ss
     - 1.62
     - 5.5
     - 85
     - low

The last three were added once the first six showed how the detector's trips
move. They sit at the ends of both trips, and the last one puts the highest
rising trip against the lowest VDD.

How it is run
-------------

``make crossings`` runs ``bench/crossings.py``. The script writes
``build/crossings/crossings.toml`` from the project's configuration and its
locked limits, with the crossings in place of the corners, and checks it with
``signoff validate``. The file keeps the project's cells, layout key, SPICE
options and benches, and every row that holds at every corner. The
pulse-width row loses its mismatch samples, so each crossing is one nominal run
(``--samples 0`` would drop that row instead). It lies outside ``signoff/``, so
CI never runs it and it gates nothing.

Each bench and crossing is one run of::

   signoff sim build/crossings/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/runs/BENCH/CROSSING

with at most two runs at once and never two of one bench. signoff judges every
row. The script collects each printed figure, the row's verdict and the
command into ``build/crossings/results.csv``. It exits non-zero when a run
fails, a row has no figure or a row is missed, so it fails today. The whole set
takes 34 minutes, most of it in bench detector_trip.

Three rows belong to the crossings alone:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - control_loss
     - ratio.loss_vdd_v
     - at most 1.10 V
     - the level shifter must keep control down to the detector's lowest allowed falling trip
   * - delay_rising
     - pwd.tplh_ns
     - at most 5.0 ns
     - propagation delay of the rising edge at the far row node
   * - delay_falling
     - pwd.tphl_ns
     - at most 5.0 ns
     - propagation delay of the falling edge at the far row node

The bias, level shifter and driver rows below come from the first run, with the
level shifter simulated from its extracted layout (capacitance only) and the
bias, detector and driver from their schematics. The detector's rows come from
a second run of its two benches once the detector was drawn and extracted
(``python3 bench/crossings.py --bench detector_trip --bench detector_startup``
on commit cb384e9, whose working tree differed only in benches top and top_long
and in documents), with Gear integration in detector_trip.

Results
-------

Misses are in bold. A dash marks a figure that the run could not measure.

**Bias** (benches startup and bias_loop). The settling time is the worse of the
PD release and the 100 us core ramp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settling (ns), at most 500
     - IBN (uA)
     - Loop gain peak, at most 0.8
   * - ss_cold_high_supply
     - 45.8
     - 2.92
     - 0.571
   * - ff_hot_low_supply
     - 46.5
     - 5.23
     - 0.574
   * - ss_hot_low_passives
     - 51.2
     - 5.49
     - 0.573
   * - ss_cold_low_passives
     - 63.7
     - 4.15
     - 0.594
   * - ff_hot_high_passives
     - 41.2
     - 3.71
     - 0.549
   * - ff_cold_high_passives
     - 40.1
     - 2.75
     - 0.565
   * - ff_cold_high_passives_low_supply
     - 57.7
     - 2.54
     - 0.567
   * - ss_hot_low_passives_high_supply
     - 42.2
     - 5.93
     - 0.586
   * - ss_hot_low_passives_high_vddh
     - 53.2
     - 5.52
     - 0.573

**Level shifter** (bench ratio).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pull-down ratio, at least 3
     - Control-loss VDD (V), at most 1.10
     - Current limit (uA)
   * - ss_cold_high_supply
     - 39.8
     - 0.990
     - 29.2
   * - ff_hot_low_supply
     - 12.6
     - 0.866
     - 56.9
   * - ss_hot_low_passives
     - 8.77
     - 0.984
     - 61.7
   * - ss_cold_low_passives
     - 15.1
     - 1.029
     - 42.7
   * - ff_hot_high_passives
     - 29.0
     - 0.816
     - 39.8
   * - ff_cold_high_passives
     - 56.2
     - 0.872
     - 26.1
   * - ff_cold_high_passives_low_supply
     - 38.7
     - 0.872
     - 23.2
   * - ss_hot_low_passives_high_supply
     - 13.5
     - 0.990
     - 68.7
   * - ss_hot_low_passives_high_vddh
     - 8.75
     - 0.979
     - 63.6

**Driver** (bench pwd, reference, level shifter, driver and row, no mismatch).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pulse-width distortion (ns), at most 1.5
     - Rising delay (ns), at most 5.0
     - Falling delay (ns), at most 5.0
   * - ss_cold_high_supply
     - 0.283
     - 1.85
     - 1.57
   * - ff_hot_low_supply
     - 0.220
     - 2.04
     - 1.82
   * - ss_hot_low_passives
     - 0.135
     - 2.21
     - 2.07
   * - ss_cold_low_passives
     - 0.201
     - 2.05
     - 1.85
   * - ff_hot_high_passives
     - 0.343
     - 1.96
     - 1.61
   * - ff_cold_high_passives
     - 0.368
     - 1.81
     - 1.44
   * - ff_cold_high_passives_low_supply
     - 0.348
     - 1.96
     - 1.61
   * - ss_hot_low_passives_high_supply
     - 0.156
     - 1.95
     - 1.79
   * - ss_hot_low_passives_high_vddh
     - 0.011
     - 2.04
     - 2.03

**Detector trips** (bench detector_trip), drawn detector.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Falling trip (V), at least 1.10
     - Rising trip (V), at most 1.55
     - Hysteresis (mV), at least 30
     - VDD less falling trip (mV), at least 50
   * - ss_cold_high_supply
     - 1.212
     - 1.269
     - 56.4
     - 767
   * - ff_hot_low_supply
     - 1.199
     - 1.274
     - 75.7
     - 421
   * - ss_hot_low_passives
     - 1.333
     - 1.409
     - 76.6
     - 287
   * - ss_cold_low_passives
     - 1.228
     - 1.290
     - 62.6
     - 392
   * - ff_hot_high_passives
     - 1.234
     - 1.327
     - 92.3
     - 746
   * - ff_cold_high_passives
     - 1.120
     - 1.187
     - 66.9
     - 860
   * - ff_cold_high_passives_low_supply
     - **1.069, missed**
     - 1.137
     - 68.7
     - 551
   * - ss_hot_low_passives_high_supply
     - 1.426
     - 1.499
     - 73.0
     - 554
   * - ss_hot_low_passives_high_vddh
     - 1.426
     - 1.499
     - 73.0
     - 194

**Detector timing and start-up** (benches detector_trip and detector_startup), drawn detector.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PD to CLAMP, rise / fall (ns), at most 20
     - Rail loss to CLAMP (ns), at most 100
     - Bias settling (us), at most 20
     - Lowest CLAMP over VDDH, at least 0.5
   * - ss_cold_high_supply
     - 4.68 / 1.70
     - 59.0
     - 6.28
     - 0.849
   * - ff_hot_low_supply
     - 6.06 / 1.94
     - 55.9
     - 4.07
     - 1.000
   * - ss_hot_low_passives
     - 7.80 / 2.46
     - 56.9
     - 3.49
     - 0.826
   * - ss_cold_low_passives
     - 5.64 / 2.10
     - 60.7
     - 4.11
     - 0.816
   * - ff_hot_high_passives
     - 5.14 / 1.72
     - 55.0
     - 5.13
     - 1.000
   * - ff_cold_high_passives
     - 3.76 / 1.42
     - 64.0
     - 8.99
     - 0.847
   * - ff_cold_high_passives_low_supply
     - 4.51 / 1.74
     - 72.7
     - 8.08
     - 0.847
   * - ss_hot_low_passives_high_supply
     - 6.37 / 1.94
     - 55.0
     - 3.91
     - 0.824
   * - ss_hot_low_passives_high_vddh
     - 6.62 / 2.55
     - 53.8
     - 3.91
     - 0.824

What moved
----------

- The reference current runs from 2.54 uA (ff, -40 C, high passives, low
  supplies) to 5.93 uA (ss, 85 C, low passives, high supplies), a factor of 2.3,
  because the beta multiplier's current goes as 1/(mu R^2). Its settling (40 to
  64 ns) and loop gain (0.55 to 0.59) barely move.
- The level shifter's current limit follows the reference (23 to 69 uA), while
  the cascoded pull-down moves the other way. The ratio is lowest at ss, 85 C
  with low passives (8.75 at 1.62 V), which is the case that the design review
  named, and still well above 3. The control-loss VDD stays between 0.82 and
  1.03 V. Its highest value (ss, -40 C, low passives) is 71 mV under the 1.10 V
  floor and 231 mV under that crossing's own falling trip.
- The driver's delays stay between 1.44 and 2.21 ns and the nominal pulse-width
  distortion below 0.37 ns.
- The drawn detector's trips move far less than those of the schematic first
  run here. Besides its wiring, it has since gained a fast replica cascode (M31)
  and a mirror (M11) twice as wide, and the VDDH comparator. Low-resistance
  passives still raise both trips (the falling trip goes from 1.236 V at ss_hot
  to 1.333 V with low passives), and cold fast devices with high passives lower
  them. Over all crossings the falling trip spans 1.069 to 1.426 V and the
  rising trip 1.138 to 1.499 V.

Misses
------

- **Falling trip below 1.10 V** at ff, -40 C, high passives, VDD 1.62 V and
  VDDH 4.5 V: 1.069 V (the schematic detector gave 1.059 V there, and 1.098 V at
  1.98 V and 5.5 V, which the drawn one now meets at 1.120 V). The level
  shifter's control-loss VDD at that crossing is 0.872 V, so the clamp still
  comes 0.2 V before control is lost, but the row is missed.

The schematic detector also missed the rising trip (1.646 V at ss, 85 C, low
passives, 1.98 V and 5.5 V) and never called the rail good at ss, 85 C, low
passives, VDD 1.62 V and VDDH 5.5 V. The drawn detector's rising trip is at most
1.499 V at both, below the lowest VDD.
With the drawn detector the whole circuit wakes at the second of these
(``signoff sim build/crossings/crossings.toml top --corner
ss_hot_low_passives_high_vddh -j 1``): no wrong row level, a wake of 732 ns and
2.11 ns of delay, with RAIL_OK 33 ns after PD.

Not run
-------

Only the six benches above were run at the crossings, except for runs of top
and detector_powerup at ss_hot_low_passives_high_vddh with the schematic
detector, and of top there with the drawn one. No crossing
had mismatch samples, and the detector's mismatch spreads its trips further.
The other benches (railloss, ramp, sag, brownout, powerdown and the rest) were
not run at any crossing.
