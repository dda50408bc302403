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

RESULTS_TABLE

## 5. Sign-off

`signoff` is the project's sign-off tool, and the project needs it: CI runs
`signoff run` on each configuration in `signoff/`. Only a run whose last
line is SIGNOFF PASS is signed off. The present verdict is SIGNOFF OPEN,
because the rows and parts listed in `signoff/pending` are not met or not
built yet.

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
