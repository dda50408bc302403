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
GDS      := $(BUILD)/gds/twr_core.gds

.PHONY: all gds layout-png test rtl-test pattern plots signoff clean

all: $(STIMULUS) $(WAKE) $(GDS)

gds: $(GDS)

# ---------------------------------------------------------------- generated views
$(STIMULUS): towerwordram/stimulus.py
	$(PYTHON) -m towerwordram.stimulus $(BUILD)/stimulus

$(WAKE): rtl/twr_wake.sv towerwordram/wake_netlist.py
	$(PYTHON) -m towerwordram.wake_netlist --out $@

$(GDS): layout/twr_core.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/twr_core.py $@

# ---------------------------------------------------------------- tests
test: all rtl-test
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
pattern: all
	$(SIGNOFF) sim signoff/towerwordram.toml pattern --corner $(CORNER)
	SIGNOFF_VDD=$(VDD) $(PYTHON) -m towerwordram.figures pattern --table $(BUILD)/signoff/towerwordram.sim.pattern/spec/pattern/$(CORNER)

# picture of the drawn core for the datasheet
layout-png: $(GDS)
	klayout -zz -r layout/core_png.py -rd gds=$(GDS) -rd png=doc/core_layout.png

# datasheet plots, after a sign-off run
RUNS := $(BUILD)/signoff/towerwordram/spec
plots:
	$(PYTHON) -m towerwordram.plots $(RUNS)/access/tt $(RUNS)/sleep/tt doc

signoff: all
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/towerwordram.toml

clean:
	rm -rf $(BUILD)
