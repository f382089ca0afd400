// =============================================================================
// seclift_pipeline.sv -- 12-bit pipeline around the Seclift stage model
// =============================================================================

`timescale 1ns/1fs

module seclift_pipeline (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  code,
    input  real         vin,
    output logic [11:0] dout,
    output logic        ready
);

    localparam real VR            = 0.8;
    localparam int  BACKEND_BITS  = 11;
    localparam int  BACKEND_CODES = 1 << BACKEND_BITS;

    logic rs, re, rl;
    logic stage_valid;
    real  vsub, vout;
    int   decision, decision_held, level;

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
        .vsub  (vsub),
        .vout  (vout),
        .valid (stage_valid)
    );

    // -------------------------------------------------------------------------
    // 1.5-bit sub-ADC and reference subtraction
    // -------------------------------------------------------------------------

    always @* begin
        if (vin > VR / 4.0)       decision = 1;
        else if (vin < -VR / 4.0) decision = -1;
        else                      decision = 0;
        vsub = decision * VR;
    end

    // The stage takes vin and vsub at the fall of rs, so the decision is held
    // on the same edge.
    always @(negedge rs) begin
        decision_held = decision;
        ready         = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Ideal backend and code combination
    // -------------------------------------------------------------------------

    initial begin
        dout  = '0;
        ready = 1'b0;
    end

    always @(posedge stage_valid) begin
        level = int'($floor((vout + VR) / (2.0 * VR) * BACKEND_CODES));
        if (level < 0)                  level = 0;
        if (level > BACKEND_CODES - 1)  level = BACKEND_CODES - 1;
        dout  = 12'(level + (decision_held + 1) * (BACKEND_CODES / 2));
        ready = 1'b1;
    end

endmodule
