// ============================================================================
// sequencer_tb.sv - self-checking sequencer bench on the column model
// ============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    // ------------------------------------------------------------------------
    // Clock, pin rule and tolerances
    // ------------------------------------------------------------------------

    localparam real PERIOD_NS   = 50.0;
    localparam int  ROW_CYCLES  = 80;
    localparam int  ROW_TIMEOUT = 200;
    localparam real LEAD_MIN_NS = 10.0;
    localparam real GAIN_TOL    = 0.005;
    localparam real REST_TOL_V  = 1.0e-3;

    // A code on the pins for 8 cycles has passed both synchroniser flops and
    // 6 stable cycles, so it must be latched. A code on the pins for under 6
    // cycles must never be. One held longer may be while it is still in
    // gain_sync, up to 2 cycles after it leaves the pins (3 allowed here).
    localparam real MUST_NS   = 8.0 * PERIOD_NS;
    localparam real HELD_NS   = 6.0 * PERIOD_NS - 0.001;
    localparam real WINDOW_NS = 3.0 * PERIOD_NS;

    localparam logic [1:0] CODE_GAIN1   = 2'b00;
    localparam logic [1:0] CODE_GAIN4   = 2'b01;
    localparam logic [1:0] CODE_GAIN8   = 2'b10;
    localparam logic [1:0] CODE_INVALID = 2'b11;

    // ------------------------------------------------------------------------
    // Sequencer and column model
    // ------------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       start;
    logic [1:0] gain_in;
    logic       sel;
    logic       rst_px;
    logic       tx;
    logic       phi1;
    logic       phi2;
    logic [1:0] gain;
    logic       gain_invalid;
    logic       sample_rst;
    logic       sample_sig;
    logic       busy;
    logic       phi1e;
    logic       s_in;
    real        col;
    real        out;

    sequencer dut (.*);

    // Default (nominal) parameters and noise off, so a settled phi2 level is
    // exactly VREF + SHIFT + OFFSET + gain (reset - signal).
    column_model column (
        .phi1     (phi1),
        .phi2     (phi2),
        .gain     (gain),
        .noise_on (1'b0),
        .col      (col),
        .phi1e    (phi1e),
        .s_in     (s_in),
        .out      (out)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int    failures   = 0;
    int    row        = 0;
    int    gain_reads = 0;
    string case_name  = "reset";
    string row_case   = "reset";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s, row %0d: %s", row_case, row, message);
    endtask

    task automatic finish_bench();
        $display("rows read: %0d", gain_reads);
        $display("failures = %0d", failures);
        $finish;
    endtask

    function automatic string code_name(input logic [1:0] code);
        case (code)
            CODE_GAIN1: return "gain 1";
            CODE_GAIN4: return "gain 4";
            CODE_GAIN8: return "gain 8";
            default:    return "gain 8 with gain_invalid";
        endcase
    endfunction

    // Built by assignment, because vvp 13 crashes on a string ternary whose
    // arms call a function.
    function automatic string codes_named(input logic [3:0] codes);
        string names;
        names = "";
        for (int code = 0; code < 4; code++)
            if (codes[code]) begin
                if (names != "")
                    names = {names, " or "};
                names = {names, code_name(2'(code))};
            end
        return names;
    endfunction

    // ------------------------------------------------------------------------
    // Gain pins and their history
    // ------------------------------------------------------------------------

    real        change_time[$];
    logic [1:0] change_code[$];
    integer     seed = 1;

    task automatic drive_gain(input logic [1:0] code);
        gain_in = code;
        change_time.push_back($realtime);
        change_code.push_back(code);
    endtask

    task automatic wait_until(input real when_ns);
        if (when_ns > $realtime)
            #(when_ns - $realtime);
    endtask

    // Changes land 2 ns after an edge, 2 ns before the next, or at a seeded
    // point between, so that both sampling outcomes occur.
    function automatic real offset_ns(input int index);
        case (index % 3)
            0:       return 2.0;
            1:       return PERIOD_NS - 2.0;
            default: return 1.0 + ($unsigned($random(seed)) % 48);
        endcase
    endfunction

    // Codes that may be latched at a row start at row_time, from the pins
    function automatic logic [3:0] allowed_codes(input real row_time,
                                                 input logic [1:0] old_code);
        logic [3:0] allowed;
        real        end_time;
        int         index;

        index = change_time.size() - 1;
        while (index > 0 && change_time[index] >= row_time)
            index--;
        if (row_time - change_time[index] >= MUST_NS)
            return 4'b0001 << change_code[index];

        allowed  = 4'b0001 << old_code;
        end_time = row_time;
        while (index >= 0 && end_time > row_time - WINDOW_NS) begin
            if (end_time - change_time[index] >= HELD_NS)
                allowed |= 4'b0001 << change_code[index];
            end_time = change_time[index];
            index--;
        end
        return allowed;
    endfunction

    // ------------------------------------------------------------------------
    // Row start and expected gain
    // ------------------------------------------------------------------------

    real        row_time = 0.0;
    logic [3:0] row_allowed;
    logic [1:0] latched = CODE_GAIN8;

    // Phase order flags of the row
    real        phi1e_fall_time = -1.0e9;
    bit         phi1_done;
    bit         tx_done;
    bit         phi2_begun;
    bit [7:0]   order_reported;

    // The row count goes last, because the driver wakes on it.
    always @(posedge phi1) begin
        row_time       = $realtime;
        row_allowed    = allowed_codes(row_time, latched);
        row_case       = case_name;
        phi1_done      = 1'b0;
        tx_done        = 1'b0;
        phi2_begun     = 1'b0;
        order_reported = '0;
        row            = row + 1;
    end

    // ------------------------------------------------------------------------
    // Pixel on the column line
    // ------------------------------------------------------------------------

    int  pixel_row = 0;
    real reset_level  = 2.10;
    real signal_level = 2.10;

    initial col = 2.10;

    always @(posedge rst_px) begin
        pixel_row++;
        reset_level = 2.10 - 0.005 * (pixel_row % 8);
        col         = reset_level;
    end

    always @(negedge tx) begin
        signal_level = reset_level - (0.040 + 0.015 * (pixel_row % 7));
        col          = signal_level;
    end

    // ------------------------------------------------------------------------
    // Gain read from out at sample_sig
    // ------------------------------------------------------------------------

    function automatic bit near(input real value, input real target);
        return (value > target * (1.0 - GAIN_TOL)) && (value < target * (1.0 + GAIN_TOL));
    endfunction

    always @(posedge sample_sig) begin : read_gain
        real        measured;
        logic [1:0] code;

        gain_reads++;
        measured = (out - column.VREF - column.SHIFT - column.OFFSET)
                 / (reset_level - signal_level);
        code = 2'bxx;
        if (near(measured, 1.0))
            code = CODE_GAIN1;
        else if (near(measured, 4.0))
            code = CODE_GAIN4;
        else if (near(measured, 8.0))
            code = (gain_invalid === 1'b1) ? CODE_INVALID : CODE_GAIN8;
        else
            fail($sformatf("gain %0.4f read at sample_sig, not 1, 4 or 8", measured));

        if (!$isunknown(code)) begin
            if (gain_invalid !== 1'b0 && code != CODE_INVALID)
                fail($sformatf("gain_invalid is %b with %s", gain_invalid, code_name(code)));
            else if (!row_allowed[code])
                fail($sformatf("%s latched, expected %s",
                               code_name(code), codes_named(row_allowed)));
            latched = code;
        end
    end

    // ------------------------------------------------------------------------
    // Phase order as the model sees it
    // ------------------------------------------------------------------------

    task automatic order_fail(input int rule, input string message);
        if (!order_reported[rule]) begin
            order_reported[rule] = 1'b1;
            fail(message);
        end
    endtask

    always @(negedge phi1)  phi1_done       = 1'b1;
    always @(negedge tx)    tx_done         = 1'b1;
    always @(posedge phi2)  phi2_begun      = 1'b1;
    always @(negedge phi1e) phi1e_fall_time = $realtime;

    always @(posedge tx)
        if (!phi1_done || phi2_begun)
            order_fail(0, "tx outside the hold between phi1 and phi2");

    always @(posedge sample_rst)
        if (!tx_done || phi2_begun)
            order_fail(1, "sample_rst outside the hold between tx and phi2");

    // Openings of S_in are judged 1 ps late, because the model's s_in can
    // dip for zero time at the fall of phi1 before its tail is set.
    always @(negedge s_in) begin
        #0.001;
        if (!s_in && (phi1e !== 1'b0 || $realtime - phi1e_fall_time < LEAD_MIN_NS))
            order_fail(2, "s_in opened less than 10 ns after phi1e fell");
    end

    always @(phi1, phi2, phi1e, tx, sample_rst, sample_sig) begin
        #0.001;
        if (phi1 && phi2)
            order_fail(3, "phi1 and phi2 together");
        if (phi1e && phi2)
            order_fail(4, "phi1e high in phi2");
        if (tx && (phi1 || phi2))
            order_fail(5, "tx with phi1 or phi2");
        if (sample_rst && (phi1 || phi2 || tx))
            order_fail(6, "sample_rst outside the hold");
        if (sample_sig && !phi2)
            order_fail(7, "sample_sig outside phi2");
    end

    // ------------------------------------------------------------------------
    // Outputs at every cycle of a row and at rest
    // ------------------------------------------------------------------------

    localparam int OUTPUTS = 8;

    function automatic string output_name(input int index);
        case (index)
            7:       return "busy";
            6:       return "sel";
            5:       return "rst_px";
            4:       return "phi1";
            3:       return "tx";
            2:       return "sample_rst";
            1:       return "phi2";
            default: return "sample_sig";
        endcase
    endfunction

    function automatic logic [OUTPUTS-1:0] expected_outputs(input int cycle);
        if (cycle < 0)
            return '0;
        return {1'b1,
                1'b1,
                1'(cycle < 10),
                1'(cycle < 20),
                1'(cycle >= 22 && cycle < 32),
                1'(cycle == 34),
                1'(cycle >= 36 && cycle < 79),
                1'(cycle == 76)};
    endfunction

    bit                 monitor_on   = 1'b0;
    int                 cycle_in_row = -1;
    logic [1:0]         row_gain;
    logic               row_invalid;
    bit   [OUTPUTS:0]   reported     = '0;

    always @(negedge clk) if (monitor_on) begin : phases
        logic [OUTPUTS-1:0] seen;
        logic [OUTPUTS-1:0] wanted;

        seen = {busy, sel, rst_px, phi1, tx, sample_rst, phi2, sample_sig};
        if (phi1 === 1'b1 && (cycle_in_row < 0 || cycle_in_row == ROW_CYCLES - 1)) begin
            cycle_in_row = 0;
            reported     = '0;
            row_gain     = gain;
            row_invalid  = gain_invalid;
        end else if (cycle_in_row >= 0) begin
            cycle_in_row++;
            if (cycle_in_row == ROW_CYCLES) begin
                cycle_in_row = -1;
                reported     = '0;
            end
        end

        wanted = expected_outputs(cycle_in_row);
        for (int index = 0; index < OUTPUTS; index++)
            if (seen[index] !== wanted[index] && !reported[index]) begin
                reported[index] = 1'b1;
                if (cycle_in_row < 0)
                    fail($sformatf("%s is %b at rest", output_name(index), seen[index]));
                else
                    fail($sformatf("%s is %b at cycle %0d", output_name(index),
                                   seen[index], cycle_in_row));
            end

        if (cycle_in_row > 0 && {gain, gain_invalid} !== {row_gain, row_invalid}
                && !reported[OUTPUTS]) begin
            reported[OUTPUTS] = 1'b1;
            fail($sformatf("gain or gain_invalid changed at cycle %0d", cycle_in_row));
        end
    end

    // ------------------------------------------------------------------------
    // Row waits with a cycle limit
    // ------------------------------------------------------------------------

    int awaited_row   = 0;
    int waited_cycles = 0;
    int watched_row   = 0;

    always @(posedge clk) begin
        waited_cycles = (row < awaited_row && row == watched_row) ? waited_cycles + 1 : 0;
        watched_row   = row;
        if (waited_cycles > ROW_TIMEOUT) begin
            fail($sformatf("no row started within %0d cycles", ROW_TIMEOUT));
            finish_bench();
        end
    end

    task automatic await_row(input int target);
        awaited_row = target;
        wait (row >= target);
    endtask

    task automatic expect_rest(input string where);
        if ({busy, sel, rst_px, phi1, tx, sample_rst, phi2, sample_sig, phi1e, s_in} !== '0)
            fail($sformatf("outputs not at rest %s", where));
        if (out < column.VREF + column.SHIFT - REST_TOL_V
                || out > column.VREF + column.SHIFT + REST_TOL_V)
            fail($sformatf("out %0.4f V at rest %s", out, where));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic [1:0] codes_single  [6] = '{2'b00, 2'b01, 2'b10, 2'b11, 2'b00, 2'b10};
    logic [1:0] codes_rows    [7] = '{2'b00, 2'b01, 2'b10, 2'b11, 2'b01, 2'b00, 2'b10};
    logic [1:0] codes_invalid [7] = '{2'b11, 2'b01, 2'b11, 2'b00, 2'b11, 2'b10, 2'b01};
    logic [1:0] path_together [7] = '{2'b00, 2'b01, 2'b10, 2'b00, 2'b10, 2'b01, 2'b00};
    int         skews         [5] = '{1, 2, 3, 4, 6};
    real        passing_ns    [7] = '{50.0, 100.0, 150.0, 200.0, 250.0, 280.0, 295.0};
    real        passing_end_ns[3] = '{2.0, 25.0, 48.0};
    int         release_cycle [4] = '{0, 40, 79, 79};
    real        release_ns    [4] = '{2.0, 25.0, 2.0, 48.0};

    initial begin : cases
        int         base;
        int         index;
        logic [1:0] from_code;
        logic [1:0] to_code;
        logic [1:0] halfway;
        real        first_time;
        real        raise_time;
        real        earlier_time;
        real        pulse_end;
        real        lead_ns;

        // Reset
        rst_n = 1'b0;
        start = 1'b0;
        drive_gain(CODE_GAIN8);
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 2.0) monitor_on = 1'b1;
        #7.0 rst_n = 1'b1;
        repeat (10) @(posedge clk);

        // Single rows at every gain
        for (int step = 0; step < 6; step++) begin
            case_name = $sformatf("single row, %s", code_name(codes_single[step]));
            #13.0 drive_gain(codes_single[step]);
            repeat (12) @(posedge clk);
            base = row;
            #9.0 start = 1'b1;
            @(posedge clk);
            #21.0 start = 1'b0;
            await_row(base + 1);
            repeat (ROW_CYCLES + 12) @(posedge clk);
            if (row != base + 1)
                fail($sformatf("%0d rows for one start pulse", row - base));
            expect_rest("after a single row");
        end

        // Rows back to back at every gain
        #17.0 start = 1'b1;
        for (int step = 0; step < 7; step++) begin
            await_row(row + 1);
            case_name = $sformatf("back to back, %s", code_name(codes_rows[step]));
            wait_until(row_time + 40 * PERIOD_NS + 17.0);
            drive_gain(codes_rows[step]);
            await_row(row + 3);
        end

        // Both bits together at each cycle offset, every change of code
        case_name = "together, set-up";
        await_row(row + 1);
        wait_until(row_time + 30 * PERIOD_NS + 11.0);
        drive_gain(path_together[0]);
        await_row(row + 2);
        index = 0;
        for (int cycle = 0; cycle < ROW_CYCLES; cycle++)
            for (int step = 0; step < 6; step++) begin
                from_code = path_together[step];
                to_code   = path_together[step + 1];
                case_name = $sformatf("together %b to %b at cycle %0d",
                                      from_code, to_code, cycle);
                base = row;
                wait_until(row_time + cycle * PERIOD_NS + offset_ns(index));
                drive_gain(to_code);
                await_row(base + 2);
                index++;
            end

        // Bits skewed by 1 to 4 and by 6 cycles, both orders
        case_name = "skew, set-up";
        wait_until(row_time + 30 * PERIOD_NS + 11.0);
        drive_gain(CODE_GAIN4);
        await_row(row + 2);
        for (int skew = 0; skew < 5; skew++)
            for (int first = 0; first < 2; first++)
                for (int cycle = 0; cycle < ROW_CYCLES; cycle++)
                    for (int turn = 0; turn < 2; turn++) begin
                        from_code = turn ? CODE_GAIN8 : CODE_GAIN4;
                        to_code   = turn ? CODE_GAIN4 : CODE_GAIN8;
                        halfway   = from_code;
                        halfway[first] = to_code[first];
                        case_name = $sformatf("skew %0d, %b to %b via %b at cycle %0d",
                                              skews[skew], from_code, to_code, halfway, cycle);
                        base = row;
                        first_time = row_time + cycle * PERIOD_NS + offset_ns(index);
                        wait_until(first_time);
                        drive_gain(halfway);
                        wait_until(first_time + skews[skew] * PERIOD_NS);
                        drive_gain(to_code);
                        await_row(base + 2);
                        index++;
                    end

        // 11 held for whole rows
        for (int step = 0; step < 7; step++) begin
            case_name = $sformatf("11 held, then %b", codes_invalid[step]);
            wait_until(row_time + 50 * PERIOD_NS + 23.0);
            drive_gain(codes_invalid[step]);
            await_row(row + 3);
        end

        // 11 passing for under 6 cycles, ending near the next row start
        for (int base_step = 0; base_step < 3; base_step++) begin
            from_code = 2'(base_step);
            case_name = $sformatf("11 passing, set-up %b", from_code);
            wait_until(row_time + 30 * PERIOD_NS + 11.0);
            drive_gain(from_code);
            await_row(row + 2);
            for (int width = 0; width < 7; width++)
                for (int early = -3; early <= 8; early++)
                    for (int phase = 0; phase < 3; phase++) begin
                        lead_ns = early * PERIOD_NS + passing_end_ns[phase];
                        if (lead_ns > 0.0)
                            case_name = $sformatf("11 for %0.0f ns in %b, %0.0f ns before a row",
                                                  passing_ns[width], from_code, lead_ns);
                        else
                            case_name = $sformatf("11 for %0.0f ns in %b, %0.0f ns into a row",
                                                  passing_ns[width], from_code, -lead_ns);
                        base = row;
                        pulse_end = row_time + ROW_CYCLES * PERIOD_NS - lead_ns;
                        wait_until(pulse_end - passing_ns[width]);
                        drive_gain(CODE_INVALID);
                        wait_until(pulse_end);
                        drive_gain(from_code);
                        await_row(base + 1);
                    end
        end

        // Start released mid-row, then raised between edges
        for (int step = 0; step < 4; step++) begin
            case_name = $sformatf("start released %0.0f ns into cycle %0d",
                                  release_ns[step], release_cycle[step]);
            await_row(row + 1);
            base = row;
            wait_until(row_time + release_cycle[step] * PERIOD_NS + release_ns[step]);
            start = 1'b0;
            repeat (ROW_CYCLES - release_cycle[step] + 20) @(posedge clk);
            if (row != base)
                fail("a row started after start was released");
            expect_rest("after start was released");

            case_name = $sformatf("start raised %0.0f ns after an edge", 7.0 + 13.0 * step);
            #(7.0 + 13.0 * step);
            raise_time = $realtime;
            start = 1'b1;
            await_row(base + 1);
            if (row_time - raise_time > PERIOD_NS)
                fail("row began more than one cycle after start rose");
        end

        // Start dropped and raised again inside a row
        case_name = "start low from cycle 10 to 50";
        await_row(row + 1);
        base = row;
        earlier_time = row_time;
        wait_until(row_time + 10 * PERIOD_NS + 5.0);
        start = 1'b0;
        wait_until(row_time + 50 * PERIOD_NS + 5.0);
        start = 1'b1;
        await_row(base + 1);
        if (row_time != earlier_time + ROW_CYCLES * PERIOD_NS)
            fail("next row did not follow at cycle 80");

        case_name = "start pulse at cycle 30 only";
        base = row;
        wait_until(row_time + 5 * PERIOD_NS + 5.0);
        start = 1'b0;
        wait_until(row_time + 30 * PERIOD_NS + 5.0);
        start = 1'b1;
        wait_until(row_time + 31 * PERIOD_NS + 5.0);
        start = 1'b0;
        repeat (ROW_CYCLES + 20) @(posedge clk);
        if (row != base)
            fail("a row started from a start pulse inside a row");
        expect_rest("after a start pulse inside a row");

        // End
        case_name = "end";
        if (gain_reads != row)
            fail($sformatf("%0d rows started, %0d gains read", row, gain_reads));
        finish_bench();
    end

endmodule
