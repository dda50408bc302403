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
wake-up sequencer is SystemVerilog, synthesised to sg13g2_stdcell and
simulated as the kit's transistor-level cells. Every figure below comes from
the schematic: the core is not drawn yet.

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
must be stable while WE is high. SLEEP must be high while VDD ramps up, may
rise only after ACT has ended with WE low, and accesses start after READY.

## 3. Operation

An edge on any address pin, either edge of WE, or the falling edge of HOLD
starts an ATD pulse. The pulse raises EQ, which turns the section word line
off, precharges the bit lines and opens the address latches once both
sections' word lines are low. EQ ends a decode time after the latches
opened. ACT then enables the section word line (the NOR of the main word
line and the section enable) and the sense amplifiers. The data latch is
transparent while ACT is high and EQ and ATD are low. A replica of the read
path ends ACT at about twice the access time, after which the word line and
the amplifiers are off and no DC path remains. A write holds the word line
on through WED, WE delayed past EQ. The D latch of each column closes on
the falling edge of WE, and D reaches it through a delay longer than that
closing path.

SLEEP turns the PMOS header off, discharges VDDP and clamps every word line
low while the cells keep their data on VDD. When SLEEP falls, the sequencer
counts gated CLK edges while HOLD keeps EQ on and the pulse generator in
reset. READY rises at the third rising CLK edge, and the falling edge of
HOLD starts a read of the address at the pins.

## 4. Results

Every figure below comes from one sign-off run (`signoff run
signoff/towerwordram.toml`, called by `.ci/run` in a fresh clone of the
sources as committed with "Cycle reads at 5 ns, the controller clock") on
the schematic, with
estimated wire loads and the PDK's junction areas. No figure is from an
extracted layout, since the core is not drawn yet. The table gives each row
of the specification, its limit, the corners it is judged at and the
figures of that run.

| Row | Limit | Corners | Figure (bench, corner) | Status |
|---|---|---|---|---|
| function_typical | 0 wrong bits | tt | 0 (pattern, tt) | met |
| function | 0 wrong bits | every corner | 0 at tt, ff, sf, fs; 360 of 384 at ss (pattern) | pending |
| access_time | at most 5 ns | ss, -40 and 105 C | 3.71 ns at -40 C, 3.87 ns at 105 C (access, ss) | met |
| pulse_ratio | 1.5 to 2.5 | every corner | 2.09 to 2.26 (access, all corners) | met |
| access_typical (stretch) | at most 3 ns | tt | 2.37 ns (access, tt) | met |
| read_energy | at most 12 pJ | tt | 5.24 pJ (read_power, tt) | met |
| idle_current | at most 5 uA | ff | 0.60 uA (read_power, ff) | met |
| sleep_current | at most 1 uA | ff | 0.099 uA (sleep, ff), pin currents included | met |
| sleep_current_hot (stretch) | at most 10 uA | ff, 105 C | 1.35 uA (sleep, ff 105 C) | met |
| wake_time | at most 25 ns | every corner | 10.6 to 11.5 ns, all corners and ff 105 C (sleep) | met |
| retention | 0 wrong bits | every corner | 0 at every corner (sleep) | met |
| read_snm | at least 80 mV | ss, 105 C, 40 samples | 188.5 mV least, 234.3 mV most (snm, ss 105 C) | met |
| sense_margin | at least 0 mV | ss, 40 samples | not built | pending |
| model_agreement | at most 10 % | every corner | not built | pending |
| logic_bench, logic_reset | 0 | tt | not built | pending |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | tt | not built | pending |

The project adds rows of its own for the restart cases of the access
bench.

| Row | Limit | Figure (access bench) | Status |
|---|---|---|---|
| restart_readback | 0 wrong bits | 0 at tt, ff, sf, fs; 64 at ss, -40 and 105 C | pending |
| restart_output | 0 extra output changes | 0 at every corner | met |
| normal_reads | 0 wrong bits | 0 at every corner | met |

The slow corner fails where reads are cycled every 5 ns. A read that
restarts an active one there must first turn the word line off and see
WLOFF before its address latches open, which adds about 1.3 ns, so it
reaches Q about 5.0 ns after its address edge against 3.71 ns for a read
from idle, and the check 0.25 ns before the next edge still sees the word
before. Both rows stay in `signoff/pending` until the shut-off handshake is
made shorter (design notes, section 11).

The plots below come from the same run at tt. The first shows a read of
word 31 after word 0, the second the wake-up with the address held at word 9.
They are drawn by `make plots` after a sign-off run.

![Read access at tt](doc/access_tt.png)

![Wake-up at tt](doc/wake_tt.png)

### 4.1 Simulation time

The table gives the time of each bench run in the same sign-off run, taken
from its files' times with eight runs sharing eight cores, so it is close
to the CPU time of one core. The pattern run is over the plan's 15 minutes
at every corner (`pattern_cpu_time` in `signoff/pending`). About 3,300 PSP
devices are evaluated at each of some 10,000 time points, and the benches
need Gear integration with steps under 50 ps to run through without a
"timestep too small" stop (design notes, section 8). The whole of `.ci/run`
took 47.5 minutes on eight cores (340 minutes of CPU), against the aim of
30.

| Bench | Simulated | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pattern | 480 ns | 34 min | 28 min | 38 min | 32 min | 28 min |
| access | 248 ns | 14 min | 12 min (also at -40 and 105 C: 12, 11) | 15 min | 13 min | 11 min |
| read_power | 210 ns | 9 min | | 9 min | | |
| sleep | 338 ns | 11 min | 11 min | 12 min (and 12 at 105 C) | 11 min | 11 min |
| snm | DC, 40 samples | | under 1 s a sample at 105 C | | | |

## 5. Sign-off

`signoff` is the project's sign-off tool, and the project needs it: CI runs
`signoff run` on each configuration in `signoff/`. Only a run whose last
line is SIGNOFF PASS is signed off. The recorded run ended SIGNOFF FAIL,
because the two rows that fail at ss (function and restart_readback) were
not yet on the pending list. They are listed now, so every item that failed
in that run stands in `signoff/pending`, and the run gives SIGNOFF OPEN
until those rows are met and the parts listed there are built.

## 6. Use

Two commands cover the usual work, from the repository's root.

| Command | What it does |
|---|---|
| `make pattern` | Simulates the whole macro at the typical corner and prints the read-back of every checked read |
| `make test` | Builds the generated views, runs the Icarus test of the sequencer and the pytest tests |

`make signoff` runs the whole sign-off, as CI does.

## 7. Repository

The folders hold one kind of source each.

| Folder | Content |
|---|---|
| spice/ | One block a file, top level towerwordram.sp |
| rtl/ | twr_wake.sv |
| bench/ | Whole-macro and cell benches, block benches in bench/block/ |
| tb/ | Icarus testbench of twr_wake |
| towerwordram/ | Python: stimulus, waveform figures, SNM, netlist generators |
| signoff/ | Configuration, locked limits, pending list |
| tests/ | pytest tests, own inputs in cases/ |
| doc/ | Design review table, design notes |

The tools are those of the machine: ngspice 45, Yosys with read_slang,
Icarus Verilog 13, Python 3 with NumPy and pytest. CI installs make, NumPy
and pytest itself.
