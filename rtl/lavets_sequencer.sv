// ------------------------------------------------------------------------
// lavets_sequencer.sv   wake-up sequencer: run, reset hold, settling hold, ready
// ------------------------------------------------------------------------

module lavets_sequencer #(
    parameter int RESET_PERIODS  = 3,
    parameter int SETTLE_PERIODS = 2
) (
    input  logic clk,
    input  logic enable,
    input  logic bias_ready,
    output logic run,
    output logic reset,
    output logic ready
);

    localparam int READY_PERIODS = RESET_PERIODS + SETTLE_PERIODS;
    localparam int COUNT_WIDTH   = $clog2(READY_PERIODS + 1);

    logic                   clear_n;
    logic                   gated_clk;
    logic [1:0]             release_sync;
    logic [COUNT_WIDTH-1:0] period_count;
    logic                   reset_done;
    logic                   settled;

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

    // reset hold, then the settling hold, counted in clk periods after run.
    // The output common mode left by the release of reset and by the first
    // transfer decays through the CMFB's refresh over the settling hold,
    // before ready rises.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            period_count <= '0;
            reset_done   <= 1'b0;
            settled      <= 1'b0;
        end else if (run && !settled) begin
            period_count <= period_count + 1'b1;
            if (period_count == COUNT_WIDTH'(RESET_PERIODS - 1)) reset_done <= 1'b1;
            if (period_count == COUNT_WIDTH'(READY_PERIODS - 1)) settled    <= 1'b1;
        end
    end

    assign reset = !reset_done;
    assign ready = settled;

endmodule
