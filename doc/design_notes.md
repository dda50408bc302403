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

## 11. Restarted reads late at ss (open)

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
5 ns edge misses. The fix has to shorten that handshake (PRE_B follows
SEC_B by 0.51 ns at ss) or the decode wait after WLOFF (0.85 ns), and it
is not in the circuit yet. The rows function and restart_readback stay in
the pending list with these figures.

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

## 13. Read-path bench set a node that does not exist

The read-path block bench set `v(xsa.out)` with `.ic`. OUT is a port of
the sense amplifier, so inside the bench the node is `sa_out`, and ngspice
stopped with "IC on non-existent node". The signoff command voids such a
run, so the bench gave no figure at any corner. The bench now sets
`v(sa_out)`.

## 14. Read-path bench lost its time step at the crossed corners

At sf, 1.08 V (-40 and 105 C) with Gear integration, and at fs, 1.32 V,
-40 C with the deck's own trapezoidal integration, the read-path bench
stopped with "timestep too small" in the kit buffer that drives EQ, at its
first edge. With the step held under 50 ps, as in the macro benches, it runs
at every crossed corner. The crossed-corner configuration leaves the
integration method to each deck, as the block configuration does.
