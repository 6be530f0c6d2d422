// ==========================================================================
// seq_reset_tb.sv: reset from an unknown state, RTL or netlist
// ==========================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD  = 30517.578;
    localparam int  CYCLES  = 80;
    // inside the recovery that 32 ticks of 32 cycles of win_hard start
    localparam int  HOLD    = 1060;

    logic clk      = 1'b0;
    logic pd       = 1'b0;
    logic arec     = 1'b1;
    logic loff     = 1'b0;
    logic win_hard = 1'b0;
    logic win_soft = 1'b0;
    logic rst;
    logic ovl;
    logic ref_clk;
    logic armed = 1'b0;
    int   samples = 0;
    int   unknown = 0;

    seq dut (
        .clk      (clk),
        .pd       (pd),
        .arec     (arec),
        .loff     (loff),
        .win_hard (win_hard),
        .win_soft (win_soft),
        .rst      (rst),
        .ovl      (ovl),
        .ref_clk  (ref_clk)
    );

    // ---- checker -----------------------------------------------------------
    task automatic sample(input string where);
        samples++;
        if ($isunknown(rst) || $isunknown(ovl) || $isunknown(ref_clk)) begin
            unknown++;
            $display("seq_reset_tb: rst = %b, ovl = %b, ref_clk = %b at %0.1f ns (%s)", rst, ovl,
                     ref_clk, $realtime, where);
        end
    endtask

    always @(negedge clk)
        if (armed)
            sample("mid-cycle");

    // ---- stimulus ----------------------------------------------------------
    // PD rises before the first clock edge, so every flop is still at X when it is asserted.
    initial begin
        #(0.25 * PERIOD);
        $display("seq_reset_tb: known_before_pd = %0d",
                 !($isunknown(rst) && $isunknown(ovl) && $isunknown(ref_clk)));
        pd = 1'b1;
        #100;
        armed = 1'b1;
        sample("PD asserted");

        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none

        #(4.3 * PERIOD)  pd = 1'b0;
        #(12.0 * PERIOD) pd = 1'b1;
        #(0.2 * PERIOD)  pd = 1'b0;
        #(CYCLES * PERIOD);

        // a hard overload, then PD inside the recovery it starts
        win_hard = 1'b1;
        win_soft = 1'b1;
        #(HOLD * PERIOD);
        sample("recovery");
        $display("seq_reset_tb: ovl = %b in the recovery", ovl);
        #(0.3 * PERIOD) pd = 1'b1;
        win_hard = 1'b0;
        win_soft = 1'b0;
        #(2.0 * PERIOD)  pd = 1'b0;
        #(CYCLES * PERIOD);
        sample("end");

        $display("seq_reset_tb: samples = %0d", samples);
        $display("seq_reset_tb: unknown_samples = %0d", unknown);
        $display("seq_reset_tb: unknown_outputs = %0d", unknown > 0 ? 1 : 0);
        $finish;
    end

endmodule
