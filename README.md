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

Every figure below comes from the run `signoff run signoff/adars.toml` that `make check` makes (`.ci/run` on a clean clone of commit ae5901f, 2026-12-25; later commits change only documents and the wording of the pending list). The level shifter is drawn, and every bench simulates its extraction (capacitance only). The bias, the detector and the driver are simulated from their schematics with estimated wire loads. The last column says which: "extracted level shifter" means the drawn level shifter with the other blocks as schematics, and "schematic" a bench of the detector alone. The detector is drawn as well, but its drawn wiring slows it too much to stand in the whole circuit yet (`signoff/pending`, row layout). Corners: tt (1.8 V, 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C), ss_hot (1.62 V, 4.5 V, 85 C), ff_hot (1.98 V, 5.5 V, 85 C), with the passives moved with the process. Each entry is the worst of its corner, over mismatch samples and swept conditions where a row has them.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Netlists |
|---|---|---|---|---|---|---|---|
| Propagation delay, IN to 50% at the far row node (ns) | 5.0 (stretch 3.5) | 2.04 | 2.28 | 2.42 | 1.96 | top | extracted level shifter |
| Row rise time, 10 to 90% (ns) | 5.0 | 2.53 | 2.52 | 2.65 | 2.57 | top | extracted level shifter |
| Row fall time, 90 to 10% (ns) | 5.0 | 2.41 | 2.41 | 2.51 | 2.45 | top | extracted level shifter |
| Wake, PD release to first row edge, default count, worse of two PD phases (ns) | 1000 | 701 | 713 | 713 | 701 | top | extracted level shifter |
| Wrong row levels, short pattern with two wakes | 0 | 0 | 0 | 0 | 0 | top | extracted level shifter |
| Wrong row levels, long pattern with two wakes | 0 at tt | 0 |  |  |  | top_long | extracted level shifter |
| Highest row voltage, core rail absent (V) | 0.3 | 0.018 | 0.022 | 0.016 | 0.014 | railloss | extracted level shifter |
| Highest row voltage, core rail ramp in 1 us, PD asserted (V) | 0.3 | 0.000 | 0.000 | 0.000 | 0.000 | ramp | extracted level shifter |
| Highest row voltage, core rail ramp in 100 us, PD asserted (V) | 0.3 | 0.000 | 0.000 | 0.000 | 0.000 | ramp | extracted level shifter |
| Power-down current, both rails (uA) | 1.0 at ff_hot |  |  |  | 0.29 | powerdown | extracted level shifter |
| Active static current, both rails (uA) | 40 at tt | 15.7 |  |  |  | idle | extracted level shifter |
| Pulse-width distortion, worst of 20 mismatch samples (ns) | 1.5 | 0.29 | 0.36 | 0.31 | 0.30 | pwd | extracted level shifter |
| Reference settling after PD release or a 100 us ramp (ns) | 500 | 48 | 70 | 64 | 36 | startup | extracted level shifter |
| Detector bias settling, VDDH ramp with VDD absent (us) | 20 | 2.8 | 3.1 | 2.8 | 1.8 | detector_startup | schematic |
| Reference loop gain, peak magnitude | 0.8 | 0.57 | 0.57 | 0.55 | 0.58 | bias_loop | extracted level shifter |
| Model against transistors, propagation delay (%) | 15 | 0.22 | 0.13 | 0.33 | 0.21 | model | extracted level shifter |
| Energy per row cycle at 100 ns (pJ) | 70 at tt, stretch | 70.3, missed |  |  |  | energy | extracted level shifter |

The sequencer's Icarus bench finds 0 failures and 0 unknown outputs (bench logic), and its OpenROAD run on sky130_fd_sc_hd has 13.3 ns of setup slack, 0.10 ns of hold slack and no violations at the slow and fast library corners with a 5% derate (bench flow). The level shifter's own configuration (`signoff/level_shifter.toml`, kind analog) passes DRC, LVS and its delay row (at most 1.2 ns) on its extraction.

Our own rows, from the same run:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Netlists |
|---|---|---|---|---|---|---|---|
| Pull-down over current limit in the level shifter | 3 or more | 21.5 | 24.9 | 13.7 | 18.4 | ratio | extracted level shifter |
| PD to CLAMP, release (ns) | 20 | 1.10 | 1.34 | 1.56 | 0.96 | top | extracted level shifter |
| PD to CLAMP, assert (ns) | 20 | 2.59 | 2.79 | 3.85 | 2.33 | top | extracted level shifter |
| Detector falling trip (V) | 1.10 or more | 1.187 | 1.199 | 1.269 | 1.303 | detector_trip | schematic |
| Detector rising trip (V) | 1.55 | 1.275 | 1.286 | 1.400 | 1.446 | detector_trip | schematic |
| Detector hysteresis (mV) | 30 or more | 87 | 87 | 130 | 143 | detector_trip | schematic |
| Rail loss to CLAMP, VDD falling in 1 us (ns) | 100 | 49 | 60 | 53 | 39 | detector_trip | schematic |
| Detector power-down current (nA) | 400 at ff_hot |  |  |  | 279 | detector_trip | schematic |
| Wrong row levels in the 100 us sag | 0 | 0 | 0 | 0 | 0 | sag | extracted level shifter |
| Wrong row levels in the 1 us sag | 0 | 0 | 0 | 0 | 0 | sag | extracted level shifter |
| Row down after a 1 us rail collapse (ns) | 400 | 387 | 320 | 271 | 373 | sag | extracted level shifter |
| Highest row voltage, core rail absent, 1 ms VDDH ramp (V) | 0.3 | 0.012 | 0.017 | 0.009 | 0.008 | railloss | extracted level shifter |
| CLAMP over VDDH at zero bias, VDDH above 1 V | 0.5 or more | 1.00 | 0.92 | 1.00 | 1.00 | detector_startup | schematic |
| Brown-out with PD low: wrong row levels | 0 | 0 | 0 | 0 | 0 | brownout | extracted level shifter |
| Brown-out with PD low: RAIL_OK to the first row edge, worst (ns) | 670 to 720 | 692 | 695 | 691 | 701 | brownout | extracted level shifter |
| Detector current settling, both rails up together (us) | 20 | 5.1 | 5.4 | 6.3 | 3.5 | detector_powerup | schematic |
| RAIL_OK after both rails come up together (us) | 10 | 3.2 | 4.4 | 5.7 | 2.6 | detector_powerup | schematic |
| Wrong row levels with WAKE_COUNT = 1 (read as 26) | 0 |  | 0 |  |  | top | extracted level shifter |
| Falling VDD trip, lowest of 20 mismatch samples (V) | 1.10 or more | **1.058, open** | **1.089, open** | 1.121 | 1.144 | detector_mismatch | schematic |
| Rising VDD trip, highest of 20 mismatch samples (V) | 1.55 | 1.445 | 1.445 | **1.593, open** | **1.666, open** | detector_mismatch | schematic |
| VDD trip hysteresis, lowest of 20 samples (mV) | 30 or more | 96 | 100 | 127 | 148 | detector_mismatch | schematic |
| Rising VDDH trip, highest of 20 samples (V) | 4.3 | 3.50 | 3.83 | 3.50 | 3.19 | detector_mismatch | schematic |
| Falling VDDH trip, lowest of 20 samples (V) | 2.6 or more | 3.17 | 3.52 | 3.16 | 2.84 | detector_mismatch | schematic |
| VDDH trip hysteresis, lowest of 20 samples (mV) | 30 or more | 120 | 105 | 127 | 130 | detector_mismatch | schematic |
| VDDH ramps in 1, 10, 100 us with VDD up: wrong row levels | 0 | 0 | 0 | 0 | 0 | supply_order | extracted level shifter |
| VDDH ramps: RAIL_OK to HOLD falling, worst (ns) | 670 to 710 | 696 | 696 | 693 | 694 | supply_order | extracted level shifter |
| VDDH ramps: VDDH when RAIL_OK rises, lowest (V) | 2.6 or more | 3.44 | 3.78 | 3.45 | 3.13 | supply_order | extracted level shifter |
| VDDH dips to 0 V and 2.5 V while awake: wrong row levels | 0 | 0 | **1, open** | 0 | 0 | vddh_dip | extracted level shifter |
| VDDH dips: RAIL_OK back to HOLD falling, worst (ns) | 670 to 710 | 693 | 690 | 687 | 685 | vddh_dip | extracted level shifter |
| VDDH dips: VDDH through 2.6 V to RAIL_OK falling, worst (ns) | 500 | **587, open** | **683, open** | 0 | 396 | vddh_dip | extracted level shifter |
| VDDH in range to RAIL_OK, core rail present, ramps of 1 us and 1 ms (us) | 10 | 3.3 | 4.4 | 5.7 | 2.7 | detector_vddh_start | schematic |

The rows that are missed are listed in `signoff/pending` with their reasons: the detector's VDD trips under mismatch, the detection of a fast VDDH collapse and the hold that rests on it, the drawn detector, and the detector's trips at the crossings of process, passives and supplies (`doc/crossings.rst`). The attempts at each are in `doc/failures.rst`. The energy stretch row (70 pJ) is printed and gates nothing.

## Set-up and use

The project needs the EDA tools of this machine on PATH (ngspice, xschem, Yosys, Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`) and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the pending list, and is not a sign-off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make tt` | builds the netlists and the sequencer, then simulates the whole circuit at the typical corner (`signoff sim signoff/adars.toml top --corner tt`) and prints its figures |
| `make check` | the test command that `.ci/run` calls: builds everything from source (netlists, layout, sequencer), runs our own tests, prints `signoff/pending`, and runs `signoff run` on `signoff/level_shifter.toml` and `signoff/adars.toml` |

Our own tests run in a virtual environment, `build/venv`, which `make setup` makes with pytest in it and with the system's packages visible. On a Debian machine without `python3-venv`, `.ci/run` installs that package first.

On 8 cores `.ci/run` took 29.5 minutes of wall time (all eight cores were loaded for most of it) on a clean clone with an empty HOME, against the 30 minutes we aim at. The long benches are the VDDH ramps and dips of the whole circuit, where the sequencer runs clocked for tens of microseconds. It ends `SIGNOFF OPEN`: the rows and parts listed in `signoff/pending` are still open.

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
| `layout/` | `core.py`, the drawn core (level shifter and detector) |
| `doc/` | datasheet, sizing sheet, design review, design failures, layout notes, crossings, plots |
