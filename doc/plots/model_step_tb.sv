// ------------------------------------------------------------------------
// model_step_tb.sv   model step at both speeds for the step plot
// ------------------------------------------------------------------------

`include "model_tt.svh"

module model_step_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD_NS    = 100.0;
    localparam real RELEASE_NS   = 700.0;
    localparam real STEP_TIME_NS = 1275.0;
    localparam int  FAST_SAMPLES = 64;
    localparam int  SLOW_SAMPLES = 96;

    real  input_cm;
    real  step_p, step_n;
    real  fast_p, fast_n, slow_p, slow_n;
    logic clk;
    logic enable;
    logic fast_ready, slow_ready;
    int   fast_file, slow_file;
    int   failures;

    // Bias ready at 245 ns puts the release of reset on the rising clk edge
    // at 700 ns, as in the transistor decks.
    lavets_channel_model #(
        .TABLE_POINTS(MODEL_TABLE_POINTS), .TABLE_CHARGE(MODEL_TABLE_CHARGE),
        .TABLE_OUTPUT(MODEL_TABLE_OUTPUT), .TRANSFER_GAIN(MODEL_TRANSFER_GAIN),
        .A_FAST(MODEL_A_FAST), .A_SLOW(MODEL_A_SLOW), .OFFSET(MODEL_OFFSET),
        .SETTLE_ERROR(MODEL_SETTLE_ERROR), .BIAS_READY_NS(245.0)
    ) fast_model (
        .vdd(MODEL_VDD), .vss(0.0), .clk, .enable, .speed(1'b1), .double_speed(1'b0),
        .vin_p(step_p), .vin_n(step_n),
        .vout_p(fast_p), .vout_n(fast_n), .ready(fast_ready)
    );

    lavets_channel_model #(
        .TABLE_POINTS(MODEL_TABLE_POINTS), .TABLE_CHARGE(MODEL_TABLE_CHARGE),
        .TABLE_OUTPUT(MODEL_TABLE_OUTPUT), .TRANSFER_GAIN(MODEL_TRANSFER_GAIN),
        .A_FAST(MODEL_A_FAST), .A_SLOW(MODEL_A_SLOW), .OFFSET(MODEL_OFFSET),
        .SETTLE_ERROR(MODEL_SETTLE_ERROR), .BIAS_READY_NS(245.0)
    ) slow_model (
        .vdd(MODEL_VDD), .vss(0.0), .clk, .enable, .speed(1'b0), .double_speed(1'b0),
        .vin_p(step_p), .vin_n(step_n),
        .vout_p(slow_p), .vout_n(slow_n), .ready(slow_ready)
    );

    // clock, high first as in the transistor fixture
    initial begin
        clk = 1'b1;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // input: -0.5 V to +0.5 V differential
    initial begin
        input_cm = MODEL_VDD / 2;
        step_p   = input_cm - 0.25;
        step_n   = input_cm + 0.25;
        #(STEP_TIME_NS);
        step_p   = input_cm + 0.25;
        step_n   = input_cm - 0.25;
    end

    initial begin
        failures = 0;
        enable   = 1'b0;
        #5 enable = 1'b1;

        @(negedge fast_model.sequencer.reset);
        if ($realtime != RELEASE_NS) begin
            $display("model_step_tb: reset released at %.1f ns, not %.1f ns", $realtime, RELEASE_NS);
            failures++;
        end

        // samples 1 ns before each falling clk edge, as on transistors
        fast_file = $fopen("model_fast.dat", "w");
        slow_file = $fopen("model_slow.dat", "w");
        $fdisplay(fast_file, "# period  vod");
        $fdisplay(slow_file, "# period  vod");
        #(RELEASE_NS + PERIOD_NS / 2 - 1.0 - $realtime);
        for (int index = 0; index < SLOW_SAMPLES; index++) begin
            if (fast_ready !== 1'b1 || slow_ready !== 1'b1) failures++;
            if (index < FAST_SAMPLES) $fdisplay(fast_file, "%4d  %.9e", index, fast_p - fast_n);
            $fdisplay(slow_file, "%4d  %.9e", index, slow_p - slow_n);
            #(PERIOD_NS);
        end
        $fclose(fast_file);
        $fclose(slow_file);

        $display("model_step_tb: failures = %0d", failures);
        $finish;
    end

endmodule
