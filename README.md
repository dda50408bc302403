<!-- ---------------------------------------------------------------------
     README.md  Towerwordram datasheet and build notes
     --------------------------------------------------------------------- -->

# Towerwordram

Towerwordram is a 256-bit asynchronous SRAM hard macro, 32 words by 8 bits,
for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C). It holds the
compensation and duty tables of a multi-phase buck controller, which reads
them every switching cycle, so the macro draws current only while it
senses. It uses the dynamic double word line, address transition detection
and automatic power down of the 256 kbit CMOS RAM of Sakurai et al.
("A Low Power 46 ns 256 kbit CMOS Static RAM with Dynamic Double Word Line",
IEEE Journal of Solid-State Circuits, 1984, section III).

All circuits are hand-written SPICE subcircuits on the PDK's devices. The
wake-up sequencer is SystemVerilog, placed and routed in sg13g2_stdcell by
the kit's stock OpenROAD flow, and the macro benches simulate the flow's
final netlist as the kit's transistor-level cells. The core (the 16 x 16
array with its section gates and precharge), the row decoder and the eight
read paths (each bit's column multiplexer, write driver, sense amplifier,
data latch and output driver) are drawn, and every macro bench simulates
their extracted netlists (capacitance only). The control path (address
latches, section select, ATD and timing) and the power header are
simulated from their schematics with estimated wire loads; they are drawn
next, with the top-level assembly and its abstract. A real-number
SystemVerilog model (model/towerwordram.sv) gives firmware teams the
macro's timing, energy and currents, with its parameters taken from block
benches at each corner. The datasheet is doc/datasheet.md.

## 1. Block diagram

The diagram shows the blocks and their main signals.

```
            A[4:0]  WE  D[7:0]                      SLEEP   CLK
              |      |     |                          |       |
      +-------+------+-----|--------+            +----+----+  |
      | twr_atd: edge detectors,    |            |twr_header|  |
      | ATD pulse, WED              |            | VDDP     |  |
      +------+-------------+--------+            +----------+  |
             | ATD         | WED                 +-------------+-+
      +------v-------------v--------+   HOLD     | twr_wake:     |
      | twr_timing: EQ, ACT (replica|<-----------| NAND2 gate,   |
      | delay), WLEN, SAE, LE       |            | synchroniser, |
      +--+-----------+--------------+            | READY         |
         | EQ        | WLEN                      +-------+-------+
  +------v------+ +--v----------------+                  | READY
  | twr_address | | twr_section_select|--PRE_B, RSEL_B,  |
  | _latch      | | SEC_B[1:0], WLOFF |  WSEL            |
  +--+---+------+ +--+----------------+                  |
     |   | AL4       | SEC_B                             |
  +--v---v-------+  +v---------------------------------+ |
  | twr_row_     |  | twr_core: 16 x 16 cells,         | |
  | decoder      |->| 32 section NOR gates (SWL),      | |
  | MWL_B[15:0]  |  | precharge, word-line clamps      | |
  +--------------+  +--+-------------------------------+ |
                       | BL, BLB (2 sections x 8)        |
                    +--v-------------------------------+ |
                    | per bit: twr_column (mux, D      | |
                    | latch, write driver), twr_sense_ | |
                    | amp, twr_data_latch,             |<+
                    | twr_output_driver --------------------> Q[7:0], READY
                    +----------------------------------+
```

## 2. Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| A[4:0] | input | Word address. A[3:0] selects the row, A[4] the section |
| D[7:0] | input | Write data, taken at the falling edge of WE |
| WE | input | Write enable, active high. The addressed word is written while WE is high |
| SLEEP | input | Power-down, active high, asynchronous |
| CLK | input | Bench clock for the wake-up count, 200 MHz, may run at all times |
| Q[7:0] | output | Latched read data, low while READY is low |
| READY | output | High when the macro may be accessed |
| VDD, VSS | supply | 1.08 to 1.32 V |

A, D and WE may change on one edge of a synchronous controller. The address
must be stable while WE is high. The read cycle time is 5 ns, so a
controller on a 200 MHz clock may read on every edge, and a read may restart
one that is still active. SLEEP must be high while VDD ramps up, may
rise only after ACT has ended with WE low, and accesses start after READY.

## 3. Operation

An edge on any address pin, either edge of WE, or the falling edge of HOLD
starts an ATD pulse. Each address bit's detector compares the pin with the
delayed copy that reaches its address latch, and every pin edge also holds
ATD for about that delay, so ATD lasts until the last address value has
reached the latches. The pulse raises EQ, which raises both section enables
SEC_B, turns the section word lines off and starts the bit-line precharge.
The address latches open as soon as both SEC_B are high, so the decode runs
while the bit lines are precharged. EQ ends when ATD has ended, a decode
time has passed since the latches opened and both precharges are on. ACT
then enables the section word line (the NOR of the main word line and the
section enable) and the sense amplifiers. The data latch is transparent
while ACT is high and EQ and ATD are low. A replica of the read path ends
ACT at about twice the access time, after which the word line and the
amplifiers are off and no DC path remains. A write holds the word line on
through WED, WE delayed past EQ. The D latch of each column closes on the
falling edge of WE, and D reaches it through a delay longer than that
closing path.

SLEEP turns the PMOS header off, discharges VDDP and clamps every word line
low while the cells keep their data on VDD. When SLEEP falls, the sequencer
counts gated CLK edges while HOLD keeps EQ on and the pulse generator in
reset. The data latches are cleared until READY and the sense amplifiers'
output latches under HOLD, so Q stays 0 until the first read lands. READY
rises at the third rising CLK edge after SLEEP falls, or at the second when
SLEEP falls while CLK is high, and the falling edge of HOLD starts a read of
the address at the pins.

## 4. Results

Every figure below comes from one run of `.ci/run` in a fresh clone of the
sources as committed with "Pending: budget and access design target with
their best figures and attempts" (4459ffe), with an empty HOME and CI=true.
It took 32.1 minutes on eight cores and 218.1 CPU-minutes, and all four
configurations ended SIGNOFF PASS: the core, the read path, the row decoder
and the macro. The macro benches simulate the extracted core, row decoder
and eight read paths (capacitance only), the schematics of the control path
(address latches, section select, ATD, timing) and the header, and the
OpenROAD flow's netlist of the sequencer. Because the control blocks are
still schematics, signoff labels the macro's rows "met on the schematic".
The sense bench is the extracted read path of bit 0, with the drawn core's
extracted bit-line wiring (11.8 fF) as a load. The read cycle time is
5 ns: the pattern and the access bench read at that cycle, and their
restarted reads are timed like every other read. The table gives each row
of the specification, its limit, the corners it is judged at, the figures
of that run and what they were simulated on: "drawn blocks extracted (C)"
means the core, row decoder and read paths from their capacitance-only
extraction, with the control path and header from schematics and the
sequencer from the flow's netlist.

| Row | Limit | Corners | Figure (bench, corner) | Simulated on | Status |
|---|---|---|---|---|---|
| function_typical | 0 wrong bits | tt | 0 of 36 reads (pattern, tt) | drawn blocks extracted (C), control path schematic | met |
| function | 0 wrong bits | every corner | 0 at every corner (pattern) | drawn blocks extracted (C), control path schematic | met |
| access_time | at most 5 ns | ss, -40 and 105 C | 4.33 ns at -40 C, 4.50 ns at 105 C (access, ss) | drawn blocks extracted (C), control path schematic | met |
| pulse_ratio | 1.5 to 2.5 | every corner | 1.81 to 2.02 (access, every corner) | drawn blocks extracted (C), control path schematic | met |
| access_typical (stretch) | at most 3 ns | tt | 2.81 ns (access, tt) | drawn blocks extracted (C), control path schematic | met |
| read_energy | at most 12 pJ | tt | 8.97 pJ (read_power, tt) | drawn blocks extracted (C), control path schematic | met |
| idle_current | at most 5 uA | ff | 0.737 uA (read_power, ff) | drawn blocks extracted (C), control path schematic | met |
| sleep_current | at most 1 uA | ff | 0.218 uA (sleep, ff), pin currents included | drawn blocks extracted (C), control path schematic | met |
| sleep_current_hot (stretch) | at most 10 uA | ff, 105 C | 1.48 uA (sleep, ff 105 C) | drawn blocks extracted (C), control path schematic | met |
| wake_time | at most 25 ns | every corner | 14.5 to 18.2 ns, ss the longest (sleep) | drawn blocks extracted (C), control path schematic | met |
| retention | 0 wrong bits | every corner | 0 at every corner (sleep) | drawn blocks extracted (C), control path schematic | met |
| read_snm | at least 80 mV | ss, 105 C, 40 samples | 188.5 mV least, 234.3 mV most (snm, ss 105 C) | cell schematic | met |
| sense_margin | at least 0 mV | ss, 40 samples | 147.6 mV least, 228.1 mV most (sense, ss) | read path of bit 0 extracted (C) | met |
| model_agreement | at most 10 % | every corner | 4.33 % to 6.89 % (ss) (model) | block decks and a macro run, drawn blocks extracted (C) | met |
| logic_bench | 0 failures | tt | 0 (logic) | RTL, model and flow netlist in Icarus | met |
| logic_reset | 0 unknown outputs | tt | 0 (logic) | RTL and flow netlist in Icarus | met |
| flow_violations | 0 | tt | 0 (flow) | routed sequencer | met |
| flow_slack_slow | at least 0 ns | tt | 0.281 ns, hold (flow, slow Liberty corner) | routed sequencer | met |
| flow_slack_fast | at least 0 ns | tt | 0.118 ns, hold (flow, fast Liberty corner) | routed sequencer | met |

Every access figure is the worst of every checked read of the access
bench, each timed from its own last address edge: reads from idle,
restarted reads at the 5 ns read cycle, their read-backs and the glitch
reads. At ss the worst is a restarted read-back. At 105 C it is 4.504 ns,
4 ps over the design target of 4.5 ns that leaves room for the control
path's extraction; the target stands in `signoff/pending` with its three
attempts (design notes, sections 35 to 37). The wake time is the later of
two wake-ups of the sleep bench, SLEEP falling just after CLK falls (the
latest READY of the cycle) and just before CLK rises. Read energy, idle and
sleep currents and the model's error moved by more than 5 % when the read
paths and decoder were drawn; design notes, section 40, gives the split of
the energy and the causes found. The pattern and access decks use a
truncation tolerance of 20 with their 50 ps step cap (design notes,
section 22), and the macro decks start from the set cells without an
operating point (section 25).

The model's figure is its access time against a short run of the whole
macro (two reads from idle) at the same corner, with its parameters measured
by the model bench's block decks at that corner. The model is 4.3 to 6.9 %
fast at every corner, mostly in its bit-line term (design notes, sections
28 and 40). The flow's DRC runs the platform's KLayout deck with its
chip-level density rules off, since the sequencer is a block inside the
macro. The datasheet gives the model's parameters at every corner.

The project adds rows of its own, each judged at every corner of the bench
that prints it unless the table says otherwise.

| Row | Limit | Figure | Simulated on | Status |
|---|---|---|---|---|
| restart_readback | 0 wrong bits | 0 at every corner (access) | drawn blocks extracted (C), control path schematic | met |
| restart_output | 0 output edges beyond the interrupted word, then the new word | 0 at every corner (access) | drawn blocks extracted (C), control path schematic | met |
| normal_reads | 0 wrong bits | 0 at every corner (access) | drawn blocks extracted (C), control path schematic | met |
| glitch_readback | 0 wrong bits | 0 at every corner, nine glitches of 0.2 and 0.4 ns (access) | drawn blocks extracted (C), control path schematic | met |
| wake_output | 0 extra output edges | 0 at every corner (sleep) | drawn blocks extracted (C), control path schematic | met |
| sense_wrong_way | 0 reads | 0 in 40 samples at ss (sense) | read path of bit 0 extracted (C) | met |
| sense_read_errors | 0 reads | 0 in 40 samples at ss (sense) | read path of bit 0 extracted (C) | met |
| sense_split | at least 150 mV | 170.9 to 236.6 mV in 40 samples at ss (sense) | read path of bit 0 extracted (C) | met |
| sense_split_four | at least 150 mV | 170.9 to 218.5 mV in 4 samples at ss (sense), for the planted read-mux fault | read path of bit 0 extracted (C) | met |
| model_pulse_ratio | 1.5 to 2.5 | 2.00 to 2.16, the model's ACT width over its access time (model) | block decks, drawn blocks extracted (C) | met |
| model_pulse_ratio_typical | 1.5 to 2.5 | 2.10 at tt (model), for the planted replica fault | block decks, drawn blocks extracted (C) | met |
| far_cell_split (core.toml) | at least 100 mV | 309 mV at ss, 692 mV at tt, 1104 mV at ff (core, extracted core alone) | core extracted (C) | met |
| read_path_delay (read_path.toml) | at most 1.6 ns | 1.458 ns at ss, SAE to Q with 100 mV held at the multiplexer (read_path, extracted cell) | read path extracted (C) | met |
| decode_delay (row_decoder.toml) | at most 0.51 ns | 0.309 ns at ss, latched address bit to the farthest main word line (row_decoder, extracted decoder) | decoder extracted (C) | met |
| decode_wrong_lines (row_decoder.toml) | 0 | 0 at tt, ss and ff (row_decoder, extracted decoder) | decoder extracted (C) | met |

The sense bench also prints the amplifier's offset, -60.1 to +24.9 mV over
the 40 samples at ss, above the plan's budget of 30 mV; the split of 170.9
mV or more keeps the margin. The input pairs' least drain-source voltage at
the balance point is 67 to 176 mV, with a first-stage gain of 4.1 to 11.1.
In one of the 40 samples the losing detector of the amplifier crossed half
the supply in a read (amplifier_wrong_way up to 1, the losing output down
to 164 mV) while the data latch held the right value; design notes,
section 36, keeps it as an open finding.

Three blocks are drawn, each DRC clean in the PDK's KLayout decks (density
and antenna rules not run) and matched in LVS in its own configuration:

| Block | Outline (um) | Area (um2) | LVS | Extracted in |
|---|---|---|---|---|
| Core (16 x 16 cells, section gates, precharge, bit-line channel to the read paths) | 63.07 x 64.87 | 4,091.0 | 1,744 devices, 56 ports | every macro bench, core bench |
| Row decoder (16 main word-line drivers on the 2.60 um row pitch) | 24.85 x 43.40 | 1,078.5 | 112 devices, 26 ports | every macro bench, row_decoder bench |
| Read path of one bit (multiplexer, write driver, sense amplifier, data latch, output driver), eight of them | 7.80 x 64.80 | 505.4 each | 100 devices, 19 ports | every macro bench, sense and read_path benches |

The cell alone is 3.21 by 2.60 um. The sequencer after the flow is 17
cells in 288 um2. The control path and header are not drawn, so the
macro's area is not known yet. The pictures below are drawn by `make
layout-png` and `make floorplan-png`: the core, and the core with the
decoder at its left and the read paths below it.

![Drawn core](doc/core_layout.png)

![Core, row decoder and read paths](doc/floorplan.png)

The plots below are drawn by `make plots` from the waveforms of the CI run
of 4459ffe at tt. The first shows a read of word 31 after word 0, the
second the wake-up. The datasheet (doc/datasheet.md) holds the electrical
tables at every corner, the timing table, the supply current through a
read, the butterfly curves and the sense amplifier's noise estimate.

![Read access at tt](doc/access_tt.png)

![Wake-up at tt](doc/wake_tt.png)

### 4.1 Runs outside CI

Six make targets run sweeps and records that CI does not hold. Each writes
its table into doc/, failures too.

| Target | What it runs | Result |
|---|---|---|
| `make crossings` | each block's shortest bench at 11 crossed corners, and the whole macro's access bench (restarts into inverse data in one section) at sf and fs, 1.08 V, -40 and 105 C | every row met; worst access of the macro 3.47 to 3.74 ns (doc/crossings.md) |
| `make powerup` | header and sequencer while VDD ramps from 0 V under SLEEP, ss and ff | every row met (doc/powerup.md) |
| `make r3-sweep` | A and D edges from -0.3 to +0.5 ns around WE falling, ff and ss | 0 wrong bits (doc/r3_sweep.md) |
| `make m1-probe` | precharge against the section word lines in the pattern, sf and fs | no overlap; at most 98 mV on a word line at sf and 53 mV at fs while precharge is on (doc/m1_probe.md) |
| `make model-record` | 12,000 seeded writes, reads, restarts and wake-ups on the model, budget parameters | 0 failures in 8,938 checks (doc/model_record.md) |
| `make sense-noise` | .noise of the sense amplifier schematic at the five corners, an estimate | 142 to 942 uV rms input noise (datasheet, section 8.4) |

The crossings ran on the sources of this run's circuits: the block and
control groups on 2f1f41e, 5937a94 and 69797db (marked dirty where design
notes, the README or the datasheet generator were being edited beside
them), the macro's restart group on 287581f, each with the core, decoder
and read paths extracted where the configuration draws them. The noise
estimate ran on f45b881. The power-up runs ran on "Merge the sequencer's
flow, logic bench and reset test" (81f00af); the header and sequencer have
not changed since. The R3 sweep and the precharge probe ran on the
circuits of the CI run of 6204663, before the read paths and the decoder
were drawn, and were not rerun on the drawn blocks.

### 4.2 Simulation time

The table gives each bench's cost at each corner in the CI run of 4459ffe,
as ngspice's rusage prints it (analysis time, accepted time points and
Newton iterations), with eight runs sharing eight cores. The model bench's
line adds its four decks. The sign-off's benches took 200.2 minutes of
analysis. The whole of `.ci/run` took 218.1 CPU-minutes, against the
budget of 180, and no simulation took more than 25 minutes (the pattern at
ff, the longest, 19.9). One iteration of the pattern at tt cost 30.4 ms
(18.9 minutes for 37,312 iterations). The CI run of 248bb71 on the same
machine made the same iterations in 175.0 minutes of analysis and 189.3
CPU-minutes in all (26.4 ms an iteration of the pattern at tt), so the cost
of an iteration moved by about 14 % between the two runs; 189.3 is the
best figure. A last CI run, of e5ecc9a (documents, a test and the pending
list changed since 4459ffe), exited 0 with all four configurations SIGNOFF
PASS in 32.1 minutes and 216.6 CPU-minutes, 197.8 of them ngspice analysis
for the same iterations (the pattern at tt 18.0 minutes). The CI run of
43b1b40 (documents and a datasheet label changed since e5ecc9a) exited 0
with all four configurations SIGNOFF PASS in 31.0 minutes and 211.4
CPU-minutes for the same iterations. The budget stands in `signoff/pending` with its attempts
(design notes, sections 18, 22, 25 and 39). signoff runs the access bench
twice at ss, -40 C, because the corner ss of pulse_ratio and the -40 C of
access_time are separate points.

| Bench | Corner | Runs | Analysis time (min) | Accepted points | Iterations |
|---|---|---|---|---|---|
| access | ff | 1 | 8.5 | 3448 | 16798 |
| access | fs | 1 | 7.7 | 3422 | 14931 |
| access | sf | 1 | 7.7 | 3422 | 15383 |
| access | ss | 1 | 7.8 | 3426 | 15157 |
| access | ss_temp_-40 | 1 | 7.5 | 3426 | 15157 |
| access | ss_temp_105 | 1 | 7.4 | 3422 | 14614 |
| access | tt | 1 | 8.0 | 3429 | 15612 |
| model | ff | 1 | 2.1 | 2548 | 10664 |
| model | fs | 1 | 2.2 | 2618 | 10253 |
| model | sf | 1 | 2.3 | 2626 | 10707 |
| model | ss | 1 | 2.3 | 2707 | 10759 |
| model | tt | 1 | 2.2 | 2589 | 10668 |
| pattern | ff | 1 | 19.9 | 7562 | 40749 |
| pattern | fs | 1 | 17.1 | 7486 | 35225 |
| pattern | sf | 1 | 18.5 | 7486 | 36915 |
| pattern | ss | 1 | 18.2 | 7486 | 36231 |
| pattern | tt | 1 | 18.9 | 7494 | 37312 |
| read_power | ff | 1 | 4.3 | 1787 | 8923 |
| read_power | tt | 1 | 4.2 | 1702 | 8413 |
| sense | ss | 40 | 4.6 | 26880 | 142535 |
| sleep | ff | 1 | 4.8 | 1967 | 10068 |
| sleep | ff_temp_105 | 1 | 5.0 | 1921 | 9893 |
| sleep | fs | 1 | 4.5 | 1750 | 8503 |
| sleep | sf | 1 | 4.8 | 1787 | 9144 |
| sleep | ss | 1 | 4.6 | 1730 | 8753 |
| sleep | tt | 1 | 5.0 | 1854 | 9525 |
| snm | ss_temp_105 | 40 | 0.1 | DC | 84162 |
| all | | 105 | 200.2 | | |

The planted faults took 144 s of wall time in the macro's sign-off (the
sense bench's four samples, the model bench at tt and the logic bench).
The spec checks of the core's, read path's and decoder's configurations
took 44, 5 and 22 s of wall time, and the flow about 40 s on two threads.

## 5. Sign-off

`signoff` is the project's sign-off tool, and the project needs it: CI runs
`signoff run` on each configuration in `signoff/`. Only a run whose last
line is SIGNOFF PASS is signed off. All four configurations ended SIGNOFF
PASS in the CI run. The items of `signoff/pending` are the project's own
and outside signoff's checks: spare-row redundancy, which the specification
defers; the CI budget of 180 CPU-minutes (best 189.3); and the access
design target of 4.5 ns at ss (4.504 ns at 105 C), each with its recorded
attempts.

Five planted faults are [[fault]] entries, each caught in the CI run. In
the core's configuration a bit-line contact left out of two cells of
column 3 is caught by LVS, and in the read path's the via that joins the
drain of a sense amplifier's first-stage tail device to its tail line, left
out, is caught by LVS. In the macro's, the read multiplexer device of BLB
in section 0 gated by the other section's select, in the schematic and the
drawing alike, is caught by sense_split_four (35.98 to 50.61 mV on the
sense lines in the four samples, against 150); the six replica gate loads
of the timing block drawn at 0.6 um instead of 1.6 um are caught by
model_pulse_ratio_typical (1.27 at tt); and a wake count that takes READY
one CLK edge early is caught by logic_bench (14 failures).

## 6. Use

Two commands cover the usual work, from the repository's root. Both install
the Python packages that they use (NumPy, pytest, klayout) with pip first.

| Command | What it does |
|---|---|
| `make pattern` | Simulates the whole macro at the typical corner and prints the read-back of every checked read |
| `make test` | Builds the generated views (the sequencer through the OpenROAD flow, about 40 s, and the GDS of the core, the row decoder and the read path), runs the Icarus test of the sequencer and the pytest tests |

Further targets are listed below.

| Command | What it does |
|---|---|
| `make signoff` | The whole sign-off, as CI runs it |
| `make flow` | The sequencer through the stock OpenROAD flow into build/flow |
| `make logic` | The reset test and the testbench around the model |
| `make model-record` | 12,000 seeded operations on the model against a reference memory |
| `make datasheet`, `make plots` | Tables and plots of the datasheet from the sign-off run in build/signoff (plots install matplotlib) |
| `make crossings`, `make powerup`, `make r3-sweep`, `make m1-probe`, `make sense-noise` | The runs outside CI of section 4.1 |
| `make gds`, `make layout-png`, `make floorplan-png` | The drawn blocks' GDS, and the pictures of section 4 |

## 7. Repository

The folders hold one kind of source each.

| Folder | Content |
|---|---|
| spice/ | One block a file, top level towerwordram.sp |
| rtl/, model/ | twr_wake.sv, the real-number model and its budget parameters |
| flow/ | The OpenROAD flow script, configuration and constraints of twr_wake |
| layout/ | The klayout.db scripts of the core, the row decoder and the read path, their shared layer map and pen (pen.py), and the scripts of the pictures |
| bench/ | Whole-macro, cell, sense and core benches, model decks in bench/model/, block benches in bench/block/ |
| tb/ | Icarus testbenches of twr_wake and of the model, the reset test and the model record |
| towerwordram/ | Python: stimulus, waveform figures, SNM, sense, model bench, logic and flow reports, probes, run tables, datasheet, netlist generators |
| signoff/ | Configurations, locked limits, pending list |
| tests/ | pytest tests, own inputs in cases/, planted faults in faults/ |
| doc/ | Datasheet, model description and record, design review table, design notes, run tables, plots |

The tools are those of the machine: ngspice 45, Yosys with read_slang,
OpenROAD with the flow scripts in $FLOW_HOME, Icarus Verilog 13, KLayout,
Magic and Netgen (through signoff), Python 3 with NumPy, pytest and
klayout. CI installs make, NumPy, pytest and klayout itself.
