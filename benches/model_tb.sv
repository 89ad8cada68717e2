// ------------------------------------------------------------------------
// model_tb.sv   channel model through the model bench's steps and sine
// ------------------------------------------------------------------------

`include "model_parameters.svh"

module model_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD_NS    = 100.0;
    localparam real STEP_TIME_NS = 975.0;
    localparam real RELEASE_NS   = 700.0;
    localparam int  STEP_SAMPLES = 64;
    localparam real FIRST_READ   = 1150.0;
    localparam int  SINE_SKIP    = 128;
    localparam int  SINE_SAMPLES = 1024;
    localparam int  SINE_CYCLES  = 8;

    real  vdd;
    real  input_cm;
    logic clk;
    logic enable;
    real  step_p, step_n, sine_p, sine_n;
    real  step_out_p, step_out_n, slow_out_p, slow_out_n, sine_out_p, sine_out_n;
    logic step_ready, slow_ready, sine_ready, code_ready;
    logic code_speed, code_double;
    real  code_out_p, code_out_n;
    int   step_file, slow_file, sine_file;
    int   failures;

    // Bias ready at 250 ns puts the release of reset on the rising clk edge
    // at 700 ns, as in the transistor step.
    lavets_channel_model #(
        .TABLE_POINTS(MODEL_TABLE_POINTS), .TABLE_CHARGE(MODEL_TABLE_CHARGE),
        .TABLE_OUTPUT(MODEL_TABLE_OUTPUT), .TRANSFER_GAIN(MODEL_TRANSFER_GAIN),
        .A_SLOW(MODEL_A_SLOW), .A_EIGHTH(MODEL_A_EIGHTH), .A_FAST(MODEL_A_FAST),
        .A_HALF(MODEL_A_HALF), .OFFSET(MODEL_OFFSET),
        .SETTLE_ERROR(MODEL_SETTLE_ERROR), .BIAS_READY_NS(245.0)
    ) step_model (
        .vdd, .vss(0.0), .clk, .enable, .speed(1'b1), .double_speed(1'b0),
        .vin_p(step_p), .vin_n(step_n),
        .vout_p(step_out_p), .vout_n(step_out_n), .ready(step_ready)
    );

    lavets_channel_model #(
        .TABLE_POINTS(MODEL_TABLE_POINTS), .TABLE_CHARGE(MODEL_TABLE_CHARGE),
        .TABLE_OUTPUT(MODEL_TABLE_OUTPUT), .TRANSFER_GAIN(MODEL_TRANSFER_GAIN),
        .A_SLOW(MODEL_A_SLOW), .A_EIGHTH(MODEL_A_EIGHTH), .A_FAST(MODEL_A_FAST),
        .A_HALF(MODEL_A_HALF), .OFFSET(MODEL_OFFSET),
        .SETTLE_ERROR(MODEL_SETTLE_ERROR), .BIAS_READY_NS(245.0)
    ) slow_model (
        .vdd, .vss(0.0), .clk, .enable, .speed(1'b0), .double_speed(1'b0),
        .vin_p(step_p), .vin_n(step_n),
        .vout_p(slow_out_p), .vout_n(slow_out_n), .ready(slow_ready)
    );

    lavets_channel_model #(
        .TABLE_POINTS(MODEL_TABLE_POINTS), .TABLE_CHARGE(MODEL_TABLE_CHARGE),
        .TABLE_OUTPUT(MODEL_TABLE_OUTPUT), .TRANSFER_GAIN(MODEL_TRANSFER_GAIN),
        .A_SLOW(MODEL_A_SLOW), .A_EIGHTH(MODEL_A_EIGHTH), .A_FAST(MODEL_A_FAST),
        .A_HALF(MODEL_A_HALF), .OFFSET(MODEL_OFFSET),
        .SETTLE_ERROR(MODEL_SETTLE_ERROR), .BIAS_READY_NS(245.0)
    ) sine_model (
        .vdd, .vss(0.0), .clk, .enable, .speed(1'b1), .double_speed(1'b0),
        .vin_p(sine_p), .vin_n(sine_n),
        .vout_p(sine_out_p), .vout_n(sine_out_n), .ready(sine_ready)
    );

    // The code moves from 11 to 00 at 610 ns, between the last two falling
    // edges before the release, so the first period after reset runs at 1/2
    // and the second at 1/16, as the clkgen bench shows the role lines do.
    lavets_channel_model #(
        .TABLE_POINTS(MODEL_TABLE_POINTS), .TABLE_CHARGE(MODEL_TABLE_CHARGE),
        .TABLE_OUTPUT(MODEL_TABLE_OUTPUT), .TRANSFER_GAIN(MODEL_TRANSFER_GAIN),
        .A_SLOW(MODEL_A_SLOW), .A_EIGHTH(MODEL_A_EIGHTH), .A_FAST(MODEL_A_FAST),
        .A_HALF(MODEL_A_HALF), .OFFSET(MODEL_OFFSET),
        .SETTLE_ERROR(MODEL_SETTLE_ERROR), .BIAS_READY_NS(245.0)
    ) code_model (
        .vdd, .vss(0.0), .clk, .enable, .speed(code_speed), .double_speed(code_double),
        .vin_p(step_p), .vin_n(step_n),
        .vout_p(code_out_p), .vout_n(code_out_n), .ready(code_ready)
    );

    initial begin
        real x;
        real first;
        real second;
        code_speed  = 1'b1;
        code_double = 1'b1;
        #610;
        code_speed  = 1'b0;
        code_double = 1'b0;

        // charge after the first two transfers, at 750 and 850 ns
        #(RELEASE_NS + 51.0 - $realtime);
        x      = step_p - step_n + MODEL_OFFSET;
        first  = MODEL_A_HALF * x * (1.0 - MODEL_SETTLE_ERROR);
        if (code_model.charge - first > 1e-9 || first - code_model.charge > 1e-9) begin
            $display("model_tb: first period after reset holds %.6f V, not %.6f V", code_model.charge, first);
            failures++;
        end
        #(PERIOD_NS);
        second = (1.0 - MODEL_A_SLOW) * first + MODEL_A_SLOW * x;
        second = second - MODEL_SETTLE_ERROR * (second - first);
        if (code_model.charge - second > 1e-9 || second - code_model.charge > 1e-9) begin
            $display("model_tb: second period after reset holds %.6f V, not %.6f V", code_model.charge, second);
            failures++;
        end
    end

    // clock, high first as in the transistor fixture
    initial begin
        clk = 1'b1;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // step: -0.5 V to +0.5 V differential
    initial begin
        vdd      = MODEL_VDD;
        input_cm = MODEL_VDD / 2;
        step_p   = input_cm - 0.25;
        step_n   = input_cm + 0.25;
        #(STEP_TIME_NS);
        step_p   = input_cm + 0.25;
        step_n   = input_cm - 0.25;
    end

    // sine: 1 V peak-to-peak differential, a whole number of cycles
    always @(posedge clk or negedge clk) begin
        real phase;
        phase  = 2.0 * 3.14159265358979 * SINE_CYCLES * $realtime / (SINE_SAMPLES * PERIOD_NS);
        sine_p = input_cm + 0.25 * $sin(phase);
        sine_n = input_cm - 0.25 * $sin(phase);
    end

    initial begin
        failures = 0;
        enable   = 1'b0;
        #5 enable = 1'b1;

        // reset release checked against the transistor fixture's
        @(negedge step_model.sequencer.reset);
        if ($realtime != RELEASE_NS) begin
            $display("model_tb: reset released at %.1f ns, not %.1f ns", $realtime, RELEASE_NS);
            failures++;
        end

        // step samples at the end of each sample phase
        step_file = $fopen("model_step.txt", "w");
        slow_file = $fopen("model_step_slow.txt", "w");
        sine_file = $fopen("model_sine.txt", "w");
        #(FIRST_READ - $realtime);
        for (int index = 0; index < STEP_SAMPLES; index++) begin
            if (step_ready !== 1'b1 || slow_ready !== 1'b1) failures++;
            $fdisplay(step_file, "%.9e", step_out_p - step_out_n);
            $fdisplay(slow_file, "%.9e", slow_out_p - slow_out_n);
            $fdisplay(sine_file, "%.9e", sine_out_p - sine_out_n);
            #(PERIOD_NS);
        end
        $fclose(step_file);
        $fclose(slow_file);

        // rest of the sine, after the skipped periods
        for (int index = STEP_SAMPLES; index < SINE_SKIP + SINE_SAMPLES; index++) begin
            $fdisplay(sine_file, "%.9e", sine_out_p - sine_out_n);
            #(PERIOD_NS);
        end
        $fclose(sine_file);

        $display("model_tb: failures = %0d", failures);
        $finish;
    end

endmodule
