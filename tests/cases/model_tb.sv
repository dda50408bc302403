//----------------------------------------------------------------------
// model_tb.sv  Reads, a restart and a write-back on the model
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    logic [4:0] A = 5'd0;
    logic [7:0] D = 8'h00;
    logic       WE = 1'b0;
    logic       SLEEP;
    logic       CLK = 1'b0;
    wire  [7:0] Q;
    wire        READY;
    realtime    edge_at = 0.0;
    realtime    changed_at = 0.0;

    towerwordram dut (
        .A(A), .D(D), .WE(WE), .SLEEP(SLEEP), .CLK(CLK),
        .Q(Q), .READY(READY), .VDD(1'b1), .VSS(1'b0)
    );

    always #2.5 CLK = ~CLK;
    always @(Q) changed_at = $realtime;

    task automatic write(input logic [4:0] address, input logic [7:0] word);
        A  = address;
        D  = word;
        WE = 1'b1;
        #4.0 WE = 1'b0;
        #20.0;
    endtask

    task automatic report(input string label);
        $display("%s access_ns %.4f word %h model_ns %.4f act_ns %.4f",
                 label, changed_at - edge_at, Q, dut.t_access_ns, dut.act_width_ns);
    endtask

    initial begin
        SLEEP = 1'b1;
        #10.2 SLEEP = 1'b0;
        wait (READY === 1'b1);
        #1.0 $display("ready word %h", Q);
        #20.0;

        // writes, each read back as WE falls
        write(5'd3, 8'h5a);
        write(5'd4, 8'hc3);
        write(5'd5, 8'h0f);
        $display("written word %h", Q);

        // read from idle
        A = 5'd3;
        edge_at = $realtime;
        #20.0 report("idle");

        // A moves to 4, then to 5 while the read of 4 is active
        A = 5'd4;
        #2.0 A = 5'd5;
        edge_at = $realtime;
        #20.0 report("restart");

        // a word never written
        A = 5'd9;
        edge_at = $realtime;
        #20.0 report("unwritten");

        // power-down keeps the words, Q is 0 until the read after READY
        SLEEP = 1'b1;
        #1.0 $display("asleep word %h", Q);
        A = 5'd4;
        #30.1 SLEEP = 1'b0;
        wait (READY === 1'b1);
        #20.0 $display("awake word %h wake_ns %.4f", Q, dut.wake_ns);
        $finish;
    end

endmodule
