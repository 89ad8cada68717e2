// ------------------------------------------------------------------------
// lavets_channel_model.sv   real-number model of the Lavets channel
// ------------------------------------------------------------------------

module lavets_channel_model #(
    parameter int  RESET_PERIODS  = 3,
    parameter int  SETTLE_PERIODS = 2,
    parameter int  TABLE_POINTS   = 2,
    parameter logic [32*TABLE_POINTS-1:0] TABLE_CHARGE = {-32'sd1000000000, 32'sd1000000000},
    parameter logic [32*TABLE_POINTS-1:0] TABLE_OUTPUT = {-32'sd1000000000, 32'sd1000000000},
    parameter real TRANSFER_GAIN  = 1.0,
    parameter real A_SLOW         = 0.0625,
    parameter real A_EIGHTH       = 0.125,
    parameter real A_FAST         = 0.25,
    parameter real A_HALF         = 0.5,
    parameter real OFFSET         = 0.0,
    parameter real SETTLE_ERROR   = 0.0,
    parameter real BIAS_READY_NS  = 200.0
) (
    input  real  vdd,
    input  real  vss,
    input  logic clk,
    input  logic enable,
    input  logic speed,
    input  logic double_speed,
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
    logic        speed_first;
    logic        speed_second;
    logic        double_first;
    logic        double_second;
    logic [1:0]  period_code;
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

    lavets_sequencer #(.RESET_PERIODS(RESET_PERIODS), .SETTLE_PERIODS(SETTLE_PERIODS)) sequencer (
        .clk, .enable, .bias_ready, .run, .reset, .ready
    );

    // table point, in volts from signed nanovolts, first point first
    function automatic real table_value(input logic [32*TABLE_POINTS-1:0] column, input int index);
        return 1e-9 * $signed(column[32*(TABLE_POINTS-1-index) +: 32]);
    endfunction

    // OTA output for a charge state u on Ci, through the measured DC
    // transfer: linear between the table's points and along its end
    // segments beyond them
    function automatic real transfer(input real state);
        int  index;
        real u0;
        real u1;
        real y0;
        real y1;
        index = 1;
        while (index < TABLE_POINTS - 1 && state > table_value(TABLE_CHARGE, index))
            index++;
        u0 = table_value(TABLE_CHARGE, index - 1);
        u1 = table_value(TABLE_CHARGE, index);
        y0 = table_value(TABLE_OUTPUT, index - 1);
        y1 = table_value(TABLE_OUTPUT, index);
        return TRANSFER_GAIN * (y0 + (y1 - y0) * (state - u0) / (u1 - u0));
    endfunction

    // speed pins through the clock generator's two stages on the falling
    // clk edge, cleared while run is low. The circuit clears them at once,
    // which no transfer can tell apart from a clear on the next edge.
    always @(negedge clk) begin
        if (run !== 1'b1) begin
            speed_first   <= 1'b0;
            speed_second  <= 1'b0;
            double_first  <= 1'b0;
            double_second <= 1'b0;
        end else begin
            speed_first   <= speed;
            speed_second  <= speed_first;
            double_first  <= double_speed;
            double_second <= double_first;
        end
    end

    // code of the period, taken at its rising clk edge, where the circuit's
    // role flip-flops take it on the fall of p2e. In reset the circuit
    // loads them on each fall of p1 instead, from the same second stage,
    // so the first period after reset follows the same rule.
    always @(posedge clk) begin
        period_code <= {speed_second, double_second};
        output_held <= next_output;
    end

    // charge transfer in p2, from the input sampled at the end of p1.
    // The state is the charge on Ci, so that the OTA's transfer acts on
    // the output alone and not on what Ci keeps.
    always @(negedge clk) begin
        real a;
        real target;
        real settled;
        if (run !== 1'b1 || reset !== 1'b0) begin
            charge      <= 0.0;
            next_output <= 0.0;
        end else begin
            a            = (period_code === 2'b11) ? A_HALF
                         : (period_code === 2'b10) ? A_FAST
                         : (period_code === 2'b01) ? A_EIGHTH : A_SLOW;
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
