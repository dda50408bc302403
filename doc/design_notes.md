<!-- ---------------------------------------------------------------------
     design_notes.md  Design failures met, with cause and fix
     --------------------------------------------------------------------- -->

# Towerwordram design notes

Each entry is a failure seen in simulation or in a bench, its cause, and the
fix that the sources now carry.

## 1. Array stalls the time step after power-up

The first whole-macro runs stopped with "timestep too small" about 1 ns
after VDD had ramped up. All 256 cells had risen symmetrically to their
metastable point (about 0.54 V on both nodes at tt) and left it together.
The benches now start with VDD up, SLEEP high and every cell set by `.ic` to
the inverse of the checkerboard, so that every first write of the pattern
flips its cell. The supply ramp under SLEEP is not simulated.

## 2. Default matrix solver slow on the macro

With ngspice's default sparse solver a 60 ns stretch of the pattern took
273 s of CPU at tt, and a read-path bench at ss -40 C spent most of its time
factoring the matrix. KLU took 135 s on the same stretch, so the sign-off
configuration sets `klu` for every simulation.

## 3. Back-to-back writes had no WE low time

The controller model let one write follow another on the next edge, which
gave WE a falling and a rising edge at the same instant and a PWL source
with time points going back. A write that follows a write now gets one cycle
with WE low, as a synchronous controller must give it.

## 4. Q dropped to 0 on a read of a 1 after a 1

The sense amplifier's output rested at 0 while SAE was low, and LE opens
with SAE, so the data latch passed the resting 0 before the amplifier had
resolved. The amplifier now ends in a set-reset latch that holds the last
result while SAE is low.

## 5. Clock gate drew current in sleep

With CLK on the NAND2 input next to VSS, the gate's inner node was switched
every cycle and the sleep current at ff rose by about 20 nA. CLK is now on
the input whose NMOS is next to the output, so with the enable low neither
the output nor the inner node moves.

## 6. Late address edge passed through an open latch

In the control block bench at ss, an address change near the end of EQ
reached the decoders through the still-open address latch before its own ATD
pulse could hold EQ high, so a row could change as WLEN rose. Each latch
input now has a delay of eight minimum inverters with gate loads, which
exceeds the path from the pin through the ATD to the latch closing by
0.15 ns at tt and 0.2 ns at ss.

## 7. Pulse ratio taken against each transition's own access

The first access bench divided each ACT width by the access time of the
same transition, so the fast transitions gave ratios up to 3.7 at tt while
the slowest gave 2.2. The ratio is the ACT width against the access time
of the macro, its slowest transition, and each read's ACT width is judged.

## 8. Time step collapsed during reads

With trapezoidal integration and steps up to 200 ps, the access bench
stopped with "timestep too small" at tt -40 C (39 ns, the first read after a
write) and the pattern bench at tt (24 ns). Gear integration with the same
step stopped the same way in the sleep bench at ff 105 C (24 ns, the read
that HOLD starts). Gear with steps under 50 ps, and Gear with a reltol of
1e-4, both ran through it. Gear with 50 ps steps is the cheaper of the two
and is used by every whole-macro bench. A 1 TOhm shunt on every node did
not help, and the run outside the sign-off command, with other thread
settings, did not fail at all, so the collapse is marginal rather than a
fault of one node.

## 9. Clock edges dominated the time points

A PULSE source on the CLK buffer made ngspice restart its step at both
corners of every edge, about 12 time points per edge, which was a quarter
of the pattern run's points. The CLK buffer is now driven from a sine,
which sets no breakpoints, and the buffer still gives the pin real edges.

## 10. Reads cycled too fast for a restart at ss

The first sign-off run cycled reads every 4.5 ns. A normal access at ss
took 3.71 ns at -40 C and 3.87 ns at 105 C, but a read that restarts an
active one waits for the word line to turn off before its latches open, and
every read-back cycled in that way at ss returned the wrong word (64 wrong
bits over eight read-backs in the access bench). The benches now cycle
reads every 5 ns, the 200 MHz controller clock, which still restarts ACT at
tt and at the slow corners.

## 11. Restarted reads late at ss

With reads cycled every 5 ns, the sign-off run found 360 of 384 read bits
wrong in the pattern bench at ss (1.08 V, -40 C) and 64 wrong bits in the
access bench's read-backs at ss, -40 and 105 C. Every other corner reads
without error. A run of the access bench at ss with the control signals
saved (a copy of the deck outside the sign-off configuration) traced one
read-back from its address edge:

| Step | Time after A (ns) |
|---|---|
| ATD rises | 0.47 |
| EQ rises | 0.76 |
| WLEN falls | 1.00 |
| SEC_B0 rises | 1.35 |
| PRE_B0 falls (replica SWL low) | 1.86 |
| WLOFF rises, latches open | 2.09 |
| MWL_B of the new row falls | 2.69 |
| EQ falls | 2.94 |
| SAE and LE rise | 3.14 |
| SEC_B0 falls | 3.42 |
| SENSE0 switches | 4.57 |
| Q0 switches | 4.99 |

A read from idle finds WLOFF already high, so it skips the shut-off
handshake from WLEN to WLOFF, 1.09 ns here, and takes 3.71 ns. A restarted
read at ss takes about 5.0 ns, which the check 0.25 ns before the next
5 ns edge misses. The fix had to shorten that handshake (PRE_B follows
SEC_B by 0.51 ns at ss) or the decode wait after WLOFF (0.85 ns). It is in
the circuit now (section 15): the latches open on the section enables,
and the decode overlaps the precharge.

## 12. Wake-up read passed on residual charge

The sleep bench read the held word just before SLEEP and kept A on it. The
data-latch nodes kept a few tens of millivolts of that word through the
sleep and powered up into it, so Q showed the held word at READY whether
or not the read that HOLD starts worked. With another word read before
SLEEP and A moved to the held word while VDDP is off, the wake-up took
12.99 ns at tt instead of 10.6 ns, and Q showed the latch's power-up state
(bit 1 high) for about 2 ns after READY. The data latch is now cleared
until READY and the sense amplifier's output latch under HOLD, so the
first read moves Q only from 0 to the read word. The sleep bench reads the
other word before SLEEP and moves A during sleep in both rounds, and the
row wake_output counts every Q edge after SLEEP falls beyond one rise of
each bit of the held word.
## 13. Short drain beside the storage-node contact

The first drawing of the cell failed the PDK's Act.c rule (0.23 um of
source or drain beyond a gate) at both pull-down devices of every cell,
512 places in all. The pull-down diffusion is 0.40 um wide, but the contact
region of Q and QB next to it is only 0.30 um wide, and the full width began
0.185 um from the gate. The full-width diffusion now starts 0.235 um from
each pull-down gate.

## 14. Bit lines coupled to the next column

The first extraction of the core put 6.6 fF between BLB of one column and
BL of the next, whose Metal2 lines ran 0.31 um apart over the whole array.
That was 56 % of the 11.9 fF bit line, so by the ratio of the capacitances
a neighbouring bit line falling during a read could pull the quiet line of
the pair by about half of its own swing (estimated, not simulated).
It also made the pairs at the section edges unequal by 1.4 fF, since their
outer line had no such neighbour. BL and BLB are now drawn 0.75 um from the
cell's VSS line, with a VSS shield on every column edge. The coupling to the
next column fell to 0.36 fF and the edge pairs differ by 0.3 fF, 2.5 % of
the bit line.

## 15. Restart waited for the replica handshake

Cause as in section 11: a read that restarted an active one opened its
address latches only after WLOFF, which followed SEC_B, the replica
section word line and PRE_B of both sections. A section word line is the
NOR of its MWL_B and SEC_B, so none can rise while both SEC_B are high.
The circuit now uses that rule.

- WLOFF is the AND of SEC_B0 and SEC_B1, sensed at the section select, and
  the latches open on EQ and WLOFF, so the decode overlaps the precharge.
- EQ_D, the EQ latch output ahead of the EQ driver, is a third input of
  each SEC_B NAND and raises SEC_B two gates after the EQ latch sets
  instead of six.
- PREOFF is high while either PRE_B is high. EQ is released only once it is
  low, so the precharge has started before EQ ends, and SEC_B falls five
  gates after EQ.
- The decode timer is four inverters instead of six, since the new MWL_B
  had settled 0.76 ns before SEC_B fell.

The access bench at ss (1.08 V) now gives the restarted reads 4.33 ns at
-40 C and 4.43 ns at 105 C from their own address edges, and the pattern
reads without error at every corner.

## 16. Short address glitch left the wrong word latched

At ss, 105 C, a 0.3 ns low glitch on A3 late in a read's EQ left the latch
holding word 16 instead of 24. Each address edge detector formed a pulse
of fixed width from a four-stage delay line. At the second edge of a glitch
shorter than that line the line still held the level from before the
glitch, so that edge gave no pulse, and EQ could end before the restored
level had come through the latch's input delay.

Each bit now compares its pin with A_D, the inverted copy at its latch
input, and ATD stays high while any pair differs. The input delay is three
loaded stages instead of seven, with larger gate loads for the same delay.
A read from idle is now released by ATD falling rather than by the decode
timer, which made EQ 0.75 ns wide at tt instead of 0.57 ns. Splitting the
address part of the ATD OR into pairs brought it to 0.70 ns. Reads from
idle at ss take 3.85 to 4.12 ns at -40 C, against 3.71 ns before.

## 17. Compare left a gap after a short glitch

With the compare of section 16 alone, ATD fell as soon as the pin was back
and rose again only when the glitch reached the latch input, about one
input delay later. EQ could end in that gap (0.4 to 0.6 ns at ss), with the
restored level only 0.01 to 0.13 ns ahead of the latch closing, and SEC_B
could fall while the decode of the restored address still ran. Every pin
edge now discharges EDGE_N through a short two-transistor pulse, a weak
PMOS recharges it in about the input delay (0.64 ns at tt, 0.96 ns at ss,
0.45 ns at ff), and ATD holds while it is low. The hold restarts at every
edge and ends on a clean edge before the compare does. The access bench
reads back nine glitch cases (0.2 and 0.4 ns, both polarities, 0.8, 1.6
and 2.4 ns after the address moved) without error.

## 18. Whole-macro benches over their simulation budget

The pattern took 28 to 38 CPU-minutes a corner and the access bench 11 to
15. Device evaluation is about 92 % of the time, so the benches were made
shorter and the iterations fewer.

- A reltol of 2e-3 takes a fifth fewer Newton iterations than 1e-3.
  Trapezoidal integration took as many iterations as Gear at the same
  50 ps step cap, and a 100 ps cap saved no time.
- A write takes one 5 ns cycle (WE high 3.5 ns). The pattern reads each
  word once after a later write, in 310 ns instead of 480 ns.
- The access bench keeps three normal transitions and adds nine glitch
  reads, in 220 ns instead of 248 ns.
- The control path has 769 devices instead of 828. The address delay
  lines, the detector delay lines and the replica junction dummies went,
  and the edge hold of section 17 added 55.

The pattern now takes 10.3 to 14.5 CPU-minutes a corner, ff the longest,
whose Gear steps are rejected about twice as often as at tt.

## 19. Plain capacitors in the WED copy path

Two plain capacitors set the edge rate of the copy path that times WED.
They are now the loads they copy, as MOS gates: the ATD_B inverter's gates
and a gate load for the ATD wire on W4, and one sense-amplifier EQ
inverter with gate loads for an eighth of the other EQ gates and wire on
W8.

## 20. Read-path bench set a node that does not exist

The read-path block bench set `v(xsa.out)` with `.ic`. OUT is a port of
the sense amplifier, so inside the bench the node is `sa_out`, and ngspice
stopped with "IC on non-existent node". The signoff command voids such a
run, so the bench gave no figure at any corner. The bench now sets
`v(sa_out)`.

## 21. Read-path bench lost its time step at the crossed corners

At sf, 1.08 V (-40 and 105 C) with Gear integration, and at fs, 1.32 V,
-40 C with the deck's own trapezoidal integration, the read-path bench
stopped with "timestep too small" in the kit buffer that drives EQ, at its
first edge. With the step held under 50 ps, as in the macro benches, it runs
at every crossed corner. The crossed-corner configuration leaves the
integration method to each deck, as the block configuration does.

## 22. Pattern over its simulation budget on the extracted core

With the extracted core and the four inverse words, the pattern took 14.6
to 21.0 CPU-minutes a corner in CI (ff the longest), against the plan's 15.
Three attempts are recorded.

- Entry 18: reltol of 2e-3, writes in one 5 ns cycle, a shorter access
  bench and 59 fewer control devices.
- A truncation tolerance of 20 (trtol, default 7) in the pattern and access
  decks. The steps stay at the 50 ps cap, and the looser test drops the
  rejected steps (at ff 4 against 1,667). On the same sources the pattern
  took 42,725 Newton iterations at ff against 53,225, 39,234 at tt against
  44,985 and 37,934 at ss against 39,456. The access bench at ss moved by
  under 10 ps (4.468 and 4.557 ns against 4.468 and 4.551 ns at -40 and
  105 C). The read-power bench keeps the default, because its idle current
  moved from 0.301 to 0.258 uA (0.325 uA with reltol 1e-3 and trtol 1), and
  the sleep bench too, because it stopped with "timestep too small" at ff
  with trtol 20 and its 100 ps cap.
- Step caps of 75 and 100 ps with trtol 20, on the first 120 ns of the
  pattern at ff. Both stopped with "timestep too small" (at 92 and 32 ns)
  and had taken 14 and 19 iterations a point, against 5.3 at 50 ps.

The pattern's time points sit at the 50 ps cap (about 7,800 for 349 ns),
each takes about five Newton iterations, and device evaluation is about
88 % of the time for about 3,500 PSP devices, half of them in the core. The
simulated time is set by the row itself: 36 writes and 37 reads at the 5 ns
cycle after the wake-up. What is left is the periphery's device count,
which would need new sense-amplifier, column and control circuits. In the
CI run on the sources with this tolerance, the pattern took 37,115 to 43,094
iterations a corner (39,456 to 53,447 before), but 18.4 to 22.4 minutes,
because an iteration took about 40 % longer on the machine that day. The
figure stays in the pending list with that value.

## 23. Precharge on with a section word line at 115 mV at sf

make m1-probe found one 50 ps step at sf in which PRE_B was below half the
supply while a section word line was still at 115 mV, above the probe's
bound of a tenth of the supply. The replica section word line carried an
11 fF estimate, while the drawn word line has 8.7 to 9.2 fF of wiring plus
16 access gates. The replica now carries the gates as one MOS gate load of
16 access devices and the extracted wire as its estimate, so PRE_B falls
later at every corner. A replica with the old load and a lower threshold
in the SWLR_B inverter still overlapped (115.8 mV). make m1-probe now finds no
overlap, with at most 98 mV on a word line at sf and 53 mV at fs while
precharge is on.

## 24. Restarted read at ss, 105 C over its design target

On the extracted core a restarted read-back at ss, 1.08 V, 105 C reached Q
4.55 ns after its address edge, against the design target of 4.5 ns. With
inner nodes saved, the pin to ATD took 0.63 ns, SEC_B to PRE_B 0.56 ns,
PRE_B to the end of EQ 0.62 ns (PREOFF, OPEN_D and the release stack) and
EQ to Q 2.30 ns. The PRE_B wait could not be shortened, because entry 23
needs it longer. The access bench at ss gave, step by step:

| Change | -40 C (ns) | 105 C (ns) |
|---|---|---|
| none (truncation tolerance of entry 22) | 4.468 | 4.557 |
| OPEN_D stack, PREON stack and PREOFF inverter at twice their widths, data latch output inverter and output driver at 1.5 times, replica of entry 23 | 4.444 | 4.537 |
| compare's second inverter at twice its width, ATD pull-ups at 3 um, EQ release stack at 4.5 um | 4.406 | 4.499 |
| OR-stage pull-downs at 1 um | 4.337 | 4.428 |

The WED copy path follows the OR stage and the ATD pull-ups, so that WED
keeps its margin behind EQ.

## 25. Operating point of the macro decks

Each macro deck spent about 35 s of its run in the operating point, before
the first time step, although it took only about 220 Newton iterations. A
profile of a 25 ns pattern run at ff put a quarter of that run in one loop
of ngspice that zeroes a matrix row for every node held by .ic, in every
iteration of the operating point. The decks set 512 cell nodes that way.
The four macro decks now start the transient from the set cells with uic,
so every other node starts at 0 V under SLEEP high and powers up as the
macro does.

| Run, one ngspice thread each | Analysis time (s) | Iterations | Figures |
|---|---|---|---|
| pattern, first 100 ns at ff, operating point | 406.8 | 11,739 | every Q and READY edge the same, at 50 ps |
| pattern, first 100 ns at ff, uic | 341.1 | 11,779 | |
| pattern at ff, uic | 1,114.4 | 42,912 | 0 wrong bits |
| sleep at ff, uic | 370.3 | 13,422 | sleep_ua 0.11772 uA (0.11754 before), wake_ns 12.214 ns |
| read_power at tt, uic | 332.9 | 12,736 | energy 5.6707 pJ, idle 0.30676 uA (5.67 and 0.307 before) |

This is the fourth attempt at the pattern's budget of 15 minutes a corner
(entries 18 and 22 hold the first three). The pattern at ff still took
18.6 minutes, since an iteration costs about 26 ms on this machine and the
time points sit at the 50 ps cap. In the same experiments, an abstol of
1e-10 or 1e-9, a vntol of 1e-5, a chgtol of 1e-13 and a reltol of 5e-3 each
changed the iterations of the first 100 ns by under 3 %. The profile of the
transient puts about 70 % of the time in the PSP model's own evaluation.
In the CI run of 88ca711, with uic, the pattern took 14.8 to 17.2 minutes a
corner (37,078 to 42,962 iterations) and the whole of .ci/run 220.9
CPU-minutes. The run of 3d4d45b made the same iterations in 17.2 to 19.7
minutes and 247.1 CPU-minutes, so both figures stay in the pending list.

## 26. Sequencer unknown in Icarus with SLEEP high from time zero

The reset test drove SLEEP high from time zero and never raised it again.
The registers of twr_wake reset on the rising edge of SLEEP, and Icarus saw
no such edge, so READY and HOLD stayed unknown in 8,780 of 11,130 samples of
the RTL. The flow's gate-level netlist reset correctly, since its
flip-flops take the reset as a level. The registers now take SLEEP through
an always_comb copy, which the simulator evaluates once at time zero, and
that evaluation is the edge. Synthesis makes it a wire, and the flow's final
netlist came out the same as before the change.

## 27. Flow netlist nets named as ground

The flow's final Verilog names some internal nets `_0_`, `_1_` and so on.
Written into SPICE as they were, such a net would become node 0, which is
ground, and short the cell output that drives it. The netlist writer puts a
prefix on every such name, and its test holds a net of that form.

## 28. Model's bit-line term short of the circuit

The model's access time is 2.2 to 4.6 % short of the transistors' at every
corner (model bench, five corners), mostly in the bit-line term. The
equation divides C_BL x dV_sense by the cell's full read current from the
moment the section word line crosses half the supply, while the word line is
still rising. In the read-path deck the 100 mV split took 0.111 ns at tt and
0.233 ns at ss, against 0.044 and 0.081 ns from the equation. The term is
kept as the plan states it, because the error stays inside the
specification's 10 %. The block deck also times bit 0 alone, about 1.1 to
1.5 % faster than the macro's slowest bit. The restart term is measured in
the same deck (0.02 to 0.04 ns) and is not compared with a restarted read
of the whole macro, because the model bench's macro run reads from idle
only. In the access bench at ss a restarted read-back was the slowest read
(4.34 ns at -40 C, 4.43 ns at 105 C), so the restart term is the model's
least tested one.

## 29. Read-path deck of the model stalled behind the header

The model bench feeds VDDP through the real header, because with an ideal
VDDP the block access time was 4 % short of the macro's (VDDP droops about
50 mV during a read at tt). With the header in, ngspice took 23 Newton
iterations a time point at the default current tolerance, which the low
impedance of the header's supply node made hard to meet. That deck sets an
abstol of 1e-10 A.

## 30. Icarus and command-bench behaviour met by the model

In Icarus Verilog 13 a `case` on a string did not select the matching item,
so the model looks its parameter names up in a loop. The model bench's
netlist from signoff holds only the listed cells, so its decks take the kit
buffers from the PDK's standard-cell SPICE.

## 31. Flow power grid on a narrow core

At the flow's usual 20 % utilisation the sequencer's core was 35 um wide,
too narrow for the platform's TopMetal power stripes, and the power grid
step stopped (PDN-0185). The seventeen cells are now spread at 5 %
utilisation, which leaves the stripes room and changes no timing path.

## 32. Noise bench latch at its metastable point

In the first .noise deck of the sense amplifier, the output latch came out
of the operating point at about 0.62 V, its metastable point, and a
.nodeset did not move it. The deck now holds HOLD high, which clears the
latch and acts on nothing else in the amplifier, and the datasheet
generator refuses a run whose latch output did not settle cleared.

## 33. Bit-line channel to the read paths

Each bit reads one column in each section, and the two columns are 34.85 um
apart, so every bit line needs a drawn wire from the bottom of the core to
its read path. The first channel gave each net its own Metal3 track in
column order and left the pair's tracks with different neighbours: the
bit lines came out at 13.1 to 22.8 fF (the core alone has 11.1 to 11.8 fF),
with up to 2.1 fF between BL and BLB of one column (BL7 22.45 fF, BLB7
20.39 fF), because the outer tracks had one neighbour and the inner ones
two. A VSS track now sits on either side of every BL and BLB pair, the
inputs of a pair are as far apart as its columns so that both runs have the
same length, and pairs whose runs do not overlap share tracks (nine pair
slots for sixteen columns). The extracted bit lines are 13.5 to 20.3 fF,
with at most 0.8 fF between the two lines of a pair. A channel that
centred the read paths on the column pitch gave 16.5 to 18.7 fF but
needed a read path 3.21 um wide and about 140 um tall, and was not drawn.
In a run of the access bench at ss, 105 C on the first channel, the access
time moved from 4.43 to 4.51 ns.

## 34. Predecode lines of the decoder loaded unequally

In the first drawing of the row decoder the two outer predecode tracks had
12.2 and 13.3 fF against 17.3 to 17.9 fF for the inner ones, because they
had one switching neighbour, so rows 0 to 3 and 12 to 15 would have seen a
faster predecode edge than the others. A VSS Metal2 line at the track pitch
now runs beside each bundle of predecode and address lines, and the
predecode lines are within 5 % of each other (17.0 to 17.9 fF, against the
6 fF estimate that the schematic carried). The driver NMOS devices are one
2.0 um finger each, as drawn along the row, where the schematic had two.

## 35. Read path slower when drawn

The first drawing of the read path met DRC and LVS, but its own row
(read_path_delay, SAE rising to Q, 100 mV held at the multiplexer, ss,
1.08 V, -40 C) gave 3.11 ns against 1.6 ns, where the schematic gave
1.78 ns. Two causes, both found in the read-path bench at ss on the
extracted netlist with inner nodes saved:

- With SAE low the first-stage tails are off and OA and OB keep the last
  read's levels, so a read of the other data started with the second stage
  driven the wrong way (O2 at 0.59 V, the detector at about 0.52 V) and
  resolved late. The schematic bench hid most of it.
- The drawn wires load the slow nodes: OA 8.3 fF, OB 5.9 fF, O2 4.9 fF,
  the amplifier output 7.1 fF and the data-latch output 6.1 fF, where the
  schematic had none. The chain from the detector to Q took 1.0 ns against
  0.6 ns. SAE also coupled 1.08 fF into one tail line and 0.15 fF into the
  other, because its Metal3 line ran 0.45 um from one and 1.45 um from the
  other.

Fix: OA and OB are reset to VDDP while SAE is low, the second-stage tails
are wider and shorter, the detectors, the amplifier's output NOR and the
data latch's input inverter are wider, and the SAE line runs midway between
the two tail lines. That gave 1.57 ns (read_path.toml, ss) and access at
ss of 4.41 ns at -40 C and 4.58 ns at 105 C (access bench, probe run), but
it failed the sense bench (section 36).

## 36. Fast second stage against its own balance point

With the faster second stage the sense bench at ss found one of 40
mismatch samples (offset -39.3 mV) in which the data latch took the wrong
value, row sense_wrong_way = 1. Cause: at ss, -40 C the second stage rests
at about 0.64 V with both inputs equal, VDDP less a PMOS threshold, and its
detectors switch at about 0.52 V, near an NMOS threshold, so only 0.12 V
separate them. The first stage, starting from VDDP, settles about 0.3 to
0.5 ns after SAE, and the multiplexer opens about 0.3 ns after SAE while
the split follows the word line about 0.3 ns later still. In that time the
fast second stage amplified the first stage's settling and offset past a
detector. The slow second stage of the schematic was robust only because it
could not move that far before the split arrived, and it is too slow once
the wires are drawn.

Tried on edited copies of the extracted netlists, sense bench sample 24 and
the access bench at ss (probe runs, not committed):

| Change | Sense, sample 24 | Read path row at ss | Access at ss, -40 / 105 C |
|---|---|---|---|
| second stage as before (0.3/2.0 um), with the resets | not run | 2.03 ns | 4.89 / 5.01 ns, restart errors |
| second stage 0.3/1.0 um, OA-OB equalizer | 0 wrong way, losing output down to 0.34 V | 1.69 ns | 4.54 / 4.89 ns, restart errors at 105 C |
| SAE from the replica word line | not run | not run | 5.05 / 5.30 ns, restart errors |
| second stage 0.9/1.0 um, NMOS equalizer under both RSEL_B | 1 wrong way | 1.54 ns | not run |
| detector PMOS sourced from the other output | losing detector at most 0.11 V | 2.01 ns | not run |
| OA and OB reset to VSS under EQ | losing detector at most 0.01 V | 2.89 ns | not run |
| second stage 0.9/1.0 um, PMOS equalizer under NAND(RSEL_B0, RSEL_B1) | 0 wrong way in 40 samples | 1.46 ns | 4.35 / 4.49 ns |

The last one is built: a NAND2 of RSEL_B0 and RSEL_B1 holds a PMOS between
OA and OB until the multiplexer opens, so the second stage starts balanced,
and the second-stage tails are 0.9/1.0 um. It is drawn in a row of its own
under the precharge rail; RSEL_B0 and RSEL_B1 reach it in Metal4. The
drawn cell gives 1.458 ns in read_path.toml at ss, the sense bench 0 wrong
way and a least margin of 147.6 mV in 40 samples, and the access bench at
ss 4.33 ns at -40 C and 4.50 ns at 105 C (probe runs of this commit).

Still open: in many samples the detector of the losing side crosses half
the supply in a read that follows a long idle, while the data latch holds
that same value already or the right detector fires too, so no wrong value
reaches Q but the read is later (the bench's amplifier_wrong_way reaches 1
and wrong_output_min_mv 164 mV in 40 samples). An amplifier that waits for
the split, a latch fired by a replica of the bit-line discharge, would
remove it; it is a change of the architecture and is not built.

## 37. Access at ss against the 4.5 ns target

With the core, decoder and read paths extracted, the access bench at ss
gives 4.33 ns at -40 C and 4.50 ns at 105 C (limit 5 ns). The 105 C
figure misses the 4.5 ns design target by about 4 ps. The attempts are in
sections 35 and 36: the first drawing's extracted read path would not have
met it, the resized one gave 4.58 ns, and the equalized one with the wider
second stage 4.50 ns. The rest is the control path, which is still a
schematic with wire estimates and is drawn next.

## 38. Planted read-mux fault lost when the read path was drawn

The macro's planted fault gates the read multiplexer device of BLB in
section 0 with section 1's select. Its patch edited the schematic of the
column only, and once the read path was simulated from its extracted
layout, the drawing no longer matched the patched schematic. In the CI
run of 248bb71 the sense bench of the fault stopped in all four samples on
its .ic line of the amplifier's inner node (ngspice: ".ic syntax error" at
v(xpath.xsense_out_b)), so the fault's row gave no value and the fault
check failed. The patch now makes
the same slip in the schematic and in the drawing, where the device's gate
is wired to the RSEL_B1 line.

With the slip in both, the sense bench at ss (four samples, probe run of
this change) could not find the amplifier's offset in three samples,
because SLB no longer follows BLB0 and the DC sweep never balances the
outputs. The fourth sample read correctly with 16.8 mV of margin: SLB
floats near its precharge level, and the amplifier resolves the 36 to
75 mV that the reads of a 1 leave on the sense lines. So the sense margin
row did not catch the slip. Two changes:

- The sense bench's post script prints the read figures even when the
  sweep holds no balance point, and leaves out the offset, gain and
  margin, so their rows have no value and fail.
- A row of the project, sense_split, holds the split on the sense lines
  0.4 ns after the section word line crosses half the supply to the
  architecture's budget of 150 mV at ss in 40 samples (170.9 to 236.6 mV
  in the probe run of this change), and sense_split_four holds the same on
  four samples for the fault. With the fault, the four samples gave 36.0 to
  50.6 mV, and the row fails in each.

## 39. CI over 180 CPU-minutes with the read paths and decoder extracted

With the read paths and the decoder extracted, the sign-off's benches took
175.0 minutes of ngspice analysis in the CI run of 248bb71 on this machine,
and 189.3 CPU-minutes for the whole of .ci/run, against 180. The project's
recorded CI run of the next commit, which changed only documents, took
195.4 minutes of analysis for the same iterations, so the cost of an
iteration differed by about 12 % between the two runs. The pattern took 15.3 to 17.7 minutes a corner here
(19.6 there), within 25 minutes a simulation.

This attempt tried the integration once more, on the pattern's deck of the
macro as signoff wrote it (probe runs of 248bb71, one ngspice thread, not
committed):

| Deck | Step cap, trtol | Accepted points | Rejected | Iterations | Result |
|---|---|---|---|---|---|
| first 45 ns at tt | 50 ps, 20 (as built) | 1,008 | 1 | 4,809 | |
| first 45 ns at tt | 50 ps, 20, rshunt 1 TOhm | 1,008 | 1 | 4,809 | no change |
| first 45 ns at tt | 50 ps, 20, Gear order 1 | | | | ended at 44 ns after 2.5 times the time of the first row |
| first 45 ns at tt | 100 ps, 20 | 592 | 5 | 3,933 | 18 % fewer iterations |
| first 45 ns at tt | 100 ps, 7 | 790 | 170 | 5,058 | |
| first 120 ns at ff | 50 ps, 20 (as built) | 2,769 | 7 | 14,661 | |
| first 120 ns at ff | 100 ps, 20 | 236 | 17 | 2,788 | timestep too small at 19.2 ns, in the A0 pin driver |
| first 120 ns at ff | 100 ps, 7 | 2,560 | 618 | 16,932 | 15 % more iterations |

The 100 ps cap saves iterations only with the loose truncation test, and
with it the step collapses at ff, as in section 22. The simulated time is
set by the rows (each binding row's stimulus runs at every corner that it
names, and signoff runs the access bench twice at ss, -40 C, once for the
corner and once for access_time's -40 C point, 7 minutes that no deck can
save), the 50 ps cap by convergence, and the cost of an iteration by about
3,800 PSP devices, 1,744 of them in the core and 1,072 in the eight read
paths. What is left is the periphery's device count, which needs new
control and read-path circuits. The budget stays in the pending list with
its best figure; entries 18, 22 and 25 hold the earlier attempts. The CI
run of 4459ffe, on the same machine with nothing else running, made the
same iterations in 200.2 minutes of analysis and 218.1 CPU-minutes in all,
the pattern at tt at 30.4 ms an iteration against 26.4 ms in the run of
248bb71.

## 40. Figures that moved by more than 5 % with the read paths and decoder drawn

Between the CI run of 3d4d45b (schematic read paths and decoder) and the
CI run of 248bb71 (both drawn and extracted, read path resized as in
sections 35 and 36), these figures moved by more than 5 %. All stay within
their limits.

| Figure | 3d4d45b | 248bb71 | Cause |
|---|---|---|---|
| read_energy, tt | 5.67 pJ | 8.97 pJ | read paths, see below |
| idle_current, ff | 0.63 uA | 0.74 uA | read paths' leakage from VDDP, see below |
| sleep_current, ff | 0.123 uA | 0.218 uA | not traced, see below |
| wake_time, ss | 15.6 ns | 18.2 ns | not the extraction: the sleep bench now wakes at the latest phase of CLK (review row V1) |
| model_agreement, ss | 4.55 % | 6.89 % | the model's bit-line term, see below |

A probe run of the read-power bench at tt and of the sleep bench at ff on
the decks of 248bb71, with the supplies of the eight read paths and of the
decoder fed through their own 0 V sources (not committed), split the
figures:

- Read energy 8.97 pJ a read: 5.17 pJ from VDDP into the read paths, 0.24
  pJ from VDD into their output stages, 0.19 pJ into the decoder, the rest
  into the core and the control path. About 0.65 pJ a bit for the sense
  amplifier, the latch and the multiplexer: the second-stage tails are
  three times wider than in the schematic (section 36), and both stages
  draw their tail currents for the whole of SAE. The share of each change
  was not measured.
- Idle current at tt 0.41 uA, of which 0.34 uA flows into the read paths
  from VDDP.
- Sleep at ff, in the bench's window 19 to 24 ns after SLEEP rises: about
  1.0 uA flows out of the read paths into VDDP and 0.27 uA out of the
  decoder, while the read paths draw only 14.5 nA from VDD. Their nodes
  are still discharging into the falling VDDP, so this is no path from
  VDD. The macro draws 0.186 uA from VDD in that window (pin currents not
  included). Which blocks make up the rise from 0.123 uA was not found in
  this run, since VDDP and the core's supply were not split; the limit is
  1 uA.

The model bench at ss gives 3.905 ns for the model, 4.095 ns for the plain
sum of its block terms and 4.194 ns for the whole macro. The bit-line
term of the equation, C_BL x dV_sense / I_cell, is 0.103 ns with the
drawn channel to the read paths in C_BL (33.4 fF), while the block deck
measured 0.292 ns for the same split: the term's error of section 28 grew
with the bit-line load and is most of the 6.9 %.

## 41. Crossings tables and the datasheet lost rows between runs

Two faults in the project's own Python came out when the crossed corners
and the datasheet were rebuilt for the drawn blocks.

- The crossings document gave every group's table every row of the
  configuration, since the change that added the macro's restart group
  filtered the rows by all benches instead of the group's own. It had not
  been rebuilt since. The filter is the group's benches again, and the
  generator takes the rows of crossings.toml and crossings_macro.toml
  together, now that the second no longer includes the first; a test
  holds each group to its own rows.
- make datasheet stopped on rows that the macro's configuration had gained
  (model_pulse_ratio_typical, then sense_split and sense_split_four),
  because its table of known rows is kept by hand. They are in it, and a
  test now fails when a row of the macro's or the core's configuration has
  no place in that table.
