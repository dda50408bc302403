//----------------------------------------------------------------------
// model_record_tb.sv  Long seeded operation record on the model
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module model_record_tb;

    localparam real PERIOD     = 5.0;    // bench clock and read cycle
    localparam real WRITE_HIGH = 3.5;    // WE high in a write cycle
    localparam real CHECK_LEAD = 0.25;   // Q is checked this long before the next edge
    localparam real SETTLE     = 10.0;   // ACT ends before SLEEP rises
    localparam int  SHOWN      = 50;     // failures printed in full

    logic [4:0] A = 5'd0;
    logic [7:0] D = 8'h00;
    logic       WE = 1'b0;
    logic       SLEEP;
    logic       CLK = 1'b0;
    wire  [7:0] Q;
    wire        READY;

    logic [7:0] reference [32];
    int         failures = 0;
    int         checks = 0;
    int         writes = 0, reads = 0, restarts = 0, sleeps = 0;
    int         operation = 0;

    towerwordram dut (
        .A(A), .D(D), .WE(WE), .SLEEP(SLEEP), .CLK(CLK),
        .Q(Q), .READY(READY), .VDD(1'b1), .VSS(1'b0)
    );

    always #(PERIOD / 2.0) CLK = ~CLK;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL operation %0d at %.3f ns: %s", operation, $realtime, message);
        end
    endtask

    task automatic check_word(input logic [4:0] address, input string kind);
        check(Q === reference[address],
              $sformatf("%s of word %0d gave %h, expected %h", kind, address, Q, reference[address]));
    endtask

    // Q must stay 0 while READY is low
    always @(Q or READY)
        if (READY === 1'b0 && SLEEP !== 1'bx)
            #0 if (READY === 1'b0 && Q !== 8'h00)
                check(1'b0, $sformatf("Q is %h while READY is low", Q));

    // ------------------------------------------------------------------
    // Operations
    // ------------------------------------------------------------------

    task automatic write(input logic [4:0] address, input logic [7:0] word);
        A  = address;
        D  = word;
        WE = 1'b1;
        #(WRITE_HIGH) WE = 1'b0;
        reference[address] = word;
        #(PERIOD - WRITE_HIGH);
    endtask

    task automatic read(input logic [4:0] address);
        A = address;
        #(PERIOD - CHECK_LEAD) check_word(address, "read");
        #(CHECK_LEAD);
    endtask

    // A moves again while the first read is active
    task automatic restart(input logic [4:0] first, input real delay, input logic [4:0] second);
        A = first;
        #(delay) A = second;
        #(PERIOD - CHECK_LEAD) check_word(second, "restarted read");
        #(CHECK_LEAD);
    endtask

    // SLEEP rises with ACT over and WE low, A moves while VDDP is off, and
    // SLEEP falls at the given phase after a rising CLK edge. READY must
    // come at the third rising edge, or the second when SLEEP falls with
    // CLK high, since the gate then passes an edge at once.
    task automatic sleep(input real duration, input real phase, input logic [4:0] address);
        realtime fall, ready_at;
        bit      clock_high;
        #(SETTLE) SLEEP = 1'b1;
        #(PERIOD) A = address;
        #(duration);
        @(posedge CLK);
        #(phase);
        clock_high = (CLK === 1'b1);
        SLEEP = 1'b0;
        fall = $realtime;
        wait (READY === 1'b1);
        ready_at = $realtime - fall;
        if (clock_high)
            check(ready_at > PERIOD && ready_at <= 2.0 * PERIOD,
                  $sformatf("READY %.3f ns after SLEEP fell with CLK high", ready_at));
        else
            check(ready_at > 2.0 * PERIOD && ready_at <= 3.0 * PERIOD,
                  $sformatf("READY %.3f ns after SLEEP fell with CLK low", ready_at));
        #(PERIOD - CHECK_LEAD) check_word(address, "read after wake-up");
        #(CHECK_LEAD);
    endtask

    // ------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------

    initial begin
        string path, line, kind;
        int    file, fields, first, second, word;
        real   delay, phase;

        if (!$value$plusargs("operations=%s", path)) $fatal(1, "no +operations=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "can't open %s", path);

        SLEEP = 1'b1;
        #(2.0 * PERIOD) SLEEP = 1'b0;
        wait (READY === 1'b1);
        #(2.0 * PERIOD);

        while ($fgets(line, file)) begin
            kind = "";
            if ($sscanf(line, "%s", kind) != 1 || kind == "") continue;
            operation++;
            if (kind == "W") begin
                if ($sscanf(line, "W %d %h", first, word) != 2) $fatal(1, "line %0d: bad write", operation);
                write(first, word);
                writes++;
            end else if (kind == "R") begin
                if ($sscanf(line, "R %d", first) != 1) $fatal(1, "line %0d: bad read", operation);
                read(first);
                reads++;
            end else if (kind == "S") begin
                if ($sscanf(line, "S %d %f %d", first, delay, second) != 3) $fatal(1, "line %0d: bad restart", operation);
                restart(first, delay, second);
                restarts++;
            end else if (kind == "Z") begin
                if ($sscanf(line, "Z %f %f %d", delay, phase, first) != 3) $fatal(1, "line %0d: bad sleep", operation);
                sleep(delay, phase, first);
                sleeps++;
            end else
                $fatal(1, "line %0d: unknown operation %s", operation, kind);
        end
        $fclose(file);

        $display("record operations %0d writes %0d reads %0d restarts %0d sleeps %0d checks %0d failures %0d time_ns %.1f",
                 operation, writes, reads, restarts, sleeps, checks, failures, $realtime);
        $finish;
    end

endmodule
