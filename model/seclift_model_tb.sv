// =============================================================================
// seclift_model_tb.sv -- model conversions at every C_ch code
// =============================================================================

`timescale 1ns/1fs

module seclift_model_tb;

    localparam int CODES    = 8;
    localparam int PER_CODE = 5;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       rs, re, rl;
    logic [2:0] code;
    real        vin;
    real        vout;
    logic       valid;

    int step;

    seclift_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (1'b0),
        .rs    (rs),
        .re    (re),
        .rl    (rl)
    );

    seclift_stage_model stage (
        .rs    (rs),
        .re    (re),
        .rl    (rl),
        .code  (code),
        .vin   (vin),
        .vsub  (0.0),
        .vout  (vout),
        .valid (valid)
    );

    always #6.25 clk = ~clk;

    function automatic real level(input int n);
        case (n)
            1:       return 0.4;
            2:       return -0.4;
            3:       return 0.2;
            4:       return -0.2;
            default: return 0.0;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // One warm-up level and the pair at each code
    // -------------------------------------------------------------------------

    // Each level is applied while rs is high, and its result is read at the
    // end of the L that follows.
    initial begin
        step = 0;
        code = 3'd0;
        vin  = 0.0;
        #100 rst_n = 1'b1;

        for (int k = 0; k < CODES; k++) begin
            for (int n = 0; n < PER_CODE; n++) begin
                code = 3'(k);
                vin  = level(n);
                @(negedge rs);
                @(posedge valid);
                #1 $display("conversion %0d code %0d vin %.9e vout %.12e", step, k, vin, vout);
                step++;
            end
        end
        $display("conversions %0d", step);
        $finish;
    end

    // Clock-count watchdog
    initial begin
        repeat ((CODES * PER_CODE + 4) * 8 + 20) @(posedge clk);
        $fatal(1, "model: conversions stalled");
    end

endmodule
