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
       before, with, or 100 ps after it. The sweep from -0.3 to +0.5 ns is not
       built (pending, r3_edge_sweep).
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
     - t_ATD + max(t_EQ, t_decode) + t_SWL + split + sense + output.
     - Covered when the model lands (pending).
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
       designing). The pattern-bench probe at sf and fs is not built
       (pending, m1_precharge_probe).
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
     - The sense bench is not built (pending, sense_bench).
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
