// ==========================================================================
// seq_cosim.sv: seq wrapped for ngspice's d_cosim
// ==========================================================================

// d_cosim maps its input nodes onto one input vector from the most significant bit down, so
// [ pd clk ] arrives as din = {pd, clk}. This file is compiled first and its timescale, the
// co-simulation tick, carries over to seq, which has none of its own.

`timescale 1ns / 1ns

module seq_cosim (
    input  wire [1:0] din,
    output wire [0:0] dout
);

    seq #(.N(64)) u_seq (
        .clk (din[0]),
        .pd  (din[1]),
        .rst (dout[0])
    );

endmodule
