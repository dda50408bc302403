//----------------------------------------------------------------------
// towerwordram_tb.sv  Self-checking testbench of the macro model
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module towerwordram_tb;

    localparam real PERIOD = 5.0;     // 200 MHz bench clock
    localparam real EPSILON = 0.001;
    localparam real MARGIN  = 0.05;   // around each expected Q edge
    localparam real IDLE    = 12.0;   // from an access edge until ACT has ended

    logic [4:0] A     = 5'd0;
    logic [7:0] D     = 8'h00;
    logic       WE    = 1'b0;
    logic       SLEEP;
    logic       CLK   = 1'b0;
    wire  [7:0] Q;
    wire        READY;

    towerwordram dut (
        .A     (A),
        .D     (D),
        .WE    (WE),
        .SLEEP (SLEEP),
        .CLK   (CLK),
        .Q     (Q),
        .READY (READY),
        .VDD   (1'b1),
        .VSS   (1'b0)
    );

    always #(PERIOD / 2.0) CLK = ~CLK;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int failures = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // The words the testbench has written
    logic [7:0] written [0:31];

    // Access times by the model's equation, from the terms of its parameter file
    function automatic real word_line_to_q_ns();
        return dut.t_swl_ns + dut.c_bl_ff * dut.dv_sense_mv / dut.i_cell_ua / 1000.0
               + dut.t_sense_ns + dut.t_out_ns;
    endfunction

    function automatic real access_ns();
        real equalize;
        equalize = (dut.t_eq_ns > dut.t_decode_ns) ? dut.t_eq_ns : dut.t_decode_ns;
        return dut.t_atd_ns + equalize + word_line_to_q_ns();
    endfunction

    function automatic real wake_read_ns();
        return dut.t_hold_ns + word_line_to_q_ns();
    endfunction

    // ------------------------------------------------------------------
    // Watchers
    // ------------------------------------------------------------------

    always @(READY or dut.HOLD)
        #0 check(dut.HOLD === ~READY && !$isunknown(READY), "HOLD is not the inverse of READY");

    always @(Q or READY)
        #0 if (READY === 1'b0) check(Q === 8'h00, $sformatf("Q is %h while READY is low", Q));

    // The gated clock must stand still from just after SLEEP rises.
    realtime sleep_rise = 0.0;
    always @(posedge SLEEP) sleep_rise = $realtime;

    always @(dut.wake.gated_clock_b)
        if (SLEEP === 1'b1 && $realtime > sleep_rise + EPSILON)
            check(1'b0, "gated clock moved in sleep");

    realtime clock_rise = 0.0;
    int      clock_edges = 0;
    always @(posedge CLK) begin
        clock_rise = $realtime;
        clock_edges++;
    end

    // ------------------------------------------------------------------
    // Reads and writes
    // ------------------------------------------------------------------

    // Q keeps the old word until the access time and then shows the new one.
    task automatic read(input logic [4:0] address, input string name);
        logic [7:0] old;
        old = Q;
        A = address;
        #(access_ns() - MARGIN);
        check(Q === old, $sformatf("%s: Q left %h before the access time (%h)", name, old, Q));
        #(2.0 * MARGIN);
        check(Q === written[address],
              $sformatf("%s: word %0d read as %h, written %h", name, address, Q, written[address]));
        #(IDLE - access_ns() - MARGIN);
    endtask

    // WE falling reads the written word back.
    task automatic write(input logic [4:0] address, input logic [7:0] word);
        A = address;
        D = word;
        #(IDLE);
        WE = 1'b1;
        #(PERIOD);
        WE = 1'b0;
        written[address] = word;
        #(access_ns() + MARGIN);
        check(Q === word, $sformatf("write of %h to word %0d read back as %h", word, address, Q));
        #(IDLE - access_ns() - MARGIN);
    endtask

    // ------------------------------------------------------------------
    // Sleep and wake-up
    // ------------------------------------------------------------------

    task automatic fall_asleep(input string name);
        SLEEP = 1'b1;
        #(EPSILON);
        check(READY === 1'b0 && dut.HOLD === 1'b1, {name, ": READY did not drop with SLEEP"});
        check(dut.wake.sync === 2'b00 && dut.wake.stop === 1'b0,
              {name, ": sequencer not reset by SLEEP"});
        check(Q === 8'h00, {name, ": Q not cleared by SLEEP"});
    endtask

    // SLEEP falls at OFFSET after a rising CLK edge with the address held
    // on WORD. READY must rise on the third gated edge, where a falling
    // SLEEP while CLK is high makes the first, and the word must reach Q
    // by the read that HOLD falling starts.
    task automatic wake(input real offset, input logic [4:0] word, input string name);
        int      edges;
        realtime fall, edge_zero, expected;

        A = word;
        @(posedge CLK);
        edge_zero = $realtime;
        #(offset);
        edges = CLK ? dut.wake.WAKE_EDGES - 1 : dut.wake.WAKE_EDGES;
        expected = edge_zero + edges * PERIOD;
        fall = $realtime;
        SLEEP = 1'b0;

        fork : wait_ready
            @(posedge READY) disable wait_ready;
            #(expected - fall + PERIOD) disable wait_ready;
        join

        check(READY === 1'b1, {name, ": READY did not rise"});
        check($realtime > expected - EPSILON && $realtime < expected + EPSILON,
              $sformatf("%s: READY %0.3f ns after SLEEP fell, expected %0.3f", name,
                        $realtime - fall, expected - fall));
        check(READY !== 1'b1 || clock_rise == $realtime, {name, ": READY not on a CLK edge"});
        check(dut.HOLD === 1'b0, {name, ": HOLD did not fall with READY"});
        $display("%-36s READY %6.3f ns after SLEEP fell", name, $realtime - fall);

        #(wake_read_ns() - MARGIN);
        check(Q === 8'h00, $sformatf("%s: Q is %h before the read after READY", name, Q));
        #(2.0 * MARGIN);
        check(Q === written[word], $sformatf("%s: word %0d read after READY as %h, written %h",
                                            name, word, Q, written[word]));
        #(IDLE);
    endtask

    // Every step of the sequencer, from SLEEP falling to the gate shut
    localparam int STATES = 5;
    string state_names [STATES] = '{"before the first edge", "synchroniser half set",
                                    "synchroniser set", "READY, gate open",
                                    "READY, gate shut"};

    function automatic bit in_state(input int state);
        case (state)
            0: return dut.wake.sync === 2'b00 && READY === 1'b0;
            1: return dut.wake.sync === 2'b01 && READY === 1'b0;
            2: return dut.wake.sync === 2'b11 && READY === 1'b0;
            3: return READY === 1'b1 && dut.wake.stop === 1'b0;
            4: return READY === 1'b1 && dut.wake.stop === 1'b1;
        endcase
        return 1'b0;
    endfunction

    // SLEEP falls 1 ns after a falling CLK edge, so the rising edges follow
    // it at 1.5, 6.5 and 11.5 ns, READY rises on the third, and the gate
    // shuts on the falling edge at 14 ns. SLEEP rises within each step.
    real state_times [STATES] = '{0.5, 4.0, 9.0, 12.5, 16.0};

    // After READY, SLEEP rises during the ACT of the read that HOLD started,
    // which the model answers by losing the word read. A spare word is held
    // on A for it and never read again.
    localparam logic [4:0] SPARE = 5'd30;

    task automatic sleep_in_state(input int state);
        string name;
        name = $sformatf("SLEEP %s", state_names[state]);
        A = SPARE;
        @(negedge CLK);
        #(1.0);
        SLEEP = 1'b0;
        #(state_times[state]);
        check(in_state(state), {name, ": state not reached"});
        fall_asleep(name);
        written[SPARE] = 8'hxx;
        #(4.0 * PERIOD);
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    real phases [6] = '{0.05, 1.25, PERIOD / 2.0 - 0.05, PERIOD / 2.0 + 0.05, 3.75, PERIOD - 0.05};

    initial begin
        for (int k = 0; k < 32; k++) written[k] = 8'hxx;

        // SLEEP is high through power-up
        SLEEP = 1'b1;
        #(3.0 * PERIOD);
        check(READY === 1'b0 && dut.HOLD === 1'b1 && Q === 8'h00, "outputs not reset by SLEEP");

        // First wake-up, address held on an unwritten word
        wake(1.25, 5'd0, "first wake-up");

        // Writes of every word, inverse data in neighbours
        for (int k = 0; k < 32; k++)
            write(k[4:0], (k % 2) ? 8'hAA ^ k[7:0] : 8'h55 ^ k[7:0]);

        // Reads, every bit changing between neighbours in time
        for (int k = 31; k >= 0; k--) read(k[4:0], $sformatf("read of word %0d", k));
        read(5'd0, "read of word 0 after 31");
        read(5'd31, "read of word 31 after 0");

        // A restarted read ends on the last word
        A = 5'd6;
        #(1.0);
        A = 5'd9;
        #(3.0 * IDLE);
        check(Q === written[9], $sformatf("restarted read gave %h, expected %h", Q, written[9]));

        // SLEEP falling at several CLK phases, the address moved to the
        // held word during sleep
        foreach (phases[k]) begin
            read(5'd3, "read before sleep");
            fall_asleep($sformatf("sleep %0d", k));
            #(2.0 * PERIOD);
            wake(phases[k], 5'd12 + k, $sformatf("wake at %0.2f ns", phases[k]));
        end

        // SLEEP in each state of the sequencer, each followed by a full
        // wake-up
        for (int state = 0; state < STATES; state++) begin
            read(5'd1, "read before sleep");
            fall_asleep("sleep before state");
            #(2.0 * PERIOD);
            sleep_in_state(state);
            wake(1.25, 5'd20 + state, $sformatf("wake after %s", state_names[state]));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
