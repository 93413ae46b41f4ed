// =============================================================================
// lepfold_encoder.sv : cyclic thermometer to binary encoder
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module lepfold_encoder #(
    parameter int WAKE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    input  logic        range_lo,
    input  logic        range_hi,
    output logic [5:0]  dout,
    output logic        valid
);

    // -------------------------------------------------------------------------
    // Reset release
    // -------------------------------------------------------------------------

    // PD clears every register at once, but its release is retimed to a rising
    // edge through two flops, so no data flop sees PD fall near its own edge.
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clk or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // -------------------------------------------------------------------------
    // Latch capture on the falling edge
    // -------------------------------------------------------------------------

    logic [15:0] fine_q;
    logic [2:0]  coarse_q;
    logic        range_lo_q, range_hi_q;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            fine_q     <= '0;
            coarse_q   <= '0;
            range_lo_q <= 1'b0;
            range_hi_q <= 1'b0;
        end else begin
            fine_q     <= fine;
            coarse_q   <= coarse;
            range_lo_q <= range_lo;
            range_hi_q <= range_hi;
        end

    // -------------------------------------------------------------------------
    // Bubble correction
    // -------------------------------------------------------------------------

    // The code is cyclic, so the neighbours across the wrap are inverted:
    // below bit 0 sits ~fine[15], above bit 15 sits ~fine[0].
    logic [15:0] below, above, fine_fixed;

    assign below = {fine_q[14:0], ~fine_q[15]};
    assign above = {~fine_q[0], fine_q[15:1]};
    assign fine_fixed = (below & fine_q) | (fine_q & above) | (below & above);

    // -------------------------------------------------------------------------
    // Cyclic code to Gray position
    // -------------------------------------------------------------------------

    // The 16-bit cyclic code is the 31-bit cyclical thermometer of Li,
    // "Design of High Speed Folding and Interpolating Analog-to-Digital
    // Converter", section 3.6, with the upper half folded back as inverted
    // copies. The inversions cancel in pairs, so each Gray bit is a plain XOR.
    logic [4:0] gray;

    assign gray[4] = ~fine_fixed[0];
    assign gray[3] = fine_fixed[8];
    assign gray[2] = fine_fixed[4] ^ fine_fixed[12];
    assign gray[1] = fine_fixed[2] ^ fine_fixed[6] ^ fine_fixed[10] ^ fine_fixed[14];
    assign gray[0] = ^{fine_fixed[1], fine_fixed[3], fine_fixed[5],  fine_fixed[7],
                       fine_fixed[9], fine_fixed[11], fine_fixed[13], fine_fixed[15]};

    // -------------------------------------------------------------------------
    // Coarse count
    // -------------------------------------------------------------------------

    logic [1:0] coarse_count;

    assign coarse_count = 2'(coarse_q[0]) + 2'(coarse_q[1]) + 2'(coarse_q[2]);

    // -------------------------------------------------------------------------
    // Stage register on the rising edge
    // -------------------------------------------------------------------------

    logic [4:0] gray_q;
    logic [1:0] coarse_count_q;
    logic       below_range_q, above_range_q;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gray_q         <= '0;
            coarse_count_q <= '0;
            below_range_q  <= 1'b0;
            above_range_q  <= 1'b0;
        end else begin
            gray_q         <= gray;
            coarse_count_q <= coarse_count;
            below_range_q  <= range_lo_q;
            above_range_q  <= range_hi_q;
        end

    // -------------------------------------------------------------------------
    // Gray to binary
    // -------------------------------------------------------------------------

    logic [4:0] position;

    assign position = {gray_q[4], position[4:1] ^ gray_q[3:0]};

    // -------------------------------------------------------------------------
    // Coarse-fine synchronization
    // -------------------------------------------------------------------------

    logic signed [3:0] coarse_fold, fold;
    logic [5:0]        code;

    assign coarse_fold = {2'b00, coarse_count_q};

    assign fold = (coarse_count_q[0] == position[4]) ? coarse_fold
                : position[3]                         ? coarse_fold - 4'sd1
                :                                       coarse_fold + 4'sd1;

    // A range comparator overrides the fold. Its offset is well under an LSB
    // and code 0 or 63 lies on both sides of it, whereas a fold estimate from
    // c = -1 or 4 would alias again 24 LSB beyond either end.
    assign code = (below_range_q || fold < 0) ? 6'd0
                : (above_range_q || fold > 3) ? 6'd63
                :                               {fold[1:0], position[3:0]};

    // -------------------------------------------------------------------------
    // Output register and wake counter
    // -------------------------------------------------------------------------

    // The release flops use two of the WAKE_CYCLES edges.
    localparam int COUNT_TARGET = WAKE_CYCLES - 2;
    localparam int COUNT_WIDTH  = $clog2(COUNT_TARGET + 1);

    logic [COUNT_WIDTH-1:0] wake_count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dout       <= '0;
            valid      <= 1'b0;
            wake_count <= '0;
        end else begin
            dout <= code;
            if (!valid) begin
                wake_count <= wake_count + 1'b1;
                valid      <= (wake_count == COUNT_WIDTH'(COUNT_TARGET - 1));
            end
        end

    if (WAKE_CYCLES < 3) begin : check_wake_cycles
        $error("WAKE_CYCLES must be 3 or more");
    end

endmodule

`default_nettype wire
