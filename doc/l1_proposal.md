<!-- ---------------------------------------------------------------------
     l1_proposal.md  Shorter restart of a read, with its timing rules
     --------------------------------------------------------------------- -->

# Restarted read: latches open on the section enables

## 1. Present sequence

A read that restarts an active one waits for a chain of six events before
its address latches open: EQ rises, WLEN falls, SEC_B rises, the replica
section word line falls, PRE_B falls, WLOFF rises. Only then does the
decode start, and EQ ends a decode time later. At ss, 1.08 V, -40 C the
chain from EQ to WLOFF takes 1.33 ns and the decode wait after it 0.85 ns,
so Q comes 5.0 to 5.3 ns after the address edge.

The wait guards a real hazard. During a long ACT one bit line of each pair
is discharged to 0 V, so a section word line of the new row that rises
before precharge has restored the bit lines writes that row's cells.

## 2. Proposed sequence

A section word line is SWL = NOR(MWL_B, SEC_B), so it cannot rise while
its SEC_B is high, whatever its MWL_B does. The changes are:

1. SEC_B of each section is forced high by EQ through its own inverter
   (a third input of the SEC_B NAND), instead of through WLEN and REQ.
2. WLOFF becomes AND(SEC_B0, SEC_B1), sensed directly at the section
   select. The address latches open on EQ and WLOFF as before, so the
   decode overlaps the precharge.
3. A new signal PREOFF is high while either PRE_B is high. The release
   of EQ needs PREOFF low, so EQ ends at the later of decode done and
   precharge started, and SEC_B can fall only after EQ has ended.
4. The decode timer of the pulse generator is four inverters instead of
   six, so EQ falls about when the new MWL_B has settled. The five gates
   from EQ to SEC_B are the decode margin.

The shut-off of the previous word line and the replica handshake from
SEC_B to PRE_B are unchanged. Only the latches and the decode stop waiting
for them.

## 3. Timing rules

The following rules replace the rule that the latches open on WLOFF after
both precharges are on.

| Rule | Guard |
|---|---|
| An MWL_B may change only while both SEC_B are high | latch enable = EQ and both SEC_B high |
| A SEC_B may fall only after EQ has fallen | SEC_B NAND has EQ_B as an input |
| EQ may fall only after both PRE_B have been low | PREOFF in the EQ release |
| EQ may fall only a decode time after the latches opened | decode timer reset by EQ low or WLOFF low |
| EQ may fall only after every latch input equals its pin | ATD compares each pin with its latch input |
| A section word line rises at least the delay from EQ to SEC_B after the precharge has started | EQ release, then EQ to SEC_B (five gates) |

The last rule sets the minimum precharge time. The precharge of a bit line
discharged to 0 V needs about 0.3 ns at tt, and the chain from PRE_B
falling to PREOFF falling and from EQ falling to SEC_B falling is seven
gate delays, which must cover it at ss. The whole-macro access bench at
ss checks it: a read of inverse data in the same column after a long
ACT is read back.

## 4. Address glitches

Each address bit's transition detector compares the pin with the copy that
reaches its address latch through the latch's input delay, rather than
forming a pulse of fixed width. ATD then stays high for as long as any
latch input differs from its pin, and EQ is released at the earliest about
six gate delays after the last latch input has settled, ahead of the five
gates from EQ to SEC_B. EQ therefore ends after the last address value has
reached the latches, whatever the spacing of the edges. The input delay is
kept longer than the path from a pin through ATD to the latches closing,
as before.

The compare alone leaves a gap after a short glitch. ATD falls once the
pin is back, and rises again only when the glitch reaches the latch input
about one input delay later, so EQ could end in between with the glitch
still in the input delay, and SEC_B could fall before the decode of the
restored address. Every pin edge therefore also discharges a node that a
weak PMOS recharges in about the input delay (0.64 ns at tt, 0.96 ns at
ss, 0.45 ns at ff, against 0.65, 1.01 and 0.46 ns of input delay), and
ATD holds while it is low. The hold restarts at every edge, so ATD stays
high from the first edge of a glitch until the compare takes over. On a
clean edge it ends before the compare does, and costs about 0.02 ns. A read from idle is now timed by ATD falling rather than by the
decode timer, which costs about 0.15 ns at tt.

## 5. Effect

With six decode inverters, a whole-macro run of a shortened access
sequence at ss (1.08 V) gave the restarted read-backs 4.13 to 4.24 ns at
-40 C and 4.27 to 4.37 ns at 105 C from their address edges, against 5.0
to 5.3 ns before. EQ fell 2.07 to 2.18 ns after the edge instead of
2.94 ns, and both bit lines were back at 1.06 V when SEC_B fell. The new
MWL_B had settled 0.76 ns before SEC_B fell, which let the decode timer
lose two inverters.
