// =============================================================================
// seclift_seq.sv -- Seclift phase sequencer, eight slots a conversion
// =============================================================================

module seclift_seq (
    input  logic clk,
    input  logic rst_n,
    output logic rs,
    output logic re,
    output logic rl
);

    // -------------------------------------------------------------------------
    // Slot counter
    // -------------------------------------------------------------------------

    logic [2:0] slot;
    logic [2:0] slot_next;

    assign slot_next = slot + 3'd1;

    // Reset is asynchronous, so S is held from power-up on, before the clock
    // runs, and the summing nodes follow vcmi through the supply ramp.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) slot <= 3'd0;
        else        slot <= slot_next;
    end

    // -------------------------------------------------------------------------
    // Phase registers
    // -------------------------------------------------------------------------

    // The next slot is decoded into the registers, so the phase outputs are
    // flip-flop outputs and never glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
