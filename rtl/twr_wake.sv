//----------------------------------------------------------------------
// twr_wake.sv  Wake-up sequencer with a static clock gate
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module twr_wake #(
    parameter int WAKE_EDGES = 3    // gated CLK edges to READY, at least 3
) (
    input  logic CLK,
    input  logic SLEEP,
    output logic READY,
    output logic HOLD
);

    localparam int COUNT_LAST = WAKE_EDGES - 3;
    localparam int COUNT_BITS = (COUNT_LAST > 0) ? $clog2(COUNT_LAST + 1) : 1;

    logic                  gate_enable;
    logic                  gated_clock_b;
    logic                  stop;
    logic [1:0]            sync;
    logic [COUNT_BITS-1:0] count;
    logic                  reset;

    // ------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------

    // CLK must stay on pin A, the NMOS next to the output. With the enable
    // low on pin B the output is held high by its PMOS. With CLK on pin B
    // instead, the inner node is switched every cycle and the sleep current
    // at ff was about 20 nA higher in simulation.
    assign gate_enable = ~(SLEEP | stop);

    sg13g2_nand2_1 clock_gate (
        .Y (gated_clock_b),
        .A (CLK),
        .B (gate_enable)
    );

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------

    // The registers take SLEEP through always_comb, which a simulator runs
    // once at time zero after every always_ff has started. A SLEEP that is
    // high from time zero then resets them too, where a bare posedge SLEEP
    // left READY and HOLD unknown in Icarus. Synthesis makes it a wire.
    always_comb reset = SLEEP;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------

    // The enable rises as SLEEP falls, so a gated edge can be a runt that
    // coincides with the reset release. Only sync[0] has a D input that
    // differs from its reset value at that edge.
    always_ff @(negedge gated_clock_b or posedge reset)
        if (reset) sync <= '0;
        else       sync <= {sync[0], 1'b1};

    // ------------------------------------------------------------------
    // Wake-up count
    // ------------------------------------------------------------------

    // With three edges the count holds no state of its own and synthesis
    // folds it into READY.
    always_ff @(negedge gated_clock_b or posedge reset)
        if (reset) begin
            count <= '0;
            READY <= 1'b0;
        end else if (sync[1] && !READY) begin
            if (count == COUNT_LAST[COUNT_BITS-1:0]) READY <= 1'b1;
            else                                     count <= count + 1'b1;
        end

    assign HOLD = ~READY;

    // ------------------------------------------------------------------
    // Gate shut-off
    // ------------------------------------------------------------------

    // READY is taken on the falling CLK edge so that the enable drops while
    // CLK is low and the last gated pulse keeps its full width.
    always_ff @(posedge gated_clock_b or posedge reset)
        if (reset) stop <= 1'b0;
        else       stop <= READY;

endmodule
