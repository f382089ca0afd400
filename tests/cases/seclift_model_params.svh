// =============================================================================
// seclift_model_params.svh -- model figures for the logic and model tests
// =============================================================================

// A test input, typed from the model bench's run at typical (design notes,
// section 11) and rounded. The model bench writes its own from block runs
// and never reads this file.

localparam real A           = 532.7;
localparam real A_X         = 8.055;
localparam real A_X_FAST    = 0.496;
localparam real C_IN        = 0.212e-12;
localparam real C_S         = 0.999e-12;
localparam real C_F         = 0.999e-12;
localparam real C_L         = 0.999e-12;
localparam real C_LS        = 1.087e-12;
localparam real C_A         = 1.71e-15;
localparam real C_CH0       = 0.0;
localparam real C_CH1       = 0.158e-12;
localparam real C_CH2       = 0.316e-12;
localparam real C_CH3       = 0.474e-12;
localparam real C_CH4       = 0.632e-12;
localparam real C_CH5       = 0.791e-12;
localparam real C_CH6       = 0.949e-12;
localparam real C_CH7       = 1.107e-12;
localparam real SLEW_RATE_0 = 115.5e6;
localparam real SLEW_RATE_7 = 67.1e6;
localparam real TAU_0       = 5.92e-9;
localparam real TAU_7       = 4.22e-9;
localparam real E_LEFT_0    = 1.01e-5;
localparam real E_LEFT_7    = 6.34e-4;
localparam real V_BENCH     = 0.789;
localparam real T_E_BENCH   = 36.54e-9;
localparam real T_GAP       = 0.96e-9;
