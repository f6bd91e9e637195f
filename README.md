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

RESULTS_TABLE

## Set-up and use

The project needs the EDA tools of this machine on PATH (ngspice, xschem, Yosys, Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`) and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the pending list, and is not a sign-off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make tt` | builds the netlists and the sequencer, then simulates the whole circuit at the typical corner (`signoff sim signoff/adars.toml top --corner tt`) and prints its figures |
| `make check` | the test command that `.ci/run` calls: builds everything from source, runs our own tests, prints `signoff/pending`, and runs `signoff run signoff/adars.toml` on every corner |

CI_TIME

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | the four leaf schematics and symbols (bias and detector are typed out by the script beside them) |
| `spice/` | `adars.spice`, the hand-written top level |
| `rtl/` | `wake_sequencer.sv` |
| `bench/` | ngspice testbenches, the gm/ID sweeps, the logic bench and the plot scripts |
| `model/` | the Verilog-A model and its fitting bench |
| `flow/` | the sequencer's synthesis and OpenROAD flow |
| `signoff/` | `adars.toml`, the locked limits copy, and `pending` |
| `tests/` | our own tests, planted faults (`faults/`), inputs (`cases/`, `fixtures/`) |
| `doc/` | datasheet, sizing sheet, design review, design failures, plots |
