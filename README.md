# ADARS

ADARS is a power-gated transfer-gate row driver for a CMOS image sensor, built on SKY130. It turns a 1.8 V row command into a 0 to 5 V edge on a pixel row (500 ohm and 2 pF) within 5 ns, wakes from power-down in under 1 us at a known clock edge, and keeps the row low whenever the core rail is missing or power-down is asserted.

The driver's pull-up current is starved by an on-chip reference. A small thick NMOS on the latch output can therefore hold the row low against it, so the rail-loss and power-down clamp acts on the latch itself and adds nothing to the signal path. With the reference off the latch has no pull-up at all, and the row is held low for almost no current.

```
        core domain (VDD 1.62-1.98 V)                |      5 V domain (VDDH 4.5-5.5 V)
                                                      |
 PD ----+------------------> bias ----IBN-------------|--> level_shifter --OUT--> driver --ROW--500R--+-- far node
        |                   (beta multiplier,         |    (starved PMOS latch,   (4-stage           |
        |                    start-up, power-down)    |     thick cascodes,        taper)           2 pF
 CLK ---+--> wake_sequencer --HOLD--> gating in the level shifter     ^ CLAMP
 WAKE_COUNT[5:0]  ^ reset = PD or not RAIL_OK                         |
 IN --------------------------> gating in the level shifter           |
 VDD ---(sensed)-----------------------------------|--> detector -----+
 PD  ----------------------------------------------|--> (replica comparator with hysteresis,
                     <----------- RAIL_OK ---------|     own nA bias, fast PD path)
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), from the run `signoff run signoff/adars.toml` that `make check` makes, on 2026-12-25. Corners: tt (1.8 V, 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C), ss_hot (1.62 V, 4.5 V, 85 C), ff_hot (1.98 V, 5.5 V, 85 C), with the passives moved with the process.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Propagation delay, IN to 50% at the far row node (ns) | 5.0 (stretch 3.5) | 1.94 | 2.14 | 2.29 | 1.76 | top |
| Row rise time, 10 to 90% (ns) | 5.0 | 2.55 | 2.50 | 2.63 | 2.57 | top |
| Row fall time, 90 to 10% (ns) | 5.0 | 2.42 | 2.39 | 2.51 | 2.45 | top |
| Wake, PD release to first row edge, default count (ns) | 1000 | 692 | 693 | 693 | 692 | top |
| Wrong row levels, short pattern | 0 | 0 | 0 | 0 | 0 | top |
| Wrong row levels, long pattern with two wakes | 0 at tt | 0 | | | | top_long |
| Highest row voltage, core rail absent (V) | 0.3 | 0.018 | 0.023 | 0.018 | 0.015 | railloss |
| Highest row voltage, core rail ramp in 1 us and 100 us, PD asserted (V) | 0.3 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | ramp |
| Power-down current, both rails (uA) | 1.0 at ff_hot | | | | 0.29 | powerdown |
| Active static current, both rails (uA) | 40 at tt | 13.3 | | | | idle |
| Pulse-width distortion, worst of 20 mismatch samples (ns) | 1.5 | 0.29 | 0.44 | 0.35 | 0.19 | pwd |
| Reference settling after PD release or a 100 us ramp (ns) | 500 | 48 | 71 | 65 | 36 | startup |
| Detector bias settling, VDDH ramp with VDD absent (us) | 20 | 2.0 | 2.0 | 1.6 | 1.4 | detector_startup |
| Reference loop gain, peak magnitude | 0.8 | 0.57 | 0.57 | 0.55 | 0.58 | bias_loop |
| Model against transistors, propagation delay (%) | 15 | 0.11 | 0.16 | 0.35 | 0.43 | model |
| Energy per row cycle at 100 ns (pJ) | 70 at tt, stretch | 69.5 | | | | energy |

The sequencer's Icarus bench finds 0 failures and 0 unknown outputs (bench logic), and its OpenROAD run on sky130_fd_sc_hd has 13.3 ns of setup slack, 0.10 ns of hold slack and no violations at the slow and fast library corners with a 5% derate (bench flow).

Our own rows, from the same run:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Pull-down over current limit in the level shifter | 3 or more | 20.4 | 23.3 | 13.1 | 17.4 | ratio |
| PD to CLAMP, release / assert (ns) | 20 | 0.61 / 2.06 | 0.78 / 2.21 | 0.85 / 2.98 | 0.54 / 1.82 | top |
| Detector falling trip (V) | 1.10 or more | 1.19 | 1.20 | 1.27 | 1.30 | detector_trip |
| Detector rising trip (V) | 1.55 | 1.28 | 1.29 | 1.40 | 1.45 | detector_trip |
| Detector hysteresis (mV) | 30 or more | 87 | 88 | 130 | 143 | detector_trip |
| Rail loss to CLAMP, VDD falling in 1 us (ns) | 100 | 49 | 60 | 53 | 39 | detector_trip |
| Detector power-down current (nA) | 400 at ff_hot | | | | 279 | detector_trip |
| Wrong row levels in the 100 us and 1 us sags (row not following IN before CLAMP rises, or not low after it) | 0 | 0 | 0 | 0 | 0 | sag |
| Row down after a 1 us rail collapse (ns) | 400 | 387 | 321 | 269 | 374 | sag |
| Highest row voltage, core rail absent, 1 ms VDDH ramp (V) | 0.3 | 0.012 | 0.020 | 0.010 | 0.008 | railloss |
| CLAMP over VDDH at zero bias, VDDH above 1 V | 0.5 or more | 1.00 | **0.24, open** | 1.00 | 1.00 | detector_startup |
| Brown-out with PD low: row lifted before RAIL_OK or while VDD is down, or not up once awake | 0 | 0 | 0 | 0 | 0 | brownout |
| Brown-out with PD low: RAIL_OK to the first row edge, after power-up / after the brown-out (ns) | 670 to 720 | 684.4 / 684.4 | 682.1 / 697.7 | 692.1 / 690.0 | 693.4 / 685.8 | brownout |
| Detector current settling, both rails up together in 1 us (us) | 20 | 3.5 | 5.8 | 5.2 | 2.5 | detector_powerup |
| RAIL_OK after both rails come up together (us) | 10 | 3.4 | 4.7 | 5.1 | 2.4 | detector_powerup |
| Wrong row levels with WAKE_COUNT = 1 (read as 26; wake 573 ns) | 0 | | 0 | | | top |

At ss, -40 C and 1.62 V with VDDH at 5.5 V (the PD latch's worst crossing) PD reaches CLAMP in 1.90 ns and 0.73 ns in the detector bench, 0.83 ns in the whole circuit, which wakes in 692 ns. In bench brownout RAIL_OK rises 2.4 to 5.1 us after both rails come up together and 1.2 to 2.4 us after VDD returns from a brown-out, over the four corners. The row-down time after a 1 us rail collapse is within 13 ns of its limit at tt (387 ns against 400 ns), since the falling trip at tt is 1.19 V. The one open row and the parts not built yet are listed in `signoff/pending`.

## Set-up and use

The project needs the EDA tools of this machine on PATH (ngspice, xschem, Yosys, Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`) and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the pending list, and is not a sign-off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make tt` | builds the netlists and the sequencer, then simulates the whole circuit at the typical corner (`signoff sim signoff/adars.toml top --corner tt`) and prints its figures |
| `make check` | the test command that `.ci/run` calls: builds everything from source, runs our own tests, prints `signoff/pending`, and runs `signoff run signoff/adars.toml` on every corner |

Our own tests run in a virtual environment, `build/venv`, which `make setup` makes with pytest in it and with the system's packages visible. On a Debian machine without `python3-venv`, `.ci/run` installs that package first.

On 8 cores `.ci/run` took 12.4 minutes of wall time (78 CPU-minutes) on a clean clone with an empty HOME, against the 30 minutes we aim at. It ends `SIGNOFF OPEN`: one row of our own and the parts listed in `signoff/pending` are still open.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | the four leaf schematics and symbols |
| `spice/` | `adars.spice`, the hand-written top level |
| `rtl/` | `wake_sequencer.sv` |
| `bench/` | ngspice testbenches, the gm/ID sweeps, the logic bench and the plot scripts |
| `model/` | the Verilog-A model and its fitting bench |
| `flow/` | the sequencer's synthesis and OpenROAD flow |
| `signoff/` | `adars.toml`, the locked limits copy, and `pending` |
| `tests/` | our own tests, planted faults (`faults/`), inputs (`cases/`, `fixtures/`) |
| `doc/` | datasheet, sizing sheet, design review, design failures, plots |
