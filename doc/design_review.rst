..
   ----------------------------------------------------------------------
   design_review.rst  Review findings of the architecture and their cover
   ----------------------------------------------------------------------

=========================
Towerwordram design review
=========================

1. Review findings
==================

The architecture was reviewed twice before the first circuit, by reading and
by arithmetic only. The table below gives each failing case that held for the
plan, its severity, the fix that the circuit carries, and the run that covers
it. A case whose run is not built yet says so and stands in the pending list
of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A row change while a word line is on writes the old word into the new row.
     - Serious
     - The decoders see the address only through latches that are transparent
       while EQ and WLOFF are both high, so no row or section changes while a
       section word line is on.
     - access bench: four restarts in the same section with inverse data, both
       words read back (rows restart_readback, restart_output); pattern bench
       reads cycled at 5 ns, faster than ACT at tt and the slow corners.
   * - R2
     - A and WE rising on one edge write the old word.
     - Serious
     - Both edges of WE start an ATD pulse, and WED is delayed through a copy
       of the ATD input path and the pulse generator, so WED rises only after
       EQ.
     - pattern bench: the writes that follow a read have A 200 ps before,
       with, or 200 ps after WE rising, and the word before is read right
       after them. The variants at 50 and 100 ps were not run.
   * - R3
     - A and D changing on the edge that drops WE write the wrong word or data.
     - Serious
     - Address latches of R1, and a D latch in each column that closes on WE
       falling, with D delayed into it past the WE closing path.
     - pattern bench: A and D change on every WE falling edge, D 100 ps
       before, with, or 100 ps after it. make r3-sweep: A and D together
       from -0.3 to +0.5 ns around WE falling at ff and ss, 0 wrong bits in
       the written and the other words (doc/r3_sweep.md).
   * - R4
     - After wake-up with the address held, Q never shows a valid read.
     - Serious
     - HOLD falling is an ATD input, HOLD holds the pulse generator in reset,
       and SLEEP is high while VDD ramps up.
     - sleep bench: A held through sleep, words 0x55 and 0xAA, SLEEP falling
       50 ps before a CLK edge (rows wake_time, retention).
   * - R5
     - A running CLK breaks the power-down and idle limits.
     - Serious
     - The only cell on CLK is a static NAND2 with CLK on its output-side
       NMOS and the enable low outside the wake-up count.
     - sleep and read_power benches with CLK at 200 MHz throughout (rows
       sleep_current, idle_current).
   * - R6
     - The model's access equation left out the equalize time.
     - Serious
     - t_ATD + max(t_EQ, t_decode) + t_SWL + split + sense + output, each
       term from a block deck of the model bench at the same corner.
     - tests/test_model.py: the budget terms give 3.5 ns in Icarus, and a
       copy of the model without t_EQ gives 3.3 ns and fails; model bench at
       every corner (row model_agreement, 4.3 to 6.9 % in the CI run of 4459ffe).
   * - R7
     - The pattern run and CI may not fit their time.
     - Serious
     - Reads cycled faster than ACT, CPU time of every bench recorded.
     - CPU times in the README's results.
   * - M1
     - Precharge on one NOR delay before SWL falls shorts a written bit-line
       pair into a connected cell.
     - Minor
     - PRE_B is held high until the SWL of a replica section gate has
       fallen, and SEC_B falls only once PRE_B is high.
     - The control block bench at tt, ss, ff, sf and fs (run while
       designing). make m1-probe on the pattern first found one 50 ps step
       at sf with precharge on while a word line was at 115 mV, above the
       probe's bound of a tenth of the supply (108 mV). The replica word
       line now carries the 16 access gates of a real one (design notes,
       section 23), and the probe gives no overlap, with at most 98 mV at
       sf and 53 mV at fs while precharge is on (doc/m1_probe.md).
   * - M2
     - On a restart Q can show a half-equalized value.
     - Minor
     - LE also closes on the raw ATD pulse.
     - access bench, row restart_output.
   * - M3
     - The read multiplexer had no select signal.
     - Minor
     - RSEL_B[1:0] from the section select.
     - The top-level netlist.
   * - M4
     - A sense margin taken at latch close does not guard the access time.
     - Minor
     - The split is taken 0.4 ns after SWL crosses VDD/2, less the offset.
     - sense at ss, 40 samples (row sense_margin).
   * - S1
     - WE rising with A lagging by output skew writes the new data into the
       old word, since a rising WE started no ATD pulse.
     - Serious
     - Both edges of WE start an ATD pulse, and WED rises only after EQ.
       Skew covered: A up to 200 ps after WE rising.
     - pattern bench: A 200 ps after WE rising on a third of the writes
       that follow a read.
   * - S2
     - Address latches reopened while the old word line was on, so a write
       could spill into the next word.
     - Serious
     - The latches open only while EQ is high and both sections' word lines
       are off (WLOFF), and EQ ends only after the latches have been open for
       a decode time.
     - pattern bench: after every fourth write, and after each inverse
       write, the word written before it is read at once.
   * - S3
     - D changing with WE falling replaces the data being written.
     - Serious
     - D reaches its latch through a delay longer than the WE closing path
       plus 100 ps.
     - pattern bench: at each WE falling edge D moves to the next word's
       data or to the inverse, 100 ps before, with, or 100 ps after the edge.
   * - S4
     - Sleep current drawn through input pins was not measured.
     - Serious
     - A, D and WE drive only transistor gates in blocks on VDDP.
     - sleep bench: A and D held high where allowed, and the current entering
       every pin counted in sleep_ua.

2. Review of the first macro
============================

The macro as first committed was read block by block, its access and sleep
benches were repeated with inner nodes saved, and a seeded random controller
drove it at every corner. The table gives each failing case, its severity,
the fix that the circuit now carries and the run that covers it. Figures are
from the extracted core unless the row says otherwise. The sign-off run is
the one named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A read that restarts an active one at ss waited for WLEN, SEC_B, the
       replica word line, PRE_B and WLOFF before its latches opened, and
       reached Q 5.0 to 5.3 ns after its address edge. The pattern at ss had
       360 of 384 wrong bits.
     - Serious
     - The address latches open once both SEC_B are high (WLOFF is their
       AND), SEC_B is raised by EQ directly, and the decode overlaps the
       bit-line precharge. EQ ends only after both PRE_B have been low
       (PREOFF) and a decode time after the latches opened, and SEC_B falls
       only after EQ.
     - pattern at every corner, 0 wrong bits (rows function_typical,
       function). access at ss: the worst read is a restarted read-back,
       4.34 ns at -40 C and 4.43 ns at 105 C on the extracted core, within
       the design target of 4.5 ns. It was 4.47 and 4.55 ns before the
       restart path was resized (design notes, section 24).
   * - L2
     - t_access_ns left out the restarted reads that a 200 MHz controller
       makes.
     - Serious
     - t_access_ns is the worst of every checked read of the access bench,
       each timed from its own last address edge: normal, restarted,
       read-back and glitch reads, at the 5 ns read cycle.
     - access, row access_time; tests/test_figures.py takes the worst in
       either order.
   * - L3
     - The wake figure passed on residual charge of the data latch, and Q
       showed the latch's power-up state for about 2 ns after READY.
     - Serious
     - The data latch is cleared until READY and the sense amplifier's
       output latch under HOLD. The sleep bench reads another word before
       SLEEP and moves A to the held word while VDDP is off, in both rounds.
     - sleep at every corner, rows wake_time, retention and the own row
       wake_output. With both clears removed from a copy, the sleep bench at
       tt gave wake_output = 16 while wake_time (12.9 ns) and retention (0)
       still passed.
   * - L4
     - CI took 340 CPU-minutes and the pattern 28 to 38 a corner.
     - Serious
     - A write takes one 5 ns cycle, the pattern reads each word after a
       later write, the access bench is shorter, reltol is 2e-3, the sleep
       and read-power benches cap their step at 100 ps, the control path
       has 769 devices instead of 828, and the pattern and access decks
       use a truncation tolerance of 20.
     - Not met: in the CI run of 3d4d45b (36.5 minutes on eight cores)
       the whole of .ci/run took 247.1 CPU-minutes, 220.3 of them ngspice
       analysis in the sign-off's benches and 12.9 in its faults, and the
       pattern 17.2 to 19.7 minutes a corner. The run of 88ca711 made the
       same iterations in 220.9 CPU-minutes, the pattern in 14.8 to 17.2.
       The macro decks now start without an operating point, which saved
       about 35 s a run (pending, pattern_cpu_time and ci_cpu_time, with
       four recorded attempts in design notes, sections 18, 22 and 25).
       With the read paths and decoder drawn, the budget became 180
       CPU-minutes and 25 a simulation: the CI run of 4459ffe took 218.1
       CPU-minutes (best 189.3 in the run of 248bb71) and the pattern at
       most 19.9 minutes, so pattern_cpu_time left the pending list and
       ci_cpu_time stays (design notes, section 39). Each bench's cost is
       in the README.
   * - L5
     - A 0.3 ns glitch on A3 at ss, 105 C left the latches closed on the
       glitch's word.
     - Serious
     - Each bit's detector compares its pin with the delayed latch input,
       and every pin edge also holds ATD for about the latch input delay, so
       EQ ends only after the last edge's value has reached the latches.
     - access at every corner: nine glitch reads (0.2 and 0.4 ns, high and
       low, 0.8, 1.6 and 2.4 ns after the address moved), own row
       glitch_readback, 0 wrong bits.
   * - L6
     - make test failed in a fresh clone with "No module named pytest".
     - Minor
     - make test and make pattern install numpy, pytest and klayout with
       pip first.
     - Both commands in a fresh clone with an empty HOME: make test passed
       (96 tests). make pattern simulated the pattern at tt (0 wrong bits)
       and then stopped in its read-back table on a bad format, which was
       fixed and the table written again from the same waves.
   * - L7
     - A wrong-way pulse of a mismatched sense amplifier was not excluded.
     - Minor
     - No change needed. The sense bench starts the amplifier and the data
       latch at the opposite value and repeats each read.
     - sense at ss, 40 samples: own rows sense_wrong_way and
       sense_read_errors, 0 in every sample. A word line delayed by up to
       1 ns more in the worst-offset sample still gave no wrong-way pulse
       (a run outside the configuration).
   * - L8
     - CW4 and CW8 in the ATD were plain capacitors standing for replica
       loads.
     - Minor
     - They are MOS gate copies of the loads that they stand for. The
       replica section word line in the section select had its 16 access
       gates inside an 11 fF plain capacitor as well. They are now one MOS
       gate load of 16 access devices, beside the wire estimate.
     - control_tt block bench (before the replica change), pattern and
       access at every corner, make m1-probe at sf and fs.

3. Review of the restart change
===============================

The change of L1 and L5 alters the timing rules of the plan, so it was
reviewed before it was completed, by reading and with cases worked step by
step on the circuit and its saved runs at ss. The table gives what that
review showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the compare alone, ATD fell when a glitched pin came back and
       rose again only when the glitch reached the latch input, so EQ could
       end in the gap with the restored level 0.01 to 0.13 ns ahead of the
       latch closing, and SEC_B could fall before the decode settled.
     - Serious
     - Every pin edge discharges a node that a weak PMOS recharges in about
       the latch input delay, and ATD holds while it is low.
     - access glitch reads at every corner (row glitch_readback).
   * - C2
     - Restarting the decode timer on every ATD fall would have moved EQ's
       end about 0.5 ns later and put the access at ss, 105 C near 4.7 ns.
     - Serious
     - That rule was not built. The edge hold of C1 covers the glitch case.
     - access at ss, -40 and 105 C (row access_time).
   * - C3
     - Reads from idle are slower than before, since ATD now lasts the
       latch input delay (3.95 to 4.35 ns at ss against 3.71 and 3.87 ns).
     - Minor
     - Accepted, since the restarted reads set the access time. The model
       must take the EQ term as the later of t_EQ and the input delay plus
       the compare.
     - access at ss; the model's EQ term is the later of t_EQ and
       t_decode, which holds the latch input delay and the compare (model
       bench, row model_agreement).
   * - C4
     - Wake figures of the control branch predated the latch clears of L3.
     - Minor
     - The branch was merged before its final runs.
     - sleep at every corner.

The review also worked these cases through and found them holding: a
restart in the same section with inverse data at 25 to 100 % of ACT at ss
(the bit lines are back at 1.06 V before SEC_B falls), a restart that also
changes the section, a write followed on WE falling by a read of another
row, two edges on different bits 0.3 ns apart, the wake-up read, the M1
order of PRE_B and the word line, and the hold margin of LE on a restart
(M2).

4. Review of the built specification
====================================

The specification as built was read in its netlists and its sign-off run,
and parts of it were run again. The table gives each failing case, its
severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The sleep bench let SLEEP fall 50 ps before a rising CLK edge only.
       In a run at ss, 1.08 V, -40 C with mismatch, SLEEP falling halfway
       through the CLK period gave READY 13.48 ns and Q 17.70 ns after it,
       about 2 ns later than the published figure.
     - Serious
     - Read from the sequencer: the clock gate opens on the first CLK edge
       after SLEEP has fallen through the synchroniser, so a SLEEP edge
       that just misses a falling CLK edge waits the longest. The sleep
       bench now wakes once with SLEEP just after CLK falls at the pin (it
       lags the source by 0.15 ns at ff to 0.45 ns at ss) and once just
       before CLK rises, and wake_ns is the later of the two. The
       datasheet's t_WAKE is that figure.
     - sleep at every corner, rows wake_time, retention and wake_output
       (the README's results name the run).
   * - V2
     - The pending row on the netlist label named no fault of the tool:
       the macro benches are labelled schematic because most of their
       cells are schematics.
     - Minor
     - The row is gone from signoff/pending. The README and the datasheet
       say which blocks each figure has extracted.
     - signoff/pending; README, section 4.
   * - V3
     - The WED copy chain followed WE_X down through its whole delay, so a
       WE low gap shorter than that delay let WED rise for the next write
       ahead of that edge's EQ.
     - Minor
     - WE_X falling resets the chain within two gate delays (WE_K resets
       the NOR3, NAND4 and EQ copies and the margin stages). The pattern
       writes with WE low gaps of 0.5 and 1.0 ns in turn, A holding through
       each gap.
     - pattern at every corner, rows function_typical and function.
   * - V4
     - The access bench's restarts into inverse data in one section were
       never run at sf and fs, where the PMOS-only precharge is weakest
       against the NMOS control chain.
     - Minor
     - make crossings-restart runs the whole macro's access bench, with the
       core, decoder and read paths extracted as in the sign-off, at sf
       and fs, 1.08 V, -40 and 105 C. In its run on 287581f every restart
       read-back, restart output, slow read and glitch read-back was right
       at the four corners, with the worst access 3.47 to 3.74 ns.
     - make crossings, restart group (doc/crossings.md, section 3.6).
   * - V5
     - The documents gave READY only at the third CLK rise, and Q as moving
       once per restarted read.
     - Minor
     - Second rise when SLEEP falls with CLK high; Q may show the
       interrupted word first.
     - logic testbench; access, row restart_output.
