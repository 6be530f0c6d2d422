// ==========================================================================
// seq_cosim.sv: seq wrapped for ngspice's d_cosim
// ==========================================================================

// d_cosim maps its input nodes onto one input vector from the most significant bit down, so
// [ pd arec loff win_hard win_soft clk ] arrives as din = {pd, arec, loff, win_hard, win_soft,
// clk}, and dout = {rst, ovl, ref_clk} leaves on the output nodes in that order. This file is
// compiled first and its timescale, the co-simulation tick, carries over to seq, which has none
// of its own.

`timescale 1ns / 1ns

module seq_cosim (
    input  wire [5:0] din,
    output wire [2:0] dout
);

    seq #(
        .N         (80),
        .PRE       (32),
        .K         (32),
        .FRAME     (512),
        .FRAME_MIN (448)
    ) u_seq (
        .clk      (din[0]),
        .pd       (din[5]),
        .arec     (din[4]),
        .loff     (din[3]),
        .win_hard (din[2]),
        .win_soft (din[1]),
        .rst      (dout[2]),
        .ovl      (dout[1]),
        .ref_clk  (dout[0])
    );

endmodule
