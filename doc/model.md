<!-- ---------------------------------------------------------------------
     model.md  Real-number model of the macro and its bench
     --------------------------------------------------------------------- -->

# Towerwordram real-number model

model/towerwordram.sv is the macro's real-number SystemVerilog model, for
firmware and logic simulation. It has the macro's pins, instances the
sequencer RTL (rtl/twr_wake.sv) as `wake` for READY and HOLD, and times
every access from its edge by the access equation of the plan:

    t_access = t_ATD + max(t_EQ, t_decode) + t_SWL + C_BL x dV_sense / I_cell + t_sense + t_out

A read whose edge comes while the word line of the read before is still on
waits for the shut-off handshake and adds t_restart. The model is compiled
with `iverilog -g2012` together with rtl/twr_wake.sv and the PDK's
standard-cell Verilog, since the sequencer's clock gate is the kit's NAND2.

## 1. Figures

The model publishes the following reals at its top level.

| Name | Meaning |
|---|---|
| t_access_ns | Access time of the last access, from its own edge |
| act_width_ns | ACT width of the last access |
| wake_ns | SLEEP falling to the first word on Q after READY |
| energy_pj | Supply energy of every access so far |
| supply_ua | Idle current, or power-down current while SLEEP is high |

## 2. Parameters

The parameters are read at time 0 from the file named by the plusarg
`+towerwordram_params=PATH`, one `name value` pair a line, with `#`
comments. A missing file, a missing, repeated or unknown name, a value that
is not a decimal number or one out of range stops the simulation with
`$fatal`. model/budget.params holds the plan's budget, which gives 3.5 ns,
and the model bench writes a file at each corner. The table gives every
parameter and the edges between which the model bench measures it, each at
half the supply.

| Parameter | Term | Deck | Measured from, to |
|---|---|---|---|
| t_atd_ns | t_ATD | read_path.sp | address pin, ATD rising |
| t_eq_ns | t_EQ | read_path.sp | ATD rising, EQ falling, for WE rising alone, where the decode timer releases EQ |
| t_decode_ns | t_decode | read_path.sp | ATD rising, EQ falling, for an address edge (latch input delay, compare and release) |
| t_swl_ns | t_SWL | read_path.sp | EQ falling, section word line rising |
| c_bl_ff | C_BL | cell.sp | a 5 uA test current for 0.5 ns against the fall of BL, multiplexer, sense line and amplifier inputs included |
| dv_sense_mv | dV_sense | | 100 mV, set |
| i_cell_ua | I_cell | cell.sp | current into BL of a cell holding 0, word line and bit lines at VDD |
| t_sense_ns | t_sense | read_path.sp | bit lines split by dV_sense, sense amplifier output |
| t_out_ns | t_out | read_path.sp | sense amplifier output, Q into the next-stage load |
| t_restart_ns | t_restart | read_path.sp | access of a read 5 ns after the one before, less that of the same transition from idle, at least 0 |
| t_hold_ns | | read_path.sp | HOLD falling, EQ falling, the read after wake-up |
| t_act_ns | | read_path.sp | ACT width of a read from idle |
| t_write_ns | | read_path.sp | section word line rising, written cell node |
| e_access_pj | | read_path.sp | supply charge of one read cycle times VDD, bit 0 counted eight times |
| i_idle_ua | | read_path.sp | supply current 3 ns after the precharge of the read before is back on, cells of one column counted sixteen times |
| i_sleep_ua | | sleep.sp | header, sequencer, output drivers and cells of one column counted sixteen times, in power-down with CLK at 200 MHz |

Every time term is the worst of two reads from idle in read_path.sp, from
word 10 to word 5 and back, which move A0 to A3 and every bit of Q.

## 3. Behaviour

The model follows the circuit where a testbench can see it. Q is 0 while
READY is low, because the output drivers gate Q with READY and the data
latches are cleared under HOLD. When HOLD falls, a read of the address at
the pins starts, and Q takes its word t_hold_ns plus the path from the
word line on.

After READY every address edge with WE low starts a read. Q keeps the old
word and takes the new one at the access time from the last edge. An edge
during EQ only extends it. An edge while the word line of the read before
is on, or within t_restart_ns of the end of its ACT, adds t_restart_ns. The
data latch closes on the raw ATD pulse, so a pending read whose sense
output switched before the new edge's ATD still reaches Q, one whose sense
output had not yet moved never does, and within half of t_out_ns of it the
bits that differ are unknown until the new word.

WE rising is an access edge like an address edge. The word line stays on
through WED while WE is high and the sense amplifiers read the driven bit
lines, so Q shows D from the access time after WE rises (in read_path.sp
at tt, Q rose 2.41 ns after WE). The word takes D as it was just before WE
falls. WE falling starts a read of the same word through the shut-off
handshake, which starts at the edge, because WED falls with WE.

The table lists the cases in which the model gives an unknown word, since
the circuit gives no valid one.

| Case | Model |
|---|---|
| Word never written since power-up, or A unknown at an edge | Read gives x |
| WE falls before EQ, t_swl_ns and t_write_ns of its write have passed | Written word becomes x |
| A moves while WE is high after the write's EQ has ended | Old and new word become x |
| SLEEP rises while WE is high, or during ACT | Word written or read becomes x |
| The data latch closes within t_out_ns / 2 of the sense output switching | Bits that change are x until the next word |
| VDD or VSS not at 1 and 0 | Q and every word become x |

## 4. Model bench

The bench `model` of signoff/towerwordram.toml runs
`python3 -m towerwordram.model_bench` at each corner. The driver runs the
decks of bench/model in the run's folder on the cells that signoff
supplies, writes towerwordram.params there, runs the model in Icarus on
the reads of a short whole-macro run, runs that run in ngspice, and prints
the figures. Any failed run or unread figure ends it with a non-zero
status. The table lists the decks.

| Deck | Circuit | Gives |
|---|---|---|
| read_path.sp | header, address latch, row decoder, section select, ATD and timing, two section gates, one column, sense amplifier, data latch and output driver of bit 0, the loads of the other bits | every time term but C_BL and I_cell, ACT width, energy, idle current |
| cell.sp | one column with its multiplexer and sense amplifier, one cell | C_BL, I_cell |
| sleep.sp | header, sequencer, output drivers, one column | power-down current |
| macro.sp | whole macro, extracted core | access and ACT width of two reads from idle after wake-up |

The bit lines and section word lines of read_path.sp, cell.sp and sleep.sp
carry the wiring of the extracted core, the largest bit line (11.8 fF) and
section word line (9.2 fF), which the driver reads from the core's netlist.
VDDP comes through the real header, since VDDP drooped by about 50 mV
during a read of the macro at tt, and with an ideal VDDP the access of
read_path.sp was 4 % shorter than the macro's. The whole-macro run wakes
the macro with four CLK edges 1 ns apart, so READY comes at about 3 ns,
then reads word 5 and word 10 from idle. The model reads the same words with its edges at the pin crossings
of that run.

The figure access_error_pct is the largest error of the model's access
time against the transistors' over those reads, held to 10 % by
model_agreement. The row model_pulse_ratio holds the model's ACT width over
its access time to the specification's 1.5 to 2.5, because the agreement
row compares access times alone and a fault in the replica chain moves the
model's ACT width with the transistors'. The planted fault
replica_capacitors_narrow (tests/faults/) draws the six gate capacitors of
the replica chain at 0.60 um instead of 1.60 um. On a patched copy the
bench gave a model pulse ratio of 1.25 at tt and at ss, while
model_agreement still passed (3.0 % and 4.3 %).

The table gives the figures of one run of
`signoff sim signoff/towerwordram.toml model --corner C` at each corner, on
commit e9a9518, two runs at a time on a shared machine. The access times
are the worst of the two reads, the CPU time is that of every simulation
of the bench (ngspice and Icarus), and the last two columns are ngspice's
accepted time points and Newton iterations of the whole-macro run.

| Corner | Model access (ns) | Transistors (ns) | Error (%) | ACT, model and transistors (ns) | Model pulse ratio | CPU (s) | Points | Iterations |
|---|---|---|---|---|---|---|---|---|
| tt | 2.572 | 2.658 | 3.24 | 5.370, 5.440 | 2.09 | 136.6 | 518 | 2428 |
| ss | 4.001 | 4.192 | 4.55 | 8.428, 8.546 | 2.11 | 136.2 | 690 | 2914 |
| ff | 1.793 | 1.834 | 2.23 | 3.747, 3.839 | 2.09 | 109.2 | 425 | 2157 |
| sf | 3.123 | 3.261 | 4.22 | 6.615, 6.696 | 2.12 | 124.8 | 586 | 2631 |
| fs | 3.397 | 3.487 | 2.57 | 6.736, 6.816 | 1.98 | 106.3 | 598 | 2553 |

The model is short at every corner. Most of it is the bit-line term,
which takes the cell's full read current from the word line's half-supply
crossing while the word line is still rising: the split of 100 mV took
0.111 ns in read_path.sp at tt and 0.233 ns at ss, against 0.044 ns and
0.081 ns by the equation. The access of read_path.sp itself (the figure
t_access_blocks_ns) was 1.1 to 1.5 % shorter than the macro's, which is
the slowest of eight bits where the deck times bit 0.

## 5. Record

`make model-record` drives the model through 12,000 seeded operations
(writes, reads at the 5 ns read cycle, restarts, and power-downs ending at
random CLK phases) on model/budget.params, checks every read against a
reference memory, and writes doc/model_record.md, failures too.
tests/test_model.py holds the known answer of the equation (the budget
gives 3.5 ns, a restart 4.5 ns), a copy of the model patched to leave out
t_EQ that must miss it, and the checks of the parameter file.
