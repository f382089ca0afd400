// =============================================================================
// seclift_seq.sv -- Seclift phase sequencer, eight slots a conversion
// =============================================================================

module seclift_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic rs,
    output logic re,
    output logic rl
);

    // -------------------------------------------------------------------------
    // Reset and power-down
    // -------------------------------------------------------------------------

    // Power-down holds the sequencer in reset, so the phases rest in S. Its
    // release is timed as rst_n's, synchronous to clk, because a synchroniser
    // would keep flip-flops clocked while the stage is down.
    logic run_n;

    assign run_n = rst_n & ~pd;

    // -------------------------------------------------------------------------
    // Slot counter
    // -------------------------------------------------------------------------

    logic [2:0] slot;
    logic [2:0] slot_next;

    assign slot_next = slot + 3'd1;

    // Reset is asynchronous, so S is held from power-up on, before the clock
    // runs, and the summing nodes follow vcmi through the supply ramp.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) slot <= 3'd0;
        else        slot <= slot_next;
    end

    // -------------------------------------------------------------------------
    // Phase registers
    // -------------------------------------------------------------------------

    // The next slot is decoded into the registers, so the phase outputs are
    // flip-flop outputs and never glitch.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            rs <= 1'b1;
            re <= 1'b0;
            rl <= 1'b0;
        end else begin
            rs <= (slot_next <= 3'd1);
            re <= (slot_next >= 3'd2) && (slot_next <= 3'd4);
            rl <= (slot_next >= 3'd5);
        end
    end

endmodule
