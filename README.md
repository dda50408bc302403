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
rises at the third rising CLK edge, and the falling edge of HOLD starts a
read of the address at the pins.

## 4. Results

Every figure below comes from one run of `.ci/run` in a fresh clone of the
sources as committed with "Design note 32 rewrapped" (3d4d45b), with an
empty HOME and CI=true. It took 36.5 minutes on eight cores and 247.1
CPU-minutes, and ended SIGNOFF PASS for the core and for the macro. An earlier
run on 88ca711, which differs only in documents, tests and Python that does
not change what is simulated, printed the same figures and Newton
iterations in 32.7 minutes and 220.9 CPU-minutes. The macro benches
simulate the extracted core (capacitance only) with the schematics of the
periphery and the OpenROAD flow's netlist of the sequencer, so signoff
labels their rows "met on the schematic". The sense bench is one bit's read
path from schematics, with the drawn core's extracted bit-line wiring (11.8
fF) as a load. The table gives each row of the specification, its limit,
the corners it is judged at and the figures of that run.

| Row | Limit | Corners | Figure (bench, corner) | Status |
|---|---|---|---|---|
| function_typical | 0 wrong bits | tt | 0 of 37 reads (pattern, tt) | met |
| function | 0 wrong bits | every corner | 0 at every corner (pattern) | met |
| access_time | at most 5 ns | ss, -40 and 105 C | 4.34 ns at -40 C, 4.43 ns at 105 C (access, ss) | met |
| pulse_ratio | 1.5 to 2.5 | every corner | 1.87 to 2.04 (access, every corner) | met |
| access_typical (stretch) | at most 3 ns | tt | 2.74 ns (access, tt) | met |
| read_energy | at most 12 pJ | tt | 5.67 pJ (read_power, tt) | met |
| idle_current | at most 5 uA | ff | 0.63 uA (read_power, ff) | met |
| sleep_current | at most 1 uA | ff | 0.123 uA (sleep, ff), pin currents included | met |
| sleep_current_hot (stretch) | at most 10 uA | ff, 105 C | 1.43 uA (sleep, ff 105 C) | met |
| wake_time | at most 25 ns | every corner | 12.2 to 15.6 ns, ss the longest (sleep) | met |
| retention | 0 wrong bits | every corner | 0 at every corner (sleep) | met |
| read_snm | at least 80 mV | ss, 105 C, 40 samples | 188.5 mV least, 234.3 mV most (snm, ss 105 C) | met |
| sense_margin | at least 0 mV | ss, 40 samples | 170.5 mV least, 247.1 mV most (sense, ss) | met |
| model_agreement | at most 10 % | every corner | 2.23 % (ff) to 4.55 % (ss) (model) | met |
| logic_bench | 0 failures | tt | 0 (logic) | met |
| logic_reset | 0 unknown outputs | tt | 0 (logic) | met |
| flow_violations | 0 | tt | 0 (flow) | met |
| flow_slack_slow | at least 0 ns | tt | 0.281 ns, hold (flow, slow Liberty corner) | met |
| flow_slack_fast | at least 0 ns | tt | 0.118 ns, hold (flow, fast Liberty corner) | met |

Every access figure is the worst of every checked read of the access
bench, each timed from its own last address edge: reads from idle,
restarted reads at the 5 ns read cycle, their read-backs and the glitch
reads. At ss the worst is a restarted read-back, which meets the design
target of 4.5 ns at both temperatures. The pattern and access decks use a
truncation tolerance (trtol) of 20 with their 50 ps step cap, which moved
the access figures at ss by under 10 ps (design notes, section 22). The
macro decks start from the set cells without an operating point (design
notes, section 25).

The model's figure is its access time against a short run of the whole
macro (two reads from idle) at the same corner, with its parameters measured
by the model bench's block decks at that corner. The model is 2.2 to 4.6 %
fast at every corner, mostly in its bit-line term (design notes, section
28). The flow's DRC runs the platform's KLayout deck with its chip-level
density rules off, since the sequencer is a block inside the macro. The
datasheet gives the model's parameters at every corner.

The project adds rows of its own, each judged at every corner of the bench
that prints it unless the table says otherwise.

| Row | Limit | Figure | Status |
|---|---|---|---|
| restart_readback | 0 wrong bits | 0 at every corner (access) | met |
| restart_output | 0 extra output edges | 0 at every corner (access) | met |
| normal_reads | 0 wrong bits | 0 at every corner (access) | met |
| glitch_readback | 0 wrong bits | 0 at every corner, nine glitches of 0.2 and 0.4 ns (access) | met |
| wake_output | 0 extra output edges | 0 at every corner (sleep) | met |
| sense_wrong_way | 0 reads | 0 in 40 samples at ss (sense) | met |
| sense_read_errors | 0 reads | 0 in 40 samples at ss (sense) | met |
| model_pulse_ratio | 1.5 to 2.5 | 1.98 to 2.12, the model's ACT width over its access time (model) | met |
| far_cell_split (core.toml) | at least 100 mV | 305 mV at ss, 687 mV at tt, 1117 mV at ff (core) | met |

The sense bench also prints the amplifier's offset, -47.5 to +38.1 mV over
the 40 samples at ss, which is above the plan's budget of 30 mV. The split
on the sense lines 0.4 ns after the word line crosses VDD/2 is 211 to
256 mV, so the margin holds. At the balance point the first stage's input
pair sits just inside the linear region at ss, -40 C (Vds - Vdsat of -132
to -24 mV), with a stage gain of 3.1 to 11.

The core is DRC clean in the PDK's KLayout decks (density and antenna rules
not run), matches its schematic in LVS (1,744 devices, 56 ports), and
measures 2,825.9 um2, which is 11.04 um2 a bit. The cell alone is 3.21 by
2.60 um. Its extracted wiring is 11.1 to 11.8 fF a bit line, 8.7 to 9.2 fF
a section word line and 3.6 to 3.7 fF a main word line. The sequencer
after the flow is 17 cells in 288 um2. The layout below is drawn by `make
layout-png`.

![Drawn core](doc/core_layout.png)

The plots below are drawn by `make plots` from the waveforms of the CI run
of 3d4d45b at tt. The first shows a read of word 31 after word 0, the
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
| `make crossings` | each block's shortest bench at 11 crossed corners | every row met (doc/crossings.md) |
| `make powerup` | header and sequencer while VDD ramps from 0 V under SLEEP, ss and ff | every row met (doc/powerup.md) |
| `make r3-sweep` | A and D edges from -0.3 to +0.5 ns around WE falling, ff and ss | 0 wrong bits (doc/r3_sweep.md) |
| `make m1-probe` | precharge against the section word lines in the pattern, sf and fs | no overlap; at most 98 mV on a word line at sf and 53 mV at fs while precharge is on (doc/m1_probe.md) |
| `make model-record` | 12,000 seeded writes, reads, restarts and wake-ups on the model, budget parameters | 0 failures in 8,938 checks (doc/model_record.md) |
| `make sense-noise` | .noise of the sense amplifier at the five corners, an estimate | 149 to 444 uV rms input noise (datasheet, section 8.4) |

The crossings and the power-up runs were rerun on the flow's netlist of the
sequencer, on "Merge the sequencer's flow, logic bench and reset test"
(81f00af). They name that commit marked dirty, because the power-up table
had just been rewritten beside it; no circuit or bench differed. The R3
sweep and the precharge probe ran on the circuits of the CI run of
6204663, whose periphery has not changed since; they simulated the
sequencer's earlier Yosys netlist, which differs from the flow's by four
clock-tree buffers on a clock that is static during writes and reads.

### 4.2 Simulation time

The table gives each bench's cost at each corner in the CI run of 3d4d45b,
as ngspice's rusage prints it (analysis time, accepted time points and
Newton iterations), with eight runs sharing eight cores. The model bench's
line adds its four decks. The sign-off's benches took 220.3 minutes of
analysis and the planted faults 12.9 more (the model bench again at five
corners, 9.5, and the sense bench's 40 samples, 3.4). The whole of
`.ci/run` took 247.1 CPU-minutes, against 200, and the pattern 17.2 to
19.7 minutes a corner, against 15. The run of 88ca711 made the same
iterations in 198.1 and 10.8 minutes, 220.9 CPU-minutes in all, with the
pattern at 14.8 to 17.2 minutes, so the cost of an iteration moved by
about 11 % between the two runs on this machine. Both figures stand in
`signoff/pending` (design notes, sections 18, 22 and 25). The access bench
runs twice at ss, -40 C, because the corner ss of pulse_ratio and the
-40 C of access_time are separate points.

| Bench | Corner | Runs | Analysis time (min) | Accepted points | Iterations |
|---|---|---|---|---|---|
| access | ff | 1 | 11.0 | 4819 | 25061 |
| access | fs | 1 | 9.3 | 4776 | 21575 |
| access | sf | 1 | 9.8 | 4779 | 22432 |
| access | ss | 1 | 9.8 | 4782 | 21882 |
| access | ss_temp_-40 | 1 | 10.4 | 4782 | 21882 |
| access | ss_temp_105 | 1 | 10.1 | 4777 | 21071 |
| access | tt | 1 | 10.7 | 4791 | 22694 |
| model | ff | 1 | 1.7 | 2557 | 12232 |
| model | fs | 1 | 1.8 | 2623 | 11224 |
| model | sf | 1 | 2.1 | 2632 | 13093 |
| model | ss | 1 | 2.1 | 2714 | 12276 |
| model | tt | 1 | 2.1 | 2596 | 14114 |
| pattern | ff | 1 | 19.7 | 7866 | 42962 |
| pattern | fs | 1 | 17.2 | 7801 | 37078 |
| pattern | sf | 1 | 18.0 | 7802 | 39026 |
| pattern | ss | 1 | 17.3 | 7801 | 37901 |
| pattern | tt | 1 | 18.3 | 7836 | 39689 |
| read_power | ff | 1 | 5.9 | 2653 | 13342 |
| read_power | tt | 1 | 5.5 | 2534 | 12829 |
| sense | ss | 40 | 3.1 | 26880 | 146335 |
| sleep | ff | 1 | 5.9 | 2956 | 13616 |
| sleep | ff_temp_105 | 1 | 5.8 | 2927 | 13455 |
| sleep | fs | 1 | 5.4 | 2753 | 12568 |
| sleep | sf | 1 | 5.8 | 2802 | 13243 |
| sleep | ss | 1 | 5.5 | 2750 | 12840 |
| sleep | tt | 1 | 5.9 | 2874 | 13510 |
| snm | ss_temp_105 | 40 | 0.1 | DC | 84162 |
| all | | 105 | 220.3 | | |

The core's bench took 0.5 minutes at each of its three corners, the flow
about 40 s on two threads, and the logic bench under a second.

## 5. Sign-off

`signoff` is the project's sign-off tool, and the project needs it: CI runs
`signoff run` on each configuration in `signoff/`. Only a run whose last
line is SIGNOFF PASS is signed off. Both configurations ended SIGNOFF PASS
in the CI run. The items of `signoff/pending` are the project's own and
outside signoff's checks: spare-row redundancy, which the specification
defers, and the two figures of the simulation budget above, which four
recorded attempts have not met.

Four planted faults are [[fault]] entries, each caught in the CI run. In
the core's configuration a bit line contact left out of two cells of
column 3 is caught by LVS. In the macro's, the read multiplexer device of
BLB in section 0 gated by the other section's select is caught by
sense_margin (-66 to -18.6 mV over the 40 samples), the six
replica gate loads of the timing block drawn at 0.6 um instead of 1.6 um
are caught by model_pulse_ratio (1.20 to 1.27 at the five corners), and a
wake count that takes READY one CLK edge early is caught by logic_bench
(14 failures).

## 6. Use

Two commands cover the usual work, from the repository's root. Both install
the Python packages that they use (NumPy, pytest, klayout) with pip first.

| Command | What it does |
|---|---|
| `make pattern` | Simulates the whole macro at the typical corner and prints the read-back of every checked read |
| `make test` | Builds the generated views (the sequencer through the OpenROAD flow, about 40 s, and the core's GDS), runs the Icarus test of the sequencer and the pytest tests |

Further targets are listed below.

| Command | What it does |
|---|---|
| `make signoff` | The whole sign-off, as CI runs it |
| `make flow` | The sequencer through the stock OpenROAD flow into build/flow |
| `make logic` | The reset test and the testbench around the model |
| `make model-record` | 12,000 seeded operations on the model against a reference memory |
| `make datasheet`, `make plots` | Tables and plots of the datasheet from the sign-off run in build/signoff (plots install matplotlib) |
| `make crossings`, `make powerup`, `make r3-sweep`, `make m1-probe` | The runs outside CI of section 4.1 |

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
