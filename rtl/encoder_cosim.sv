// =============================================================================
// encoder_cosim.sv : lepfold_encoder with one vector each way
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module encoder_cosim (
    input  logic [22:0] bits_in,
    output logic [6:0]  bits_out
);

    lepfold_encoder encoder (
        .clk      (bits_in[0]),
        .pd       (bits_in[1]),
        .fine     (bits_in[17:2]),
        .coarse   (bits_in[20:18]),
        .range_lo (bits_in[21]),
        .range_hi (bits_in[22]),
        .dout     (bits_out[5:0]),
        .valid    (bits_out[6])
    );

endmodule

`default_nettype wire
