// ============================================================================
// reset_tb.sv - unknown sequencer outputs in and after reset
// ============================================================================

`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  OUTPUTS   = 11;

    // ------------------------------------------------------------------------
    // Sequencer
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

    sequencer dut (.*);

    initial clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown output bits, each counted once
    // ------------------------------------------------------------------------

    int                 unknown_outputs = 0;
    bit [OUTPUTS-1:0]   counted         = '0;

    function automatic string output_name(input int index);
        case (index)
            10:      return "sel";
            9:       return "rst_px";
            8:       return "tx";
            7:       return "phi1";
            6:       return "phi2";
            5:       return "gain[1]";
            4:       return "gain[0]";
            3:       return "gain_invalid";
            2:       return "sample_rst";
            1:       return "sample_sig";
            default: return "busy";
        endcase
    endfunction

    task automatic check_outputs(input string when);
        logic [OUTPUTS-1:0] seen;
        seen = {sel, rst_px, tx, phi1, phi2, gain, gain_invalid, sample_rst, sample_sig, busy};
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(seen[index]) && !counted[index]) begin
                counted[index] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %s is %b %s", output_name(index), seen[index], when);
            end
    endtask

    // ------------------------------------------------------------------------
    // Reset with unknown and changing inputs, then release
    // ------------------------------------------------------------------------

    integer seed = 3;

    initial begin
        start   = 1'bx;
        gain_in = 2'bxx;

        // rst_n goes low between edges, so the first check follows one edge
        #(PERIOD_NS * 0.3) rst_n = 1'b0;

        for (int cycle = 0; cycle < 16; cycle++) begin
            @(posedge clk);
            #3.0;
            case (cycle % 4)
                0: begin start = 1'bx; gain_in = 2'bxx;           end
                1: begin start = 1'b1; gain_in = 2'bzz;           end
                2: begin start = 1'bz; gain_in = 2'($random(seed)); end
                3: begin start = 1'(($random(seed))); gain_in = 2'bx1; end
            endcase
            @(negedge clk);
            check_outputs($sformatf("in reset, cycle %0d", cycle));
        end

        // Release between edges with start low and the gain pins still unknown
        start = 1'b0;
        #(PERIOD_NS * 0.2) rst_n = 1'b1;
        for (int cycle = 0; cycle < 40; cycle++) begin
            if (cycle == 20)
                gain_in = 2'b01;
            @(negedge clk);
            check_outputs($sformatf("after release, cycle %0d", cycle));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
