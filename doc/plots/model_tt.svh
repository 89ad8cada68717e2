// ------------------------------------------------------------------------
// model_tt.svh   model parameters at tt, made by make model-tt
// ------------------------------------------------------------------------
// made at revision 2b45ef3

localparam real MODEL_VDD            = 1.8;
localparam real MODEL_GAIN           = 1947.74193;
localparam real MODEL_SWING_POSITIVE = 0.6466498;
localparam real MODEL_SWING_NEGATIVE = 0.646527719;
localparam real MODEL_SHARPNESS      = 5;
localparam real MODEL_A_FAST         = 0.249859687;
localparam real MODEL_A_SLOW         = 0.0623455782;
localparam real MODEL_OFFSET         = 0.000187943721;
localparam real MODEL_SETTLE_ERROR   = 0.000358917763;
