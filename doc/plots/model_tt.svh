// ------------------------------------------------------------------------
// model_tt.svh   model parameters at tt, made by make model-tt
// ------------------------------------------------------------------------
// made at revision 5c58825

localparam real MODEL_VDD            = 1.8;
localparam real MODEL_GAIN           = 2036.02047;
localparam real MODEL_SWING_POSITIVE = 0.63875311;
localparam real MODEL_SWING_NEGATIVE = 0.638660704;
localparam real MODEL_SHARPNESS      = 5;
localparam real MODEL_A_FAST         = 0.249859687;
localparam real MODEL_A_SLOW         = 0.0623455782;
localparam real MODEL_OFFSET         = 0.000191563143;
localparam real MODEL_SETTLE_ERROR   = 0.000137226704;
