// ------------------------------------------------------------------------
// sequencer_bench.sv   self-checking sequencer testbench, channel model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_bench;

    localparam int      RESET_PERIODS  = 3;
    localparam int      SETTLE_PERIODS = 2;
    localparam int      SEED           = 20251;
    localparam realtime PERIOD         = 100.0;
    localparam int      WAKES          = 16;
    localparam int      PULSES         = 12;
    localparam int      BIAS_DROPS     = 8;
    localparam int      WAKE_LIMIT     = 40;

    // A release this close to a rising clk edge may be taken by that edge
    // or the next one, as a synchronizer may, so its edge count is skipped.
    localparam realtime EDGE_WINDOW   = 0.05;

    // ---------------------------------------------------------------- channel

    logic clk          = 1'b0;
    logic enable;
    logic speed        = 1'b0;
    logic double_speed = 1'b0;
    real  vdd          = 1.8;
    real  vss          = 0.0;
    real  vin_p        = 0.9;
    real  vin_n        = 0.9;
    real  vout_p;
    real  vout_n;
    wire  ready;

    lavets_channel_model #(
        .RESET_PERIODS  (RESET_PERIODS),
        .SETTLE_PERIODS (SETTLE_PERIODS)
    ) dut (
        .vdd          (vdd),
        .vss          (vss),
        .clk          (clk),
        .enable       (enable),
        .speed        (speed),
        .double_speed (double_speed),
        .vin_p        (vin_p),
        .vin_n        (vin_n),
        .vout_p       (vout_p),
        .vout_n       (vout_n),
        .ready        (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- expected state
    // Rising clk edges are counted from the release of the clear. Run is
    // expected from the second, the fall of reset RESET_PERIODS edges after
    // run and ready SETTLE_PERIODS edges after that.

    wire clear = !(enable === 1'b1 && dut.bias_ready === 1'b1);

    int      edges        = 0;
    bit      near_edge    = 1'b0;
    realtime release_time = 0.0;
    realtime last_rise    = -1.0e6;

    always @(clear) begin
        if (clear) begin
            edges     = 0;
            near_edge = 1'b0;
        end else begin
            release_time = $realtime;
            if ($realtime - last_rise < EDGE_WINDOW) near_edge = 1'b1;
        end
    end

    always @(posedge clk) begin
        last_rise = $realtime;
        if (!clear) begin
            if ($realtime - release_time < EDGE_WINDOW) near_edge = 1'b1;
            edges++;
        end
    end

    // ---------------------------------------------------------------- checks

    int checks     = 0;
    int failures   = 0;
    int skipped    = 0;
    int wake_count = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40) $display("%0.3f ns: FAIL %s", $realtime, message);
    endtask

    task automatic compare(input string name, input logic actual, input logic expected,
                           input string where);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s = %b, expected %b (%s, %0d edges since release)",
                           name, actual, expected, where, edges));
    endtask

    task automatic check_outputs(input string where);
        logic run_expected;
        logic reset_expected;
        logic ready_expected;
        compare("channel ready", ready, dut.sequencer.ready, where);
        if (!clear && near_edge) begin
            skipped++;
            compare("reset with ready high", dut.sequencer.reset & dut.sequencer.ready, 1'b0, where);
        end else begin
            run_expected   = !clear && edges >= 2;
            reset_expected = !(!clear && edges >= 2 + RESET_PERIODS);
            ready_expected = !clear && edges >= 2 + RESET_PERIODS + SETTLE_PERIODS;
            compare("run", dut.sequencer.run, run_expected, where);
            compare("reset", dut.sequencer.reset, reset_expected, where);
            compare("ready", dut.sequencer.ready, ready_expected, where);
        end
    endtask

    // between clock edges, and just after the clear moves
    always @(clk) begin
        #1.0;
        check_outputs(clk ? "after a rising edge" : "after a falling edge");
    end

    always @(clear) begin
        #0.1;
        check_outputs(clear ? "clear asserted" : "clear released");
    end

    // Enable alone must clear the sequencer. The check lands before the
    // model's bias_ready falls, which lags enable by up to 50 ns.
    int gap_checks = 0;

    always @(negedge enable) begin
        #0.01;
        if (dut.bias_ready === 1'b1) begin
            gap_checks++;
            compare("ready with bias_ready still high", dut.sequencer.ready, 1'b0, "enable fell");
            compare("run with bias_ready still high", dut.sequencer.run, 1'b0, "enable fell");
            compare("reset with bias_ready still high", dut.sequencer.reset, 1'b1, "enable fell");
        end
    end

    // No gated clock edge once enable has been low longer than the gate's
    // own delay, which a unit-delay cell model puts at 1 ns.
    localparam realtime GATE_SETTLE = 2.0;

    int      idle_edges   = 0;
    int      gated_edges  = 0;
    realtime enable_fall  = 0.0;

    always @(negedge enable) enable_fall = $realtime;

    always @(posedge clk) begin
        if (enable === 1'b0 && $realtime - enable_fall > GATE_SETTLE) idle_edges++;
    end

    always @(posedge dut.sequencer.gated_clk) begin
        if (enable === 1'b0 && $realtime - enable_fall > GATE_SETTLE) begin
            gated_edges++;
            fail("gated clock rose while enable was low");
        end
    end

    // run and ready rise only on a rising clk edge
    always @(posedge dut.sequencer.run) begin
        checks++;
        if (!(clk === 1'b1 && $realtime - last_rise < 0.01)) fail("run rose off a rising clk edge");
    end

    always @(posedge dut.sequencer.ready) begin
        checks++;
        if (!(clk === 1'b1 && $realtime - last_rise < 0.01)) fail("ready rose off a rising clk edge");
    end

    // ---------------------------------------------------------------- stimulus

    int seed = SEED;

    function automatic realtime random_time(input realtime low, input realtime high);
        int unsigned draw;
        draw = $random(seed);
        return low + (high - low) * (draw % 1000000) / 1.0e6;
    endfunction

    task automatic wait_ready(input string where);
        int count = 0;
        while (ready !== 1'b1 && count < WAKE_LIMIT) begin
            @(posedge clk);
            count++;
        end
        #1.0;
        checks++;
        if (ready !== 1'b1) fail($sformatf("no ready within %0d periods (%s)", WAKE_LIMIT, where));
        else wake_count++;
    endtask

    initial begin
        // enable held high from the start
        #1.0;
        enable = 1'b1;
        wait_ready("enable high from the start");
        #(random_time(PERIOD, 3 * PERIOD));

        // wake-ups at random enable phases
        for (int index = 0; index < WAKES; index++) begin
            enable = 1'b0;
            #(random_time(1.5 * PERIOD, 5 * PERIOD));
            enable = 1'b1;
            wait_ready("random phase wake");
            #(random_time(PERIOD, 3 * PERIOD));
        end

        // enable-low pulses shorter than a period: running, in the reset
        // hold, and while the bias starts
        for (int index = 0; index < PULSES; index++) begin
            case (index % 3)
                0: #(random_time(0.0, PERIOD));
                1: begin
                    enable = 1'b0;
                    #(random_time(1.5 * PERIOD, 3 * PERIOD));
                    enable = 1'b1;
                    @(posedge dut.sequencer.run);
                    #(random_time(0.0, (RESET_PERIODS + SETTLE_PERIODS) * PERIOD));
                end
                2: begin
                    enable = 1'b0;
                    #(random_time(1.5 * PERIOD, 3 * PERIOD));
                    enable = 1'b1;
                    #(random_time(1.0, PERIOD));
                end
            endcase
            enable = 1'b0;
            #(random_time(1.0, 0.9 * PERIOD));
            enable = 1'b1;
            wait_ready("after a short enable-low pulse");
            #(random_time(PERIOD, 2 * PERIOD));
        end

        // bias_ready falling while running and in the reset hold
        for (int index = 0; index < BIAS_DROPS; index++) begin
            if (index % 2) begin
                enable = 1'b0;
                #(random_time(1.5 * PERIOD, 3 * PERIOD));
                enable = 1'b1;
                @(posedge dut.sequencer.run);
                #(random_time(0.0, (RESET_PERIODS + SETTLE_PERIODS) * PERIOD));
            end else begin
                #(random_time(0.0, 2 * PERIOD));
            end
            force dut.bias_ready = 1'b0;
            #(random_time(1.0, 3 * PERIOD));
            release dut.bias_ready;
            #1.0;

            // A bias model that keeps the forced low is woken afresh.
            if (dut.bias_ready !== 1'b1) begin
                enable = 1'b0;
                #(random_time(1.5 * PERIOD, 3 * PERIOD));
                enable = 1'b1;
            end
            wait_ready("after bias_ready fell");
            #(random_time(PERIOD, 2 * PERIOD));
        end

        enable = 1'b0;
        #(3 * PERIOD);

        $display("wakes = %0d", wake_count);
        $display("skipped = %0d", skipped);
        $display("gap_checks = %0d", gap_checks);
        $display("idle_edges = %0d", idle_edges);
        $display("gated_edges = %0d", gated_edges);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end of test");
        $finish;
    end

endmodule
