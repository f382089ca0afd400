// =============================================================================
// seclift_seq_reset_tb.sv -- sequencer outputs known after reset from X
// =============================================================================

`timescale 1ns/1ps

module seclift_seq_reset_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real HALF_PERIOD  = 6.25;
    localparam int  RESET_CLOCKS = 4;
    localparam int  CONVERSIONS  = 4;
    localparam int  CLOCKS       = 8 * CONVERSIONS;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n;
    logic rs, re, rl;

    seclift_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .rs    (rs),
        .re    (re),
        .rl    (rl)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------

    int start_unknowns = 0;
    int samples        = 0;
    int unknowns       = 0;

    task automatic report(input string edge_name, input string name, input logic value);
        samples++;
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN at %0.3f ns, %s edge: %s %b", $realtime, edge_name, name, value);
        end
    endtask

    task automatic sample(input string edge_name);
        report(edge_name, "rs", rs);
        report(edge_name, "re", re);
        report(edge_name, "rl", rl);
    endtask

    // -------------------------------------------------------------------------
    // Reset and count
    // -------------------------------------------------------------------------

    // Two clocks run with rst_n unknown, so every register starts from X. The
    // reset is asserted and released between edges.
    initial begin
        rst_n = 1'bx;
        repeat (2) @(posedge clk);
        #3.0 start_unknowns = int'($isunknown(rs)) + int'($isunknown(re)) + int'($isunknown(rl));
        rst_n = 1'b0;

        repeat (RESET_CLOCKS) @(posedge clk);
        #3.0 rst_n = 1'b1;

        repeat (CLOCKS) begin
            @(negedge clk) sample("falling");
            @(posedge clk) sample("rising");
        end

        $display("SUMMARY start_unknowns=%0d samples=%0d unknowns=%0d",
                 start_unknowns, samples, unknowns);
        $finish;
    end

endmodule
