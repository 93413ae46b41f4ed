// =============================================================================
// encoder_reset_tb.sv : unknown-output test of lepfold_encoder after reset
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module encoder_reset_tb;

    localparam real PERIOD = 5.0;

    logic        clk      = 1'bx;
    logic        pd       = 1'bx;
    logic [15:0] fine     = 'x;
    logic [2:0]  coarse   = 'x;
    logic        range_lo = 1'bx;
    logic        range_hi = 1'bx;
    logic [5:0]  dout;
    logic        valid;

    lepfold_encoder dut (
        .clk      (clk),
        .pd       (pd),
        .fine     (fine),
        .coarse   (coarse),
        .range_lo (range_lo),
        .range_hi (range_hi),
        .dout     (dout),
        .valid    (valid)
    );

    int unknown_outputs = 0;
    int samples         = 0;
    bit checking        = 1'b0;
    int seed            = 1;

    // -------------------------------------------------------------------------
    // Output sampling
    // -------------------------------------------------------------------------

    // Every output bit is sampled four times a period while checking is on.
    always #(PERIOD / 4.0) begin
        if (checking) begin
            samples++;
            for (int i = 0; i < 6; i++)
                if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknown_outputs++;
            if (valid !== 1'b0 && valid !== 1'b1) unknown_outputs++;
        end
    end

    // -------------------------------------------------------------------------
    // Random latch outputs
    // -------------------------------------------------------------------------

    task automatic randomize_inputs();
        fine     = $random(seed);
        coarse   = $random(seed);
        range_lo = $random(seed);
        range_hi = $random(seed);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // Everything unknown, then PD with the clock and inputs still unknown
        #7.0  pd = 1'b1;
        #0.1  checking = 1'b1;
        #10.0 clk = 1'b0;

        fork
            forever #(PERIOD / 2.0) clk = ~clk;
        join_none

        // unknown inputs while PD is held
        repeat (6) @(posedge clk);

        // toggling inputs while PD is held
        repeat (6) begin
            @(negedge clk);
            #0.4 randomize_inputs();
        end

        // release, then run with toggling inputs and a second power-down
        #1.1 pd = 1'b0;
        repeat (40) begin
            @(posedge clk);
            #0.3 randomize_inputs();
        end
        #0.7 pd = 1'b1;
        fine = 'x;
        coarse = 'x;
        range_lo = 1'bx;
        range_hi = 1'bx;
        repeat (4) @(posedge clk);
        #2.2 pd = 1'b0;
        randomize_inputs();
        repeat (20) begin
            @(posedge clk);
            #0.3 randomize_inputs();
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
