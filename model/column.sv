// ============================================================================
// column.sv - real-number model of the column at the out node
// ============================================================================

`timescale 1ns/1ps

module column_model #(
    parameter real GAIN_1        = 1.0,
    parameter real GAIN_4        = 4.0,
    parameter real GAIN_8        = 8.0,
    parameter real VREF          = 1.45,
    parameter real SHIFT         = 0.0,
    parameter real OFFSET        = 0.0,
    parameter real TAU_NS        = 20.0,
    parameter real EARLY_LEAD_NS = 20.0,
    parameter real NOISE_UV      = 0.0,
    parameter int  SEED          = 1,
    parameter real STEP_NS       = 1.0
) (
    input  logic       phi1,
    input  logic       phi2,
    input  logic [1:0] gain,
    input  logic       noise_on,
    input  real        col,
    output logic       phi1e,
    output logic       s_in,
    output real        out
);

    // ------------------------------------------------------------------------
    // Switch phases
    // ------------------------------------------------------------------------

    // S_rst opens with phi1e, which follows phi1 down at once. S_in opens
    // EARLY_LEAD_NS later and closes again with phi2.
    logic s_in_tail;

    assign phi1e = phi1 && !phi2;

    always @(negedge phi1) begin
        s_in_tail = 1'b1;
        #(EARLY_LEAD_NS) s_in_tail = 1'b0;
    end

    initial s_in_tail = 1'b0;

    assign s_in = phi1 || phi2 || s_in_tail;

    // ------------------------------------------------------------------------
    // Reset level, held when S_rst opens
    // ------------------------------------------------------------------------

    real reset_level;
    real noise_v;
    int  seed;

    initial begin
        reset_level = 0.0;
        noise_v     = 0.0;
        seed        = SEED;
    end

    // kT/C noise, one draw a row, input referred. $dist_normal returns an
    // integer, so the draw is taken in units of 1 nV.
    always @(negedge phi1e) begin
        reset_level = col;
        if (noise_on)
            noise_v = $dist_normal(seed, 0, $rtoi(NOISE_UV * 1000.0)) * 1e-9;
        else
            noise_v = 0.0;
    end

    // ------------------------------------------------------------------------
    // Gain of the selected code
    // ------------------------------------------------------------------------

    function automatic real gain_of(input logic [1:0] code);
        case (code)
            2'b00:   return GAIN_1;
            2'b01:   return GAIN_4;
            default: return GAIN_8;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Target level and one-pole settling
    // ------------------------------------------------------------------------

    function automatic real target();
        if (phi2)
            return VREF + SHIFT + OFFSET
                 + gain_of(gain) * (reset_level - col + noise_v);
        return VREF + SHIFT;
    endfunction

    initial out = VREF + SHIFT;

    always #(STEP_NS)
        out = target() + (out - target()) * $exp(-STEP_NS / TAU_NS);

endmodule
