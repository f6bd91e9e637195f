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
a third run of its two benches with the bandgap detector drawn and extracted
(``python3 bench/crossings.py --bench detector_trip --bench detector_startup``
on a clean clone of commit c1b754d), with Gear integration in detector_trip.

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

**Detector trips** (bench detector_trip), drawn detector with the bandgap reference, commit c1b754d.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Falling trip (V), at least 1.10
     - Rising trip (V), at most 1.55
     - Hysteresis (mV), at least 30
     - VDD less falling trip (mV), at least 50
   * - ss_cold_high_supply
     - 1.296
     - 1.365
     - 69.3
     - 684
   * - ff_hot_low_supply
     - 1.287
     - 1.373
     - 86.1
     - 333
   * - ss_hot_low_passives
     - 1.314
     - 1.402
     - 87.9
     - 306
   * - ss_cold_low_passives
     - 1.281
     - 1.343
     - 62.6
     - 339
   * - ff_hot_high_passives
     - 1.341
     - 1.433
     - 92.6
     - 639
   * - ff_cold_high_passives
     - 1.299
     - 1.366
     - 66.9
     - 681
   * - ff_cold_high_passives_low_supply
     - 1.271
     - 1.337
     - 66.2
     - 349
   * - ss_hot_low_passives_high_supply
     - 1.323
     - 1.413
     - 89.7
     - 657
   * - ss_hot_low_passives_high_vddh
     - 1.323
     - 1.413
     - 89.7
     - 297

**Detector timing and start-up** (benches detector_trip and detector_startup), drawn detector with the bandgap reference, commit c1b754d.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PD to CLAMP, rise / fall (ns), at most 20
     - Rail loss to CLAMP (ns), at most 100
     - Bias settling (us), at most 20
     - Lowest CLAMP over VDDH, at least 0.5
   * - ss_cold_high_supply
     - 5.08 / 2.10
     - 84.0
     - 3.12
     - 0.840
   * - ff_hot_low_supply
     - 6.58 / 2.48
     - 72.9
     - 1.84
     - 1.000
   * - ss_hot_low_passives
     - 8.42 / 3.12
     - 78.2
     - 3.06
     - 0.994
   * - ss_cold_low_passives
     - 6.11 / 2.78
     - 81.7
     - 3.28
     - 0.810
   * - ff_hot_high_passives
     - 5.58 / 2.10
     - 72.0
     - 1.94
     - 1.000
   * - ff_cold_high_passives
     - 4.09 / 1.75
     - 76.0
     - 1.45
     - 0.842
   * - ff_cold_high_passives_low_supply
     - 4.89 / 2.30
     - 85.6
     - 2.63
     - 0.842
   * - ss_hot_low_passives_high_supply
     - 6.89 / 2.40
     - 75.0
     - 2.64
     - 0.932
   * - ss_hot_low_passives_high_vddh
     - 7.09 / 3.14
     - 74.1
     - 2.64
     - 0.932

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
- The detector now sets its trips with a PNP bandgap reference, and over all
  crossings its falling trip spans 1.271 to 1.341 V and its rising trip
  1.337 to 1.433 V, against 1.069 to 1.426 V and 1.138 to 1.499 V with the
  replica comparators it replaced. Every detector row holds at the nine crossings.

Misses
------

None with the bandgap detector. The replica detector missed the falling trip
(1.069 V at ff, -40 C, high passives, VDD 1.62 V and VDDH 4.5 V), which the
bandgap detector now places at 1.271 V, 0.4 V above the level shifter's
control-loss VDD there (0.872 V, first run).

Not run
-------

Only the six benches above were run at the crossings, except for runs of top
and detector_powerup at ss_hot_low_passives_high_vddh with the schematic
detector, and of top there with the drawn one. No crossing
had mismatch samples, and the detector's mismatch spreads its trips further.
The other benches (railloss, ramp, sag, brownout, powerdown and the rest) were
not run at any crossing.
