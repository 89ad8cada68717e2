// ------------------------------------------------------------------------
// lavets_sequencer.sv   wake-up sequencer: run, reset hold, ready
// ------------------------------------------------------------------------

module lavets_sequencer #(
    parameter int RESET_PERIODS = 3
) (
    input  logic clk,
    input  logic enable,
    input  logic bias_ready,
    output logic run,
    output logic reset,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(RESET_PERIODS + 1);

    logic                   clear_n;
    logic                   gated_clk;
    logic [1:0]             release_sync;
    logic [COUNT_WIDTH-1:0] period_count;
    logic                   reset_done;

    // clock gate
    // The kit's integrated gate is instanced by name so that no flip-flop
    // sees clk while enable is low; its latch holds enable through clk high.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

    // clear, asserted at once and released through two flops
    assign clear_n = enable & bias_ready;

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) release_sync <= '0;
        else          release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

    // reset hold, counted in clk periods after run
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            period_count <= '0;
            reset_done   <= 1'b0;
        end else if (run && !reset_done) begin
            period_count <= period_count + 1'b1;
            reset_done   <= (period_count == COUNT_WIDTH'(RESET_PERIODS - 1));
        end
    end

    assign reset = !reset_done;
    assign ready = reset_done;

endmodule
