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
    // Sequencers
    // -------------------------------------------------------------------------

    // One sequencer is reset by rst_n, the other by pd with rst_n high
    logic clk = 1'b0;
    logic rst_n;
    logic pd;
    logic rs, re, rl;
    logic pd_rs, pd_re, pd_rl;

    seclift_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (1'b0),
        .rs    (rs),
        .re    (re),
        .rl    (rl)
    );

    seclift_seq pd_dut (
        .clk   (clk),
        .rst_n (1'b1),
        .pd    (pd),
        .rs    (pd_rs),
        .re    (pd_re),
        .rl    (pd_rl)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------

    int start_unknowns    = 0;
    int samples           = 0;
    int unknowns          = 0;
    int pd_start_unknowns = 0;
    int pd_samples        = 0;
    int pd_unknowns       = 0;

    function automatic int unknown_count(input logic s, input logic e, input logic l);
        return int'($isunknown(s)) + int'($isunknown(e)) + int'($isunknown(l));
    endfunction

    // One output of the sequencer reset by rst_n (by_pd 0) or by pd (by_pd 1)
    task automatic report(input bit by_pd, input string edge_name, input string name,
                          input logic value);
        if (by_pd) pd_samples++;
        else       samples++;
        if ($isunknown(value)) begin
            if (by_pd) pd_unknowns++;
            else       unknowns++;
            $display("UNKNOWN %s at %0.3f ns, %s edge: %s %b", by_pd ? "pd" : "rst_n",
                     $realtime, edge_name, name, value);
        end
    endtask

    task automatic sample(input string edge_name);
        report(1'b0, edge_name, "rs", rs);
        report(1'b0, edge_name, "re", re);
        report(1'b0, edge_name, "rl", rl);
        report(1'b1, edge_name, "rs", pd_rs);
        report(1'b1, edge_name, "re", pd_re);
        report(1'b1, edge_name, "rl", pd_rl);
    endtask

    // -------------------------------------------------------------------------
    // Reset and count
    // -------------------------------------------------------------------------

    // Two clocks run with rst_n and pd unknown, so every register starts from
    // X. Each is asserted and released between edges.
    initial begin
        rst_n = 1'bx;
        pd    = 1'bx;
        repeat (2) @(posedge clk);
        #3.0;
        start_unknowns    = unknown_count(rs, re, rl);
        pd_start_unknowns = unknown_count(pd_rs, pd_re, pd_rl);
        rst_n = 1'b0;
        pd    = 1'b1;

        repeat (RESET_CLOCKS) @(posedge clk);
        #3.0;
        rst_n = 1'b1;
        pd    = 1'b0;

        repeat (CLOCKS) begin
            @(negedge clk) sample("falling");
            @(posedge clk) sample("rising");
        end

        $display("SUMMARY start_unknowns=%0d samples=%0d unknowns=%0d pd_start_unknowns=%0d pd_samples=%0d pd_unknowns=%0d",
                 start_unknowns, samples, unknowns, pd_start_unknowns, pd_samples, pd_unknowns);
        $finish;
    end

endmodule
