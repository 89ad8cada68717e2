// ------------------------------------------------------------------------
// lavets_channel_model.sv   real-number model of the Lavets channel
// ------------------------------------------------------------------------

module lavets_channel_model #(
    parameter int  RESET_PERIODS  = 3,
    parameter real GAIN           = 1000.0,
    parameter real SWING_POSITIVE = 1.2,
    parameter real SWING_NEGATIVE = 1.2,
    parameter real SHARPNESS      = 2.0,
    parameter real A_FAST         = 0.25,
    parameter real A_SLOW         = 0.0625,
    parameter real OFFSET         = 0.0,
    parameter real SETTLE_ERROR   = 0.0,
    parameter real BIAS_READY_NS  = 200.0
) (
    input  real  vdd,
    input  real  vss,
    input  logic clk,
    input  logic enable,
    input  logic speed,
    input  real  vin_p,
    input  real  vin_n,
    output real  vout_p,
    output real  vout_n,
    output logic ready
);

    timeunit 1ns;
    timeprecision 1ps;

    logic        bias_ready;
    realtime     enable_edge;
    logic        run;
    logic        reset;
    logic        period_fast;
    real         charge;
    real         next_output;
    real         output_held;

    // bias: high a start-up time after enable rises, low 0 to 50 ns after
    // enable falls. The fall lags by a fixed-seed xorshift draw, the same on
    // every run, so that a sequencer cleared by bias_ready alone would keep
    // ready high after enable has fallen. A start-up cut short by enable low
    // never raises bias_ready, because its wait ends less than the start-up
    // time after the last enable edge.
    localparam int unsigned BIAS_SEED         = 32'd20251;
    localparam int unsigned BIAS_FALL_STEPS   = 1000;
    localparam real         BIAS_FALL_STEP_NS = 0.05;

    int unsigned bias_draw;
    int unsigned bias_fall_steps;

    always @(enable) begin
        enable_edge = $realtime;
        if (enable === 1'b1) begin
            if (bias_ready !== 1'b1) bias_ready = 1'b0;
            fork
                #(BIAS_READY_NS) begin
                    if (enable === 1'b1 && $realtime - enable_edge > BIAS_READY_NS - 1e-3)
                        bias_ready = 1'b1;
                end
            join_none
        end else begin
            if (bias_draw == 0) bias_draw = BIAS_SEED;
            bias_draw ^= bias_draw << 13;
            bias_draw ^= bias_draw >> 17;
            bias_draw ^= bias_draw << 5;
            bias_fall_steps = bias_draw % (BIAS_FALL_STEPS + 1);
            fork
                begin
                    repeat (bias_fall_steps) #(BIAS_FALL_STEP_NS);
                    bias_ready = 1'b0;
                end
            join_none
        end
    end

    lavets_sequencer #(.RESET_PERIODS(RESET_PERIODS)) sequencer (
        .clk, .enable, .bias_ready, .run, .reset, .ready
    );

    // OTA output for a charge state u on Ci: the output y with y + e(y) = u,
    // where e(y) = (y / A) (1 + |y/V|^p) is the input that the OTA's DC
    // curve needs for y. Near mid-scale y = u / (1 + 1/A).
    function automatic real ota_input(input real level);
        real swing;
        real ratio;
        swing = (level >= 0.0) ? SWING_POSITIVE : SWING_NEGATIVE;
        ratio = ((level >= 0.0) ? level : -level) / swing;
        return level / GAIN * (1.0 + ratio ** SHARPNESS);
    endfunction

    // e(y) has the sign of y, so |y| < |u|
    function automatic real transfer(input real state);
        real low;
        real high;
        real middle;
        high = (state >= 0.0) ? state : -state;
        low  = -high;
        for (int round = 0; round < 60; round++) begin
            middle = 0.5 * (low + high);
            if (middle + ota_input(middle) > state) high = middle;
            else                                    low  = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // speed of the period, taken at its rising clk edge
    always @(posedge clk) begin
        period_fast <= speed;
        output_held <= next_output;
    end

    // charge transfer in p2, from the input sampled at the end of p1:
    //   y[n] = (1 - a) y[n-1] + a x[n] / (1 + 1/A)
    // the state is the charge on Ci, so that finite gain and swing act on
    // the output alone and not on what Ci keeps
    always @(negedge clk) begin
        real a;
        real target;
        real settled;
        if (run !== 1'b1 || reset !== 1'b0) begin
            charge      <= 0.0;
            next_output <= 0.0;
        end else begin
            a            = (period_fast === 1'b1) ? A_FAST : A_SLOW;
            target       = (1.0 - a) * charge + a * (vin_p - vin_n + OFFSET);
            settled      = target - SETTLE_ERROR * (target - charge);
            charge      <= settled;
            next_output <= transfer(settled);
        end
    end

    // outputs tied to mid-supply in reset
    assign vout_p = 0.5 * (vdd + vss) + ((reset === 1'b0) ? 0.5 * output_held : 0.0);
    assign vout_n = 0.5 * (vdd + vss) - ((reset === 1'b0) ? 0.5 * output_held : 0.0);

endmodule
