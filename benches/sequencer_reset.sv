// ------------------------------------------------------------------------
// sequencer_reset.sv   sequencer reset test, unknown outputs
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime PERIOD  = 100.0;
    localparam int      CASES   = 3;
    localparam int      OUTPUTS = 3 * CASES;

    logic             clk = 1'b0;
    logic [CASES-1:0] enable;
    logic [CASES-1:0] bias_ready;
    wire  [CASES-1:0] run;
    wire  [CASES-1:0] reset;
    wire  [CASES-1:0] ready;

    int unknown_outputs = 0;
    int samples         = 0;
    bit sampling        = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // one sequencer for each source of the clear
    for (genvar index = 0; index < CASES; index++) begin : dut
        lavets_sequencer sequencer (
            .clk        (clk),
            .enable     (enable[index]),
            .bias_ready (bias_ready[index]),
            .run        (run[index]),
            .reset      (reset[index]),
            .ready      (ready[index])
        );
    end

    // Sample a quarter phase from the clk edges and never on one, where a
    // gate netlist's outputs are still moving.
    logic [OUTPUTS-1:0] outputs;

    assign outputs = {run, reset, ready};

    initial begin
        #(PERIOD / 8);
        forever begin
            if (sampling) begin
                samples++;
                for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
                    if ($isunknown(outputs[bit_index])) begin
                        unknown_outputs++;
                        $display("%0t ns: output %0d unknown (run, reset, ready = %b %b %b)",
                                 $realtime, bit_index, run, reset, ready);
                    end
                end
            end
            #(PERIOD / 4);
        end
    end

    initial begin
        // Inputs leave x some time after zero, as on a supply ramp. An
        // asynchronous clear that is low from time zero raises no event in
        // RTL simulation, so that case would test the simulator instead.
        #12.3;
        enable     = 3'b010;
        bias_ready = 3'b100;
        #7.7;
        sampling = 1'b1;

        // held clear, then released off the clock edge
        #(4 * PERIOD + 17.0);
        enable     = '1;
        bias_ready = '1;

        // through the wake-up, then cleared by each input in turn
        #(10 * PERIOD);
        enable     = 3'b110;
        bias_ready = 3'b101;
        #(3 * PERIOD);
        enable     = 3'b000;
        bias_ready = 3'b000;
        #(3 * PERIOD);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of test");
        $finish;
    end

endmodule
