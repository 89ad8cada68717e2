// ------------------------------------------------------------------------
// model_tt.svh   model parameters at tt, made by make model-tt
// ------------------------------------------------------------------------
// made at revision a6272f8

localparam real MODEL_VDD            = 1.8;
localparam real MODEL_GAIN           = 2642.6265;
localparam real MODEL_SWING_POSITIVE = 0.911812126;
localparam real MODEL_SWING_NEGATIVE = 0.911812096;
localparam real MODEL_SHARPNESS      = 8;
localparam real MODEL_A_FAST         = 0.249857652;
localparam real MODEL_A_SLOW         = 0.0623453508;
localparam real MODEL_OFFSET         = -0.000756832641;
localparam real MODEL_SETTLE_ERROR   = 0.000131310092;
