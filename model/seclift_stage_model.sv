// =============================================================================
// seclift_stage_model.sv -- Seclift charge-equation model, one conversion
// =============================================================================

`timescale 1ns/1fs

module seclift_stage_model (
    input  logic       rs,
    input  logic       re,
    input  logic       rl,
    input  logic [2:0] code,
    input  real        vin,
    input  real        vsub,
    output real        vout,
    output logic       valid
);

    // Block figures at one corner, written by the model bench or a test case
    `include "seclift_model_params.svh"

    // -------------------------------------------------------------------------
    // Charge equations of one conversion
    // -------------------------------------------------------------------------

    real c_ch, share, beta, g, lambda, lambda_late;
    real target, slew_rate, tau, e_left, v_left;
    real e_static, e_coupling, v_carried;
    real t_e_start, t_e, v_sampled, v_subtracted;
    logic sampled;

    function automatic real c_ch_of(input logic [2:0] value);
        case (value)
            3'd0:    c_ch_of = C_CH0;
            3'd1:    c_ch_of = C_CH1;
            3'd2:    c_ch_of = C_CH2;
            3'd3:    c_ch_of = C_CH3;
            3'd4:    c_ch_of = C_CH4;
            3'd5:    c_ch_of = C_CH5;
            3'd6:    c_ch_of = C_CH6;
            default: c_ch_of = C_CH7;
        endcase
    endfunction

    initial begin
        vout    = 0.0;
        valid   = 1'b0;
        sampled = 1'b0;
    end

    // S ends: the sampled charge is held on C_s and C_f
    always @(negedge rs) begin
        v_sampled    = vin;
        v_subtracted = vsub;
        valid        = 1'b0;
        sampled      = (rs === 1'b0);
    end

    always @(posedge re) t_e_start = $realtime;

    // E ends: the OTA has settled for the request less the S-to-E gap
    always @(negedge re) t_e = ($realtime - t_e_start) * 1e-9 - T_GAP;

    // L ends: the level shift has applied its correction. An rl that leaves
    // X at reset ends no conversion.
    always @(negedge rl) if (sampled && rl === 1'b0) begin
        c_ch   = c_ch_of(code);
        beta   = C_F / (C_S + C_F + C_IN);
        g      = A * beta;
        target = (1.0 + C_S / C_F) * v_sampled - (C_S / C_F) * v_subtracted;

        // E: what the OTA's own transient left at codes 0 and 7, scaled to
        // this step by the longer slew and to this E by tau, and
        // interpolated on C_ch, which loads E
        share     = (c_ch - C_CH0) / (C_CH7 - C_CH0);
        slew_rate = 1.0 / (1.0 / SLEW_RATE_0 + share * (1.0 / SLEW_RATE_7 - 1.0 / SLEW_RATE_0));
        tau       = TAU_0 + share * (TAU_7 - TAU_0);
        e_left    = E_LEFT_0 * $pow(E_LEFT_7 / E_LEFT_0, share);
        v_left    = e_left * V_BENCH * $exp(($abs(target) - V_BENCH) / (slew_rate * tau))
                    * $exp(-(t_e - T_E_BENCH) / tau);
        if (v_left > $abs(target)) v_left = $abs(target);
        if (target < 0.0) v_left = -v_left;

        // L: the level shift leaves (1 + lambda)/G^2 of the static charge
        lambda   = ((C_S + C_IN) * beta + C_L - c_ch * (A_X * beta - 1.0)) / C_LS;
        e_static = (1.0 + lambda) / (g * g);

        // The OTA output falls by the output step as L begins, and the
        // coupling it keeps to the floating output node is returned by the loop
        e_coupling = C_A / (C_LS * g);

        // What E left reaches the output through the loop, with the folding
        // node still short of A_x by the part that arrives as the current dies
        lambda_late = lambda + c_ch * (A_X - A_X_FAST) * beta / C_LS;
        v_carried   = v_left * (1.0 + lambda_late) / g;

        vout  = target * (1.0 - e_static - e_coupling) - v_carried;
        valid = 1'b1;
    end

endmodule
