// ============================================================================
// sequencer.sv - CDS row sequencer for the epicol column
// ============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] gain_in,
    output logic       sel,
    output logic       rst_px,
    output logic       tx,
    output logic       phi1,
    output logic       phi2,
    output logic [1:0] gain,
    output logic       gain_invalid,
    output logic       sample_rst,
    output logic       sample_sig,
    output logic       busy
);

    // ------------------------------------------------------------------------
    // Row timing in clock cycles
    // ------------------------------------------------------------------------

    localparam int ROW_LAST      = 79;
    localparam int RST_PX_END    = 10;
    localparam int PHI1_END      = 20;
    localparam int TX_BEGIN      = 22;
    localparam int TX_END        = 32;
    localparam int SAMPLE_RST_AT = 34;
    localparam int PHI2_BEGIN    = 36;
    localparam int SAMPLE_SIG_AT = 76;
    localparam int PHI2_END      = 79;

    localparam logic [1:0] CODE_INVALID = 2'b11;
    localparam logic [1:0] CODE_GAIN8   = 2'b10;

    logic [6:0] cycle;
    logic [6:0] cycle_next;
    logic       busy_next;
    logic       row_begin;

    // ------------------------------------------------------------------------
    // Row counter
    // ------------------------------------------------------------------------

    always_comb begin
        row_begin  = 1'b0;
        busy_next  = busy;
        cycle_next = cycle;
        if (!busy || cycle == 7'(ROW_LAST)) begin
            busy_next  = start;
            row_begin  = start;
            cycle_next = 7'd0;
        end else begin
            cycle_next = cycle + 7'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            cycle <= 7'd0;
        end else begin
            busy  <= busy_next;
            cycle <= cycle_next;
        end
    end

    // ------------------------------------------------------------------------
    // Phase outputs, decoded from the next cycle so that each is a flop
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel        <= 1'b0;
            rst_px     <= 1'b0;
            phi1       <= 1'b0;
            tx         <= 1'b0;
            sample_rst <= 1'b0;
            phi2       <= 1'b0;
            sample_sig <= 1'b0;
        end else begin
            sel        <= busy_next;
            rst_px     <= busy_next && cycle_next < 7'(RST_PX_END);
            phi1       <= busy_next && cycle_next < 7'(PHI1_END);
            tx         <= busy_next && cycle_next >= 7'(TX_BEGIN) && cycle_next < 7'(TX_END);
            sample_rst <= busy_next && cycle_next == 7'(SAMPLE_RST_AT);
            phi2       <= busy_next && cycle_next >= 7'(PHI2_BEGIN) && cycle_next < 7'(PHI2_END);
            sample_sig <= busy_next && cycle_next == 7'(SAMPLE_SIG_AT);
        end
    end

    // ------------------------------------------------------------------------
    // Gain code synchroniser and latch
    // ------------------------------------------------------------------------

    // A code is taken only after gain_sync has held it for STABLE_CYCLES
    // cycles. The pins are asynchronous, so a code on them for a little
    // under six cycles can still be sampled on six edges; seven samples keep
    // such a code, and the middle code of a skew of up to four cycles, out.
    localparam int STABLE_CYCLES = 7;

    logic [1:0] gain_meta;
    logic [1:0] gain_sync;
    logic [2:0] gain_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_meta <= CODE_GAIN8;
            gain_sync <= CODE_GAIN8;
            gain_held <= 3'd0;
        end else begin
            gain_meta <= gain_in;
            gain_sync <= gain_meta;
            if (gain_meta != gain_sync)
                gain_held <= 3'd0;
            else if (gain_held != 3'd7)
                gain_held <= gain_held + 3'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain         <= CODE_GAIN8;
            gain_invalid <= 1'b0;
        end else if (row_begin && gain_held >= 3'(STABLE_CYCLES - 1)) begin
            gain         <= (gain_sync == CODE_INVALID) ? CODE_GAIN8 : gain_sync;
            gain_invalid <= (gain_sync == CODE_INVALID);
        end
    end

endmodule
