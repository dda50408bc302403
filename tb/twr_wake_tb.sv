//----------------------------------------------------------------------
// twr_wake_tb.sv  Self-checking testbench of the wake-up sequencer
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module twr_wake_tb;

    localparam real PERIOD    = 5.0;
    localparam real READY_MAX = 16.0;

    logic CLK   = 1'b0;
    logic SLEEP;
    logic READY;
    logic HOLD;

    int  failures    = 0;
    int  clock_edges = 0;
    int  gate_moves  = 0;
    real sleep_fall;

    twr_wake dut (
        .CLK   (CLK),
        .SLEEP (SLEEP),
        .READY (READY),
        .HOLD  (HOLD)
    );

    always #(PERIOD / 2.0) CLK = ~CLK;

    always @(posedge CLK) clock_edges++;
    always @(dut.gated_clock_b) gate_moves++;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    always @(READY or HOLD)
        #0 check(HOLD === ~READY && !$isunknown(READY), "HOLD is not the inverse of READY");

    // SLEEP falls at the given offset after a rising CLK edge. The gated
    // edge made when SLEEP falls while CLK is high counts as the first.
    task automatic wake(input real offset, input string name);
        int  expected;
        int  edges_at_fall;
        real delay;

        @(posedge CLK);
        #(offset);
        expected      = CLK ? dut.WAKE_EDGES - 1 : dut.WAKE_EDGES;
        edges_at_fall = clock_edges;
        sleep_fall    = $realtime;
        SLEEP         = 1'b0;

        fork : wait_ready
            @(posedge READY) disable wait_ready;
            #(READY_MAX + 1.0) disable wait_ready;
        join

        delay = $realtime - sleep_fall;
        check(READY === 1'b1, {name, ": READY never rose"});
        check(delay <= READY_MAX, $sformatf("%s: READY after %0.3f ns", name, delay));
        check(clock_edges - edges_at_fall == expected,
              $sformatf("%s: READY at CLK edge %0d, expected %0d", name,
                        clock_edges - edges_at_fall, expected));
        $display("%-16s READY %6.3f ns after SLEEP fell, CLK edge %0d", name, delay,
                 clock_edges - edges_at_fall);
    endtask

    task automatic quiet_gate(input string name);
        int moves;

        // the last gated pulse ends at the falling CLK edge
        @(negedge CLK);
        #(0.1);
        moves = gate_moves;
        repeat (6) @(posedge CLK);
        check(gate_moves == moves, {name, ": gated clock moved"});
    endtask

    task automatic fall_asleep(input string name);
        #(1.3);
        SLEEP = 1'b1;
        #(0.001);
        check(READY === 1'b0 && HOLD === 1'b1, {name, ": READY did not drop with SLEEP"});
        quiet_gate({name, " asleep"});
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    // SLEEP is set in the first time step, not at declaration, so that the
    // resets see a rising edge.
    initial begin
        SLEEP = 1'b1;
        #(0.1);
        check(READY === 1'b0 && HOLD === 1'b1, "outputs not reset while SLEEP is high");
        quiet_gate("first sleep");

        wake(PERIOD - 0.05, "low, edge near");
        quiet_gate("ready");
        fall_asleep("ready");

        wake(PERIOD / 2.0 + 0.3, "low, mid phase");
        fall_asleep("mid phase");

        wake(0.05, "high, after edge");
        fall_asleep("high early");

        wake(PERIOD / 2.0 - 0.05, "high, runt");
        fall_asleep("runt");

        // aborted wake-up
        @(posedge CLK);
        #(1.0);
        SLEEP = 1'b0;
        @(posedge CLK);
        @(posedge CLK);
        #(0.5);
        SLEEP = 1'b1;
        #(0.001);
        check(READY === 1'b0, "READY rose during an aborted wake-up");
        quiet_gate("aborted");

        wake(1.0, "after abort");
        fall_asleep("after abort");

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "twr_wake_tb failed");
        $finish;
    end

endmodule
