// ==========================================================================
// seq_reset_tb.sv: reset from an unknown state, RTL or netlist
// ==========================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD  = 30517.578;
    localparam int  CYCLES  = 80;

    logic clk = 1'b0;
    logic pd  = 1'b0;
    logic rst;
    logic armed = 1'b0;
    int   samples = 0;
    int   unknown = 0;

    seq dut (
        .clk (clk),
        .pd  (pd),
        .rst (rst)
    );

    // ---- checker -----------------------------------------------------------
    task automatic sample(input string where);
        samples++;
        if ($isunknown(rst)) begin
            unknown++;
            $display("seq_reset_tb: rst = %b at %0.1f ns (%s)", rst, $realtime, where);
        end
    endtask

    always @(negedge clk)
        if (armed)
            sample("mid-cycle");

    // ---- stimulus ----------------------------------------------------------
    // PD rises before the first clock edge, so every flop is still at X when it is asserted.
    initial begin
        #(0.25 * PERIOD);
        $display("seq_reset_tb: known_before_pd = %0d", !$isunknown(rst));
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
        sample("end");

        $display("seq_reset_tb: samples = %0d", samples);
        $display("seq_reset_tb: unknown_samples = %0d", unknown);
        $display("seq_reset_tb: unknown_outputs = %0d", unknown > 0 ? 1 : 0);
        $finish;
    end

endmodule
