//----------------------------------------------------------------------
// twr_wake_reset_tb.sv  Unknown outputs of twr_wake under SLEEP
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module twr_wake_reset_tb;

    localparam real PERIOD = 5.0;
    localparam real SETTLE = 0.5;   // after SLEEP rises, before outputs are sampled
    localparam real STEP   = 0.1;
    localparam int  UNITS  = 3;
    localparam int  SHOWN  = 20;    // unknown samples printed

    localparam int START_HIGH    = 0;
    localparam int START_UNKNOWN = 1;
    localparam int SEQUENCE      = 2;

    string unit_name [UNITS] = '{"start high", "start unknown", "sequence"};

    // SLEEP of the first unit is high from time zero, with no edge. The
    // others start unknown.
    logic [UNITS-1:0] clock;
    logic [UNITS-1:0] sleep = 3'bxx1;
    wire  [UNITS-1:0] ready;
    wire  [UNITS-1:0] hold;

    real rise_time [UNITS] = '{0.0, 0.0, 0.0};
    int  samples           = 0;
    int  unknowns          = 0;

    // ------------------------------------------------------------------
    // Units under test
    // ------------------------------------------------------------------

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        twr_wake wake (
            .CLK   (clock[unit]),
            .SLEEP (sleep[unit]),
            .READY (ready[unit]),
            .HOLD  (hold[unit])
        );

        always @(posedge sleep[unit]) rise_time[unit] = $realtime;
    end

    // ------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------

    // Every output is sampled while its SLEEP has been high for SETTLE.
    task automatic sample(input int unit);
        if (sleep[unit] !== 1'b1 || $realtime - rise_time[unit] < SETTLE) return;
        samples++;
        if ($isunknown(ready[unit])) report(unit, "READY", ready[unit]);
        if ($isunknown(hold[unit]))  report(unit, "HOLD", hold[unit]);
    endtask

    task automatic report(input int unit, input string pin, input logic value);
        unknowns++;
        if (unknowns <= SHOWN)
            $display("UNKNOWN at %0.3f ns: %s of unit '%s' is %b", $realtime, pin,
                     unit_name[unit], value);
    endtask

    // Samples fall halfway between stimulus steps, so none races an edge.
    initial begin
        #(STEP / 2.0);
        forever begin
            for (int unit = 0; unit < UNITS; unit++) sample(unit);
            #(STEP);
        end
    end

    // ------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------

    logic clock_run = 1'b0;
    always #(PERIOD / 2.0) clock_run = ~clock_run;

    logic sequence_clock_on = 1'b0;
    logic sequence_clock_level;

    assign clock[START_HIGH]    = clock_run;
    assign clock[START_UNKNOWN] = ($realtime < 2.0) ? 1'bx : clock_run;
    assign clock[SEQUENCE]      = sequence_clock_on ? clock_run : sequence_clock_level;

    // ------------------------------------------------------------------
    // Sequence unit
    // ------------------------------------------------------------------

    task automatic wake_up(input int edges);
        @(negedge clock_run);
        sleep[SEQUENCE] = 1'b0;
        repeat (edges) @(posedge clock_run);
        #(1.0);
    endtask

    initial begin
        // power-up with SLEEP and CLK unknown
        #(2.0);
        sleep[START_UNKNOWN] = 1'b1;

        // SLEEP rises with CLK unknown, then CLK starts
        sequence_clock_level = 1'bx;
        #(1.0);
        sleep[SEQUENCE] = 1'b1;
        #(10.0);
        sequence_clock_on = 1'b1;

        // SLEEP during each step of the wake count and after READY, at
        // either CLK level
        for (int edges = 1; edges <= 5; edges++) begin
            wake_up(edges);
            sleep[SEQUENCE] = 1'b1;
            #(3.0 * PERIOD);
            wake_up(edges);
            @(negedge clock_run);
            #(0.3);
            sleep[SEQUENCE] = 1'b1;
            #(3.0 * PERIOD);
        end

        // SLEEP with CLK stopped high, then low
        for (int level = 1; level >= 0; level--) begin
            wake_up(5);
            sequence_clock_level = level[0];
            sequence_clock_on    = 1'b0;
            #(1.0);
            sleep[SEQUENCE] = 1'b1;
            #(4.0 * PERIOD);
            sequence_clock_on = 1'b1;
        end

        #(2.0 * PERIOD);
        if (samples < 1000) $fatal(1, "only %0d output samples were taken", samples);
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
