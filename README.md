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

Every figure below comes from the run `signoff run signoff/adars.toml` that `make check` makes (`.ci/run` on a clean clone of commit 126c2d5, 2026-12-26; the next commit changes only the pending list). The level shifter and the detector are drawn, and every bench simulates their extraction (capacitance only). The bias and the driver are simulated from their schematics with estimated wire loads between the blocks. The last column says which: "extracted core" means the whole circuit or a part of it with the drawn level shifter and detector, and "extracted detector" a bench of the drawn detector alone. Corners: tt (1.8 V, 5.0 V, 27 C), ss_cold (1.62 V, 4.5 V, -40 C), ss_hot (1.62 V, 4.5 V, 85 C), ff_hot (1.98 V, 5.5 V, 85 C), with the passives moved with the process. Each entry is the worst of its corner, over mismatch samples and swept conditions where a row has them.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Netlists |
|---|---|---|---|---|---|---|---|
| Propagation delay, IN to 50% at the far row node (ns) | 5.0 (stretch 3.5) | 2.04 | 2.28 | 2.42 | 1.96 | top | extracted core |
| Row rise time, 10 to 90% (ns) | 5.0 | 2.53 | 2.52 | 2.65 | 2.57 | top | extracted core |
| Row fall time, 90 to 10% (ns) | 5.0 | 2.41 | 2.41 | 2.51 | 2.45 | top | extracted core |
| Wake, PD release to first row edge, default count, worse of two PD phases (ns) | 1000 | 732 | 773 | 773 | 712 | top | extracted core |
| Wrong row levels, short pattern with two wakes | 0 | 0 | 0 | 0 | 0 | top | extracted core |
| Wrong row levels, long pattern with two wakes | 0 at tt | 0 |  |  |  | top_long | extracted core |
| Highest row voltage, core rail absent (V) | 0.3 | 0.018 | 0.021 | 0.016 | 0.014 | railloss | extracted core |
| Highest row voltage, core rail ramp in 1 us, PD asserted (V) | 0.3 | 0.000 | 0.000 | 0.000 | 0.000 | ramp | extracted core |
| Highest row voltage, core rail ramp in 100 us, PD asserted (V) | 0.3 | 0.000 | 0.000 | 0.000 | 0.000 | ramp | extracted core |
| Power-down current, both rails (uA) | 1.0 at ff_hot |  |  |  | 0.30 | powerdown | extracted core |
| Active static current, both rails (uA) | 40 at tt | 16.2 |  |  |  | idle | extracted core |
| Pulse-width distortion, worst of 20 mismatch samples (ns) | 1.5 | 0.29 | 0.36 | 0.31 | 0.30 | pwd | extracted core |
| Reference settling after PD release or a 100 us ramp (ns) | 500 | 48 | 70 | 64 | 36 | startup | extracted core |
| Detector bias settling, VDDH ramp with VDD absent (us) | 20 | 5.3 | 5.5 | 4.6 | 4.1 | detector_startup | extracted detector |
| Reference loop gain, peak magnitude | 0.8 | 0.57 | 0.57 | 0.55 | 0.58 | bias_loop | extracted core |
| Model against transistors, propagation delay (%) | 15 | 0.22 | 0.13 | 0.33 | 0.21 | model | extracted core |
| Energy per row cycle at 100 ns (pJ) | 70 at tt, stretch | 70.5, missed |  |  |  | energy | extracted core |

The sequencer's Icarus bench finds 0 failures and 0 unknown outputs (bench logic), and its OpenROAD run on sky130_fd_sc_hd has 13.3 ns of setup slack, 0.10 ns of hold slack and no violations at the slow and fast library corners with a 5% derate (bench flow). The drawn cells have their own configurations of kind analog, `signoff/level_shifter.toml` and `signoff/detector.toml`, which pass DRC in KLayout and Magic, LVS and one row each on the extraction (level shifter delay, at most 1.2 ns; PD to CLAMP, at most 20 ns).

Our own rows, from the same run:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Netlists |
|---|---|---|---|---|---|---|---|
| Pull-down over current limit in the level shifter | 3 or more | 21.5 | 24.9 | 13.7 | 18.4 | ratio | extracted core |
| PD to CLAMP, release (ns) | 20 | 1.95 | 2.38 | 2.77 | 1.68 | top | extracted core |
| PD to CLAMP, assert (ns) | 20 | 5.45 | 5.96 | 8.02 | 5.07 | top | extracted core |
| Detector falling trip (V) | 1.10 or more | 1.188 | 1.175 | 1.236 | 1.330 | detector_trip | extracted detector |
| Detector rising trip (V) | 1.55 | 1.246 | 1.241 | 1.308 | 1.426 | detector_trip | extracted detector |
| Detector hysteresis (mV) | 30 or more | 58 | 67 | 73 | 96 | detector_trip | extracted detector |
| Rail loss to CLAMP, VDD falling in 1 us (ns) | 100 | 60 | 68 | 63 | 50 | detector_trip | extracted detector |
| Detector power-down current (nA) | 400 at ff_hot |  |  |  | 280 | detector_trip | extracted detector |
| Wrong row levels in the 100 us sag | 0 | 0 | 0 | 0 | 0 | sag | extracted core |
| Wrong row levels in the 1 us sag | 0 | 0 | 0 | 0 | 0 | sag | extracted core |
| Row down after a 1 us rail collapse (ns) | 400 | 397 | 343 | 291 | 375 | sag | extracted core |
| Highest row voltage, core rail absent, 1 ms VDDH ramp (V) | 0.3 | 0.012 | 0.017 | 0.009 | 0.008 | railloss | extracted core |
| CLAMP over VDDH at zero bias, VDDH above 1 V | 0.5 or more | 0.84 | 0.85 | 0.86 | 1.00 | detector_startup | extracted detector |
| Brown-out with PD low: wrong row levels | 0 | 0 | 0 | 0 | 0 | brownout | extracted core |
| Brown-out with PD low: RAIL_OK to the first row edge, worst (ns) | 670 to 720 | 699 | 701 | 699 | 697 | brownout | extracted core |
| Detector current settling, both rails up together (us) | 20 | 4.6 | 5.9 | 6.6 | 3.4 | detector_powerup | extracted detector |
| RAIL_OK after both rails come up together (us) | 10 | 3.7 | 4.9 | 5.7 | 2.9 | detector_powerup | extracted detector |
| Wrong row levels with WAKE_COUNT = 1 (read as 26) | 0 |  | 0 |  |  | top | extracted core |
| Falling VDD trip, lowest of 20 mismatch samples (V) | 1.10 or more | 1.109 | 1.110 | 1.151 | 1.230 | detector_mismatch | extracted detector |
| Rising VDD trip, highest of 20 mismatch samples (V) | 1.55 | 1.363 | 1.338 | 1.433 | **1.579, open** | detector_mismatch | extracted detector |
| VDD trip hysteresis, lowest of 20 samples (mV) | 30 or more | 89 | 93 | 92 | 126 | detector_mismatch | extracted detector |
| Rising VDDH trip, highest of 20 samples (V) | 4.3 | 3.62 | 3.78 | 3.45 | 3.49 | detector_mismatch | extracted detector |
| Falling VDDH trip, lowest of 20 samples (V) | 2.6 or more | 3.22 | 3.51 | 3.09 | 3.12 | detector_mismatch | extracted detector |
| VDDH trip hysteresis, lowest of 20 samples (mV) | 30 or more | 254 | 146 | 189 | 204 | detector_mismatch | extracted detector |
| VDDH ramps in 1, 10, 100 us with VDD up: wrong row levels | 0 | 0 | 0 | 0 | 0 | supply_order | extracted core |
| VDDH ramps: RAIL_OK to HOLD falling, worst (ns) | 670 to 710 | 694 | 693 | 700 | 700 | supply_order | extracted core |
| VDDH ramps: VDDH when RAIL_OK rises, lowest (V) | 2.6 or more | 3.58 | 3.76 | 3.42 | 3.44 | supply_order | extracted core |
| VDDH dips to 0 V and 2.5 V while awake: wrong row levels | 0 | 0 | 0 | 0 | 0 | vddh_dip | extracted core |
| VDDH dips: RAIL_OK back to HOLD falling, worst (ns) | 670 to 710 | 688 | 689 | 685 | 689 | vddh_dip | extracted core |
| VDDH dips: VDDH through 2.6 V to RAIL_OK falling, worst (ns) | 500 | 0 | 0 | 0 | 0 | vddh_dip | extracted core |
| VDDH in range to RAIL_OK, core rail present, ramps of 1 us and 1 ms (us) | 10 | 3.7 | 4.8 | 5.7 | 3.2 | detector_vddh_start | extracted detector |

The rows that are missed are listed in `signoff/pending` with their reasons: the detector's rising VDD trip under mismatch at ff_hot, and the detector's trips at the crossings of process, passives and supplies (`doc/crossings.rst`). The attempts at each are in `doc/failures.rst`. The energy stretch row (70 pJ) is printed and gates nothing.

## Set-up and use

The project needs the EDA tools of this machine on PATH (ngspice, xschem, Yosys, Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`) and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the pending list, and is not a sign-off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make tt` | builds the netlists and the sequencer, then simulates the whole circuit at the typical corner (`signoff sim signoff/adars.toml top --corner tt`) and prints its figures |
| `make check` | the test command that `.ci/run` calls: builds everything from source (netlists, layout, sequencer), runs our own tests, prints `signoff/pending`, and runs `signoff run` on `signoff/level_shifter.toml`, `signoff/detector.toml` and `signoff/adars.toml` |

Our own tests run in a virtual environment, `build/venv`, which `make setup` makes with pytest in it and with the system's packages visible. On a Debian machine without `python3-venv`, `.ci/run` installs that package first.

On 8 cores `.ci/run` took 37.5 minutes of wall time on a clean clone with an empty HOME, against the 30 minutes we aim at. The long benches are the VDDH ramps and dips of the whole circuit, where the sequencer runs clocked for tens of microseconds. It ends `SIGNOFF OPEN`: the rows and parts listed in `signoff/pending` are still open.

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
