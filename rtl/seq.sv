// ==========================================================================
// seq.sv: wake-up sequencer, always-on 1.8 V domain
// ==========================================================================

// The flops have no power-on reset: PD high is what sets them, so PD must be high while the
// supplies and CLK32K come up.

module seq #(
    parameter int N = 32
) (
    input  logic clk,
    input  logic pd,
    output logic rst
);

    localparam int W = $clog2(N + 1);

    // ---- state -------------------------------------------------------------
    logic [1:0]   sync_q;
    logic [W-1:0] cnt_q;
    logic         rst_q;
    logic         run;
    logic         done;

    assign run  = ~sync_q[1];
    assign done = (cnt_q == W'(N));

    // ---- synchroniser, counter and reset flop -----------------------------
    // When pd falls, only sync_q[0] sees D differ from Q. The other flops hold D equal to Q until
    // the re-timed release reaches them, so a recovery miss at pd release cannot upset them.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync_q <= 2'b11;
            cnt_q  <= '0;
            rst_q  <= 1'b1;
        end else begin
            sync_q <= {sync_q[0], 1'b0};
            if (run && !done)
                cnt_q <= cnt_q + 1'b1;
            if (run && done)
                rst_q <= 1'b0;
        end
    end

    // registered, so the analog switches see no glitch
    assign rst = rst_q;

endmodule
