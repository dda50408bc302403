//----------------------------------------------------------------------
// towerwordram.sv  Real-number model of the 32 x 8 macro
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module towerwordram (
    input  wire [4:0]  A,
    input  wire [7:0]  D,
    input  wire        WE,
    input  wire        SLEEP,
    input  wire        CLK,
    output logic [7:0] Q,
    output wire        READY,
    input  wire        VDD,
    input  wire        VSS
);

    wire HOLD;

    twr_wake wake (.CLK(CLK), .SLEEP(SLEEP), .READY(READY), .HOLD(HOLD));

    // ------------------------------------------------------------------
    // Parameters, read from the file named by +towerwordram_params
    // ------------------------------------------------------------------

    real t_atd_ns;       // address pin to ATD rising
    real t_eq_ns;        // ATD rising to EQ falling, set by the decode timer alone
    real t_decode_ns;    // ATD rising to EQ falling, set by the latch input delay and compare
    real t_swl_ns;       // EQ falling to the section word line at half supply
    real c_bl_ff;        // bit-line capacitance
    real dv_sense_mv;    // bit-line split handed to the sense amplifier
    real i_cell_ua;      // cell read current
    real t_sense_ns;     // split reached to sense amplifier output switched
    real t_out_ns;       // data latch and output driver
    real t_restart_ns;   // word-line shut-off ahead of a restarted EQ release
    real t_hold_ns;      // HOLD falling to EQ falling, the read after wake-up
    real t_act_ns;       // ACT width of a read from idle
    real t_write_ns;     // section word line at half supply to the written cell flipped
    real e_access_pj;    // supply energy of one access
    real i_idle_ua;      // supply current with the address held
    real i_sleep_ua;     // supply current in power-down

    localparam int PARAMETERS = 16;

    bit [PARAMETERS-1:0] given = '0;
    bit                  loaded = 1'b0;

    string parameter_names [PARAMETERS] = '{
        "t_atd_ns",    "t_eq_ns",      "t_decode_ns", "t_swl_ns",
        "c_bl_ff",     "dv_sense_mv",  "i_cell_ua",   "t_sense_ns",
        "t_out_ns",    "t_restart_ns", "t_hold_ns",   "t_act_ns",
        "t_write_ns",  "e_access_pj",  "i_idle_ua",   "i_sleep_ua"
    };

    function automatic int parameter_index(input string name);
        for (int k = 0; k < PARAMETERS; k++)
            if (name == parameter_names[k]) return k;
        return -1;
    endfunction

    task automatic set_parameter(input int index, input real value);
        case (index)
            0:  t_atd_ns     = value;
            1:  t_eq_ns      = value;
            2:  t_decode_ns  = value;
            3:  t_swl_ns     = value;
            4:  c_bl_ff      = value;
            5:  dv_sense_mv  = value;
            6:  i_cell_ua    = value;
            7:  t_sense_ns   = value;
            8:  t_out_ns     = value;
            9:  t_restart_ns = value;
            10: t_hold_ns    = value;
            11: t_act_ns     = value;
            12: t_write_ns   = value;
            13: e_access_pj  = value;
            14: i_idle_ua    = value;
            15: i_sleep_ua   = value;
        endcase
    endtask

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // A decimal number with an optional exponent and nothing after it
    function automatic bit is_number(input string text);
        int k = 0;
        int digits = 0;
        if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
        while (k < text.len() && is_digit(text[k])) begin
            k++;
            digits++;
        end
        if (k < text.len() && text[k] == ".") begin
            k++;
            while (k < text.len() && is_digit(text[k])) begin
                k++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
            k++;
            if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
            if (k >= text.len() || !is_digit(text[k])) return 1'b0;
            while (k < text.len() && is_digit(text[k])) k++;
        end
        return k == text.len();
    endfunction

    function automatic string strip_comment(input string line);
        for (int k = 0; k < line.len(); k++)
            if (line[k] == "#") begin
                if (k == 0) return "";
                return line.substr(0, k - 1);
            end
        return line;
    endfunction

    initial begin : read_parameters
        string path, line, name, value, extra;
        int    file, fields, index, number;
        number = 0;

        if (!$value$plusargs("towerwordram_params=%s", path))
            $fatal(1, "towerwordram: no parameter file, give +towerwordram_params=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "towerwordram: can't open parameter file %s", path);

        while ($fgets(line, file)) begin
            number++;
            name  = "";
            value = "";
            extra = "";
            fields = $sscanf(strip_comment(line), "%s %s %s", name, value, extra);
            if (fields <= 0 || name == "") continue;
            if (fields != 2)
                $fatal(1, "towerwordram: %s line %0d: expected 'name value'", path, number);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "towerwordram: %s line %0d: unknown parameter %s", path, number, name);
            if (given[index])
                $fatal(1, "towerwordram: %s line %0d: %s given twice", path, number, name);
            if (!is_number(value))
                $fatal(1, "towerwordram: %s line %0d: %s is not a number", path, number, value);
            set_parameter(index, value.atoreal());
            given[index] = 1'b1;
        end
        $fclose(file);

        for (int k = 0; k < PARAMETERS; k++)
            if (!given[k]) $fatal(1, "towerwordram: %s: no value for %s", path, parameter_names[k]);

        // The restart and decode terms may be zero, every other one
        // divides or sets a delay and must be positive.
        if (t_atd_ns <= 0 || t_eq_ns <= 0 || t_decode_ns < 0 || t_swl_ns <= 0 || c_bl_ff <= 0
            || dv_sense_mv <= 0 || i_cell_ua <= 0 || t_sense_ns <= 0 || t_out_ns <= 0
            || t_restart_ns < 0 || t_hold_ns <= 0 || t_act_ns <= 0 || t_write_ns <= 0
            || e_access_pj <= 0 || i_idle_ua <= 0 || i_sleep_ua <= 0)
            $fatal(1, "towerwordram: %s: a parameter is out of range", path);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------
    // Access equation
    // ------------------------------------------------------------------

    function automatic real maximum(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    function automatic real minimum(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    // fF x mV / uA is ps
    function automatic real split_ns();
        return c_bl_ff * dv_sense_mv / i_cell_ua / 1000.0;
    endfunction

    // EQ lasts for the decode timer or the address path, whichever is later
    function automatic real equalize_ns();
        return maximum(t_eq_ns, t_decode_ns);
    endfunction

    // From idle, t_ATD + max(t_EQ, t_decode) + t_SWL + C_BL dV_sense / I_cell
    // + t_sense + t_out: ATD at the edge plus t_ATD, EQ released after
    // max(t_EQ, t_decode), then the word line to Q.
    function automatic real word_line_to_q_ns();
        return t_swl_ns + split_ns() + t_sense_ns + t_out_ns;
    endfunction

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    localparam int     SLOTS = 64;
    localparam realtime NEVER = 1.0e12;

    logic [7:0] memory [0:31];
    logic [7:0] q_data = 8'h00;

    // A read is a ticket. Q takes the word of a ticket when it arrives,
    // unless a later edge closed the data latch before its data came.
    int unsigned ticket = 0;
    int unsigned first_valid = 1;
    int unsigned arrival = 0;
    logic [7:0]  word_of [0:SLOTS-1];
    realtime     arrive_at [0:SLOTS-1];

    realtime eq_fall_at = -NEVER;         // EQ release of the latest access
    realtime act_rise_at = -NEVER;
    realtime act_fall_at = -NEVER;
    realtime word_line_off_at = -NEVER;   // NEVER while a write holds it on
    realtime sleep_fall_at = -NEVER;
    bit      wake_pending = 1'b0;

    bit         write_open = 1'b0;
    bit         write_spoilt = 1'b0;
    logic [4:0] write_address;
    int unsigned write_ticket;

    // Published figures
    real t_access_ns  = 0.0;
    real act_width_ns = 0.0;
    real wake_ns      = 0.0;
    real energy_pj    = 0.0;
    real supply_ua    = 0.0;

    wire powered = (VDD === 1'b1) && (VSS === 1'b0);

    assign Q = !powered            ? 8'hxx :
               (READY === 1'b1)    ? q_data :
               (READY === 1'b0)    ? 8'h00 : 8'hxx;

    initial
        for (int k = 0; k < 32; k++) memory[k] = 8'hxx;

    always @(powered)
        if (!powered)
            for (int k = 0; k < 32; k++) memory[k] = 8'hxx;

    always @(SLEEP or loaded)
        if (loaded) supply_ua = (SLEEP === 1'b0) ? i_idle_ua : i_sleep_ua;

    // ------------------------------------------------------------------
    // Output latch
    // ------------------------------------------------------------------

    always @(arrival)
        if (arrival >= first_valid && READY === 1'b1) begin
            q_data      = word_of[arrival % SLOTS];
            first_valid = arrival;
            if (wake_pending) begin
                wake_ns      = $realtime - sleep_fall_at;
                wake_pending = 1'b0;
            end
        end

    // The data latch closes on the raw ATD pulse. A pending read whose
    // sense output had switched well before that still reaches Q, one
    // whose sense output had not yet moved never does, and in between the
    // bits that change become unknown.
    task automatic close_data_latch(input realtime atd);
        realtime sensed;
        int      slot;
        realtime margin;
        slot = ticket % SLOTS;
        if (ticket < first_valid || arrive_at[slot] <= $realtime) return;
        sensed = arrive_at[slot] - t_out_ns;
        margin = t_out_ns / 2.0;
        if (atd < sensed - margin)
            first_valid = ticket + 1;
        else if (atd <= sensed + margin)
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (word_of[slot][bit_index] !== q_data[bit_index]) word_of[slot][bit_index] = 1'bx;
    endtask

    // EQ falls for the later of the timer and the address path. A read that
    // meets an active word line first waits for the shut-off handshake,
    // which starts at the edge or at the end of ACT, whichever is first.
    function automatic realtime eq_release(input realtime atd, input realtime shut_off_from);
        if (atd < eq_fall_at)
            return maximum(eq_fall_at, atd + t_decode_ns);
        return maximum(atd + equalize_ns(), minimum(atd, shut_off_from) + equalize_ns() + t_restart_ns);
    endfunction

    task automatic schedule(input logic [7:0] word, input realtime eq_fall);
        realtime now;
        int      slot;
        now = $realtime;
        ticket++;
        slot = ticket % SLOTS;
        word_of[slot]   = word;
        arrive_at[slot] = eq_fall + word_line_to_q_ns();
        arrival <= #(arrive_at[slot] - now) ticket;
    endtask

    // One access from an edge at the pins: address, WE or HOLD
    task automatic start_access(input logic [7:0] word, input realtime atd, input realtime eq_fall);
        close_data_latch(atd);
        if (atd >= act_fall_at) act_rise_at = atd;
        eq_fall_at       = eq_fall;
        act_fall_at      = eq_fall + t_act_ns - equalize_ns();
        word_line_off_at = act_fall_at;
        act_width_ns     = act_fall_at - act_rise_at;
        energy_pj        = energy_pj + e_access_pj;
        schedule(word, eq_fall);
    endtask

    function automatic logic [7:0] stored(input logic [4:0] address);
        return $isunknown(address) ? 8'hxx : memory[address];
    endfunction

    task automatic read_edge(input realtime shut_off_from);
        realtime atd;
        atd = $realtime + t_atd_ns;
        start_access(stored(A), atd, eq_release(atd, shut_off_from));
        t_access_ns = arrive_at[ticket % SLOTS] - $realtime;
    endtask

    // ------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------

    // Pins that move on one edge are taken together, whatever order the
    // simulator runs them in. D and A before the current time step are
    // kept, since the D latch closes on the falling edge of WE with a
    // zero hold time.
    realtime    step_at = -NEVER;
    logic [4:0] a_seen, a_before;
    logic [7:0] d_seen, d_before;
    logic       we_seen, hold_seen;

    always @(A or D or WE or HOLD) begin : pins
        bit we_rose, we_fell, hold_fell, a_moved;

        if ($realtime != step_at) begin
            step_at  = $realtime;
            a_before = a_seen;
            d_before = d_seen;
        end
        we_rose   = (we_seen !== 1'b1) && (WE === 1'b1);
        we_fell   = (we_seen === 1'b1) && (WE !== 1'b1);
        hold_fell = (hold_seen === 1'b1) && (HOLD === 1'b0);
        a_moved   = (A !== a_seen);
        a_seen    = A;
        d_seen    = D;
        we_seen   = WE;
        hold_seen = HOLD;

        if (!loaded || !powered || READY !== 1'b1) begin
            if (we_fell && write_open) memory[write_address] = 8'hxx;
            write_open = 1'b0;
        end else if (hold_fell) begin
            wake_read();
        end else begin
            if (we_fell && write_open) end_write();
            if (we_rose) begin_write();
            else if (write_open && a_moved) move_during_write();
            else if (WE === 1'b0 && (a_moved || we_fell)) read_edge(we_fell ? $realtime : word_line_off_at);
            else if (WE !== 1'b0 && WE !== 1'b1 && (a_moved || we_fell))
                for (int k = 0; k < 32; k++) if (k == A || $isunknown(A)) memory[k] = 8'hxx;
        end

        if (write_open && $realtime < arrive_at[write_ticket % SLOTS])
            word_of[write_ticket % SLOTS] = D;
    end

    // HOLD falling starts a read of the address at the pins
    task automatic wake_read();
        realtime eq_fall;
        eq_fall = $realtime + t_hold_ns;
        act_rise_at = $realtime;
        start_access(stored(A), $realtime, eq_fall);
        t_access_ns = arrive_at[ticket % SLOTS] - $realtime;
    endtask

    always @(negedge SLEEP) begin
        sleep_fall_at = $realtime;
        wake_pending  = 1'b1;
    end

    // SLEEP may rise only with WE low and ACT ended. Breaking that leaves
    // the word being written, or the row being read, unknown.
    always @(posedge SLEEP) begin
        if (write_open) memory[write_address] = 8'hxx;
        else if ($realtime < act_fall_at && !$isunknown(A)) memory[A] = 8'hxx;
        write_open  = 1'b0;
        first_valid = ticket + 1;
        q_data      = 8'h00;
        act_fall_at = -NEVER;
        word_line_off_at = -NEVER;
        eq_fall_at  = -NEVER;
    end

    // ------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------

    // WE rising is an access edge like an address edge. The word line
    // stays on through WED while WE is high, and the sense amplifiers read
    // the driven bit lines, so Q shows D from the access time on.
    task automatic begin_write();
        realtime atd;
        atd = $realtime + t_atd_ns;
        write_open    = 1'b1;
        write_spoilt  = $isunknown(A);
        write_address = A;
        start_access(D, atd, eq_release(atd, word_line_off_at));
        word_line_off_at = NEVER;
        write_ticket  = ticket;
        t_access_ns   = arrive_at[ticket % SLOTS] - $realtime;
    endtask

    // The address must be stable while WE is high. An edge ahead of the
    // word line only moves the write, since EQ holds the latches open. A
    // later one writes the old and the new word with whatever the bit
    // lines hold.
    task automatic move_during_write();
        realtime atd;
        atd = $realtime + t_atd_ns;
        if (atd < eq_fall_at) begin
            write_address = A;
            write_spoilt  = $isunknown(A);
            start_access(D, atd, eq_release(atd, NEVER));
            word_line_off_at = NEVER;
            write_ticket = ticket;
        end else begin
            if (!$isunknown(write_address)) memory[write_address] = 8'hxx;
            write_address = A;
            write_spoilt  = 1'b1;
            start_access(8'hxx, atd, eq_release(atd, atd));
            word_line_off_at = NEVER;
            write_ticket = ticket;
        end
    endtask

    // The word takes D as it was just before the falling edge of WE, if
    // the word line was on long enough to flip the cells. WE falling then
    // reads the word back through the shut-off handshake, which starts at
    // the edge because WED falls with WE.
    task automatic end_write();
        write_open = 1'b0;
        if (write_spoilt || $isunknown(write_address)) begin
            if (!$isunknown(write_address)) memory[write_address] = 8'hxx;
        end else if ($realtime < eq_fall_at + t_swl_ns + t_write_ns)
            memory[write_address] = 8'hxx;
        else
            memory[write_address] = d_before;
        word_line_off_at = $realtime;
        read_edge($realtime);
    endtask

endmodule
