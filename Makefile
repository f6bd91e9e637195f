PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := bias level_shifter detector driver
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all setup netlists layout tt check tests signoff clean

TOOLS := ngspice xschem yosys iverilog vvp openroad signoff python3
PYTHON_PACKAGES := pytest
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python

all: netlists rtl

# SET-UP
# The EDA tools come with the machine. The Python test packages go into a
# virtual environment under build/, because a distribution's own Python
# refuses pip installs (PEP 668); it sees the system's packages as well.
setup: build/.setup-venv

build/.setup-venv:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	python3 -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	@touch $@

# MAIN JOB AND TESTS
tt: setup netlists layout rtl
	signoff sim signoff/adars.toml top --corner tt

check: setup netlists layout rtl tests signoff

tests: setup
	$(VENV_PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them did. They run side
# by side, the drawn cells' short runs beside the whole circuit's, each into a log of
# its own that is printed when all are done.
CONFIGS := signoff/level_shifter.toml signoff/detector.toml signoff/adars.toml

signoff:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@mkdir -p build/logs && rm -f build/logs/*.rc build/logs/*.log
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@

# DRAWN CORE
# One script draws every cell of the core.
LAYOUTS := build/layout/level_shifter.gds build/layout/detector.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.py
	python3 layout/core.py build/layout

clean:
	rm -rf build

# DEVICE SWEEPS
.PHONY: gmid
gmid: build/gmid/.done

build/gmid/.done: bench/gmid/sweep.py bench/gmid/plot.py
	python3 bench/gmid/sweep.py build/gmid
	python3 bench/gmid/plot.py build/gmid doc/plots
	@touch $@

# WAKE SEQUENCER
RTL_NETLIST := build/rtl/wake_sequencer.v
RTL_SPICE := build/rtl/wake_sequencer.spice

.PHONY: rtl logic

rtl: $(RTL_NETLIST) $(RTL_SPICE)

$(RTL_NETLIST): rtl/wake_sequencer.sv flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c flow/synth.tcl

$(RTL_SPICE): $(RTL_NETLIST) flow/netlist_spice.py
	python3 flow/netlist_spice.py $< $@

logic: $(RTL_NETLIST)
	@echo "RTL:"
	@python3 bench/logic/run_logic.py --strict
	@echo "gate netlist:"
	@python3 bench/logic/run_logic.py --netlist --strict

.PHONY: flow

flow:
	@python3 flow/run_flow.py

# DATASHEET PLOTS
# The sweeps run outside CI, one simulation at a time, into build/plots. The
# machine's Python has no Matplotlib, so it goes into the project's environment.
.PHONY: plots datasheet-plots plot-sweeps

build/.setup-plots: build/.setup-venv
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@touch $@

plot-sweeps: netlists layout rtl
	python3 bench/plots/sweeps.py

plots: build/.setup-plots layout
	$(VENV_PYTHON) bench/plots/datasheet.py
	$(VENV_PYTHON) bench/plots/layout_png.py

datasheet-plots: plot-sweeps
	$(MAKE) plots

# BEHAVIOURAL MODEL
MODEL_OSDI := build/model/adars.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/adars.va
	@mkdir -p $(@D)
	openvaf model/adars.va -o $@

# CROSSINGS
.PHONY: crossings

crossings: netlists layout rtl
	python3 bench/crossings.py
