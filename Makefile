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
DECODER  := $(BUILD)/gds/twr_row_decoder.gds
READPATH := $(BUILD)/gds/twr_read_path.gds

.PHONY: all deps gds layout-png floorplan-png test rtl-test pattern plots signoff r3-sweep m1-probe clean
.PHONY: crossings crossings-blocks crossings-control crossings-restart crossings-doc powerup

all: $(STIMULUS) $(WAKE) $(GDS) $(DECODER) $(READPATH)

gds: $(GDS) $(DECODER) $(READPATH)

# ---------------------------------------------------------------- Python packages
# pip takes the packages that the tests and post scripts import, so the two
# usual commands also run on a fresh machine
PACKAGES := numpy pytest klayout
DEPS     := $(BUILD)/python-packages.stamp

deps: $(DEPS)

$(DEPS):
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	mkdir -p $(BUILD) && touch $@

# ---------------------------------------------------------------- generated views
$(STIMULUS): towerwordram/stimulus.py
	$(PYTHON) -m towerwordram.stimulus $(BUILD)/stimulus

$(GDS): layout/twr_core.py layout/pen.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/twr_core.py $@

$(DECODER): layout/twr_row_decoder.py layout/pen.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/twr_row_decoder.py $@

$(READPATH): layout/twr_read_path.py layout/pen.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/twr_read_path.py $@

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

# picture of the drawn core for the datasheet
layout-png: $(BUILD)/gds/twr_core.gds
	klayout -zz -r layout/core_png.py -rd gds=$< -rd png=doc/core_layout.png

# the core with the decoder and read paths placed as the top level will abut them
floorplan-png: gds
	klayout -zz -r layout/floorplan_png.py -rd gds=$(BUILD)/gds -rd png=doc/floorplan.png

# Datasheet plots, after a sign-off run. The nominal butterfly curve is
# simulated here, and the layout picture is stored with a palette to keep
# it small.
RUNS        := $(BUILD)/signoff/towerwordram/spec
PLOT_DEPS   := $(BUILD)/plot-packages.stamp
SNM_NOMINAL := $(BUILD)/snm_nominal

$(PLOT_DEPS):
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	mkdir -p $(BUILD) && touch $@

plots: $(DEPS) $(PLOT_DEPS) layout-png
	$(SIGNOFF) sim signoff/towerwordram.toml snm --corner tt --samples 0 --at temp=27 --out $(SNM_NOMINAL)
	$(PYTHON) -m towerwordram.plots $(RUNS) doc --run "$(RUN)" \
	  --snm-nominal $(SNM_NOMINAL)/spec/snm/tt_temp_27.0 --layout doc/core_layout.png

signoff: all
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/row_decoder.toml
	$(SIGNOFF) run signoff/read_path.toml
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

# ---------------------------------------------------------------- crossed corners, outside CI
CROSSINGS        := bench/block/crossings.toml
CROSSINGS_MACRO  := bench/block/crossings_macro.toml
CROSSING_CORNERS := ss_cold ff_hot_low ff_cold_high sf_cold_low sf_hot_low sf_cold_high sf_hot_high \
                    fs_cold_low fs_hot_low fs_cold_high fs_hot_high
RESTART_CORNERS  := sf_cold_low sf_hot_low fs_cold_low fs_hot_low
JOBS             ?= 2

# One signoff run per corner, so that each table.md holds that corner's
# verdicts: $(1) configuration, $(2) benches, $(3) corners, $(4) folder
# before the corner, $(5) after it. A failed run stays in the table, so
# its exit status does not stop the loop.
define corner_runs
	mkdir -p $(4)
	for corner in $(3); do \
	  out=$(4)/$$corner$(5); \
	  /usr/bin/time -f "%U %S %e" -o $(4)/$$corner.time \
	    $(SIGNOFF) sim $(1) $(2) --corner $$corner -j $(JOBS) --out $$out || true; \
	  mv $(4)/$$corner.time $$out/time; \
	  git describe --always --dirty --abbrev=7 > $$out/commit; \
	done
endef

crossings: crossings-blocks crossings-control crossings-restart crossings-doc

crossings-blocks: all
	$(call corner_runs,$(CROSSINGS),read_path_tt wake_tt snm sense,$(CROSSING_CORNERS),$(BUILD)/crossings,/blocks)

# the control blocks run last, on whatever the branch holds by then
crossings-control: all
	$(call corner_runs,$(CROSSINGS),control_tt,$(CROSSING_CORNERS),$(BUILD)/crossings,/control)

# The access bench's restarts into inverse data in one section, on the whole
# macro at 1.08 V where the precharge is weakest against the NMOS chain
crossings-restart: all
	$(call corner_runs,$(CROSSINGS_MACRO),access,$(RESTART_CORNERS),$(BUILD)/crossings,/restart)

crossings-doc:
	$(PYTHON) -m towerwordram.run_tables crossings $(CROSSINGS) $(CROSSINGS_MACRO) $(BUILD)/crossings doc/crossings.md

# ---------------------------------------------------------------- power-up, outside CI
POWERUP         := bench/block/powerup.toml
POWERUP_CORNERS := ss ff

powerup: all
	$(call corner_runs,$(POWERUP),powerup,$(POWERUP_CORNERS),$(BUILD)/powerup,)
	$(PYTHON) -m towerwordram.run_tables powerup $(POWERUP) $(BUILD)/powerup doc/powerup.md --corners $(POWERUP_CORNERS)

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- datasheet
# The tables of doc/datasheet.md come from the sign-off run in build/signoff
# (make signoff) and from the noise runs below. RUN names that run in the
# datasheet and the plots: make datasheet plots RUN="the CI run of abc1234".
.PHONY: datasheet sense-noise

RUN   ?= make signoff on $(shell git describe --always --dirty --abbrev=7)
NOISE := $(BUILD)/noise

# .noise runs without KLU, which bench/block/noise.toml leaves out
sense-noise:
	$(SIGNOFF) sim bench/block/noise.toml sense_noise --corner tt,ss,ff,sf,fs -j $(JOBS) --out $(NOISE)
	git describe --always --dirty --abbrev=7 > $(NOISE)/commit

datasheet: sense-noise
	$(PYTHON) -m towerwordram.datasheet --macro $(BUILD)/signoff/towerwordram/spec \
	  --core $(BUILD)/signoff/core/spec --noise $(NOISE) --run "$(RUN)" doc/datasheet.md

# ---------------------------------------------------------------- logic of twr_wake
# The stock OpenROAD flow places and routes the sequencer. Its final netlist
# is the one that the transistor benches simulate, and the flow bench reads
# this run's reports. The stamp is written only when every step passed.
FLOW_DIR     := $(BUILD)/flow
FLOW_STAMP   := $(FLOW_DIR)/done
FLOW_NETLIST := $(FLOW_DIR)/results/ihp-sg13g2/twr_wake/base/6_final.v
FLOW_INPUTS  := rtl/twr_wake.sv flow/run.sh flow/config.mk flow/constraint.sdc \
                flow/clock_gate.tcl flow/tracks.tcl flow/fastroute.tcl flow/corner_slack.tcl

.PHONY: flow logic
flow: $(FLOW_STAMP)

# reset test and the testbench around the model, as the logic bench runs them
logic: $(FLOW_STAMP)
	$(PYTHON) -m towerwordram.logic_bench

$(FLOW_STAMP): $(FLOW_INPUTS)
	flow/run.sh $(FLOW_DIR)
	touch $@

$(WAKE): $(FLOW_STAMP) towerwordram/wake_netlist.py
	$(PYTHON) -m towerwordram.wake_netlist --verilog $(FLOW_NETLIST) --out $@

# ---------------------------------------------------------------- model record, outside CI
# Seeded reads, writes, restarts and wake-ups on the real-number model,
# checked against a reference memory. doc/model_record.md takes the result,
# failures too.
MODEL_RECORD_SEED       ?= 1
MODEL_RECORD_OPERATIONS ?= 12000

.PHONY: model-record

model-record:
	$(PYTHON) -m towerwordram.model_record --seed $(MODEL_RECORD_SEED) --operations $(MODEL_RECORD_OPERATIONS) \
	  --out $(BUILD)/model_record doc/model_record.md
