# ----------------------------------------------------------------------
# Makefile  Build, test and sign off towerwordram
# ----------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
CORNER   ?= tt
VDD      ?= 1.20
BUILD    := build

STIMULUS := $(BUILD)/stimulus/pattern.inc
WAKE     := $(BUILD)/spice/twr_wake.sp

.PHONY: all deps test rtl-test pattern plots signoff r3-sweep m1-probe clean

all: $(STIMULUS) $(WAKE)

# ---------------------------------------------------------------- Python packages
# pip takes the packages that the tests and post scripts import, so the two
# usual commands also run on a fresh machine
PACKAGES := numpy pytest
DEPS     := $(BUILD)/python-packages.stamp

deps: $(DEPS)

$(DEPS):
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	mkdir -p $(BUILD) && touch $@

# ---------------------------------------------------------------- generated views
$(STIMULUS): towerwordram/stimulus.py
	$(PYTHON) -m towerwordram.stimulus $(BUILD)/stimulus

$(WAKE): rtl/twr_wake.sv towerwordram/wake_netlist.py
	$(PYTHON) -m towerwordram.wake_netlist --out $@

# ---------------------------------------------------------------- tests
test: $(DEPS) all rtl-test
	$(PYTHON) -m pytest -q tests

rtl-test: $(BUILD)/twr_wake_tb.vvp
	vvp -n $<

STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

# the RTL instances the kit's NAND2 as its clock gate
$(BUILD)/twr_wake_tb.vvp: tb/twr_wake_tb.sv rtl/twr_wake.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s twr_wake_tb $^ $(STDCELL_V)

# ---------------------------------------------------------------- simulation
# whole macro at one corner, with the read-back of every checked read
pattern: $(DEPS) all
	$(SIGNOFF) sim signoff/towerwordram.toml pattern --corner $(CORNER)
	SIGNOFF_VDD=$(VDD) $(PYTHON) -m towerwordram.figures pattern --table $(BUILD)/signoff/towerwordram.sim.pattern/spec/pattern/$(CORNER)

# datasheet plots, after a sign-off run
RUNS := $(BUILD)/signoff/towerwordram/spec
plots:
	$(PYTHON) -m towerwordram.plots $(RUNS)/access/tt $(RUNS)/sleep/tt doc

signoff: all
	$(SIGNOFF) run signoff/towerwordram.toml

# ---------------------------------------------------------------- probes outside CI
# Each writes its table into doc/, failures too, and stops on a failed run.
PROBES := $(BUILD)/stimulus/r3_sweep.inc

$(PROBES): towerwordram/probes.py towerwordram/stimulus.py
	$(PYTHON) -m towerwordram.probes write $(BUILD)/stimulus

r3-sweep: $(DEPS) all $(PROBES)
	$(SIGNOFF) sim bench/probes.toml r3_sweep --corner ff,ss -j 2 --out $(BUILD)/probes/r3_sweep
	$(PYTHON) -m towerwordram.probes report r3_sweep $(BUILD)/probes/r3_sweep doc/r3_sweep.md

m1-probe: $(DEPS) all
	$(SIGNOFF) sim bench/probes.toml m1_probe --corner sf,fs -j 2 --out $(BUILD)/probes/m1_probe
	$(PYTHON) -m towerwordram.probes report m1_probe $(BUILD)/probes/m1_probe doc/m1_probe.md

clean:
	rm -rf $(BUILD)
