// ==========================================================================
// seq.sv: wake-up and overload-recovery sequencer, 1.8 V domain
// ==========================================================================

// The flops have no power-on reset: PD high is what sets them, so PD must be high while the
// supplies and CLK32K come up.

module seq #(
    parameter int N         = 80,
    parameter int PRE       = 32,
    parameter int K         = 32,
    parameter int FRAME     = 512,
    parameter int FRAME_MIN = 448
) (
    input  logic clk,
    input  logic pd,
    input  logic arec,
    input  logic loff,
    input  logic win_hard,
    input  logic win_soft,
    output logic rst,
    output logic ovl,
    output logic ref_clk
);

    // ---- widths ------------------------------------------------------------
    // PRE must be a power of two: the prescaler wraps on its own and its top bit is ref_clk.
    localparam int MISS_MAX = FRAME - FRAME_MIN;
    localparam int PW       = $clog2(PRE);
    localparam int CW       = $clog2(N + 1) > PW ? $clog2(N + 1) : PW + 1;
    localparam int HW       = $clog2(K);
    localparam int FW       = $clog2(FRAME);
    localparam int MW       = $clog2(MISS_MAX + 2);

    // ---- state -------------------------------------------------------------
    logic [1:0]    sync_q;
    logic [1:0]    arm_sync_q;
    logic [1:0]    hard_sync_q;
    logic [1:0]    soft_sync_q;
    logic [PW-1:0] pre_q;
    logic [PW-1:0] base_q;
    logic [HW-1:0] hard_q;
    logic [FW-1:0] frame_q;
    logic [MW-1:0] miss_q;
    logic          rst_q;
    logic          ovl_q;

    // ---- decode ------------------------------------------------------------
    logic          run;
    logic [PW-1:0] pre_next;
    logic [PW-1:0] phase;
    logic [CW-1:0] count;
    logic          done;
    logic          armed;
    logic          hard_flag;
    logic          soft_flag;
    logic          tick;
    logic          frame_end;
    logic [MW-1:0] miss_next;
    logic          trip_hard;
    logic          trip_soft;

    // The prescaler runs freely for ref_clk. base_q holds its value at the last restart, so phase
    // counts periods from there, and ticks fall PRE periods apart from each restart.
    assign run       = ~sync_q[1];
    assign pre_next  = pre_q + 1'b1;
    assign phase     = pre_q - base_q;
    assign tick      = (phase == PW'(PRE - 1));

    // in a reset, frame_q counts ticks, so the reset's count is {frame_q, phase}
    assign count     = {frame_q[CW-PW-1:0], phase};
    assign done      = (count == CW'(N));
    assign armed     = arm_sync_q[1];
    assign hard_flag = hard_sync_q[1];
    assign soft_flag = soft_sync_q[1];
    assign frame_end = tick && (frame_q == FW'(FRAME - 1));
    assign miss_next = (!soft_flag && miss_q != MW'(MISS_MAX + 1)) ? miss_q + 1'b1 : miss_q;
    assign trip_hard = hard_flag && tick && (hard_q == HW'(K - 1));
    assign trip_soft = frame_end && (miss_next <= MW'(MISS_MAX));

    // ---- input synchronisers -----------------------------------------------
    // Held at zero while pd is set or rst is high, so at pd's release their D equals their Q, and
    // flags read during a reset (meaningless then) never reach the counters.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            arm_sync_q  <= 2'b00;
            hard_sync_q <= 2'b00;
            soft_sync_q <= 2'b00;
        end else begin
            arm_sync_q  <= {arm_sync_q[0], run & arec & ~loff};
            hard_sync_q <= {hard_sync_q[0], win_hard & ~rst_q};
            soft_sync_q <= {soft_sync_q[0], win_soft & ~rst_q};
        end
    end

    // ---- prescaler ---------------------------------------------------------
    // Advances from the re-timed release on, so pd's release leaves its D equal to its Q.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            pre_q <= '0;
        else if (run)
            pre_q <= pre_next;
    end

    // ---- reset timing and recovery -----------------------------------------
    // When pd falls, only sync_q[0] sees D differ from Q. The other flops hold D equal to Q until
    // the re-timed release reaches them, so a recovery miss at pd release cannot upset them.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync_q  <= 2'b11;
            base_q  <= '0;
            hard_q  <= '0;
            frame_q <= '0;
            miss_q  <= '0;
            rst_q   <= 1'b1;
            ovl_q   <= 1'b0;
        end else begin
            sync_q <= {sync_q[0], 1'b0};

            if (rst_q) begin
                // wake-up or recovery: count to N, then release both outputs together
                hard_q <= '0;
                miss_q <= '0;
                if (done) begin
                    base_q  <= pre_next;
                    frame_q <= '0;
                    rst_q   <= 1'b0;
                    ovl_q   <= 1'b0;
                end else if (run && tick) begin
                    frame_q <= frame_q + 1'b1;
                end
            end else if (!armed) begin
                base_q  <= pre_next;
                hard_q  <= '0;
                frame_q <= '0;
                miss_q  <= '0;
            end else if (trip_hard || trip_soft) begin
                // count starts at 1, so rst and ovl stay high for exactly N cycles
                base_q  <= pre_q;
                hard_q  <= '0;
                frame_q <= '0;
                miss_q  <= '0;
                rst_q   <= 1'b1;
                ovl_q   <= 1'b1;
            end else begin
                if (!hard_flag)
                    hard_q <= '0;
                else if (tick)
                    hard_q <= hard_q + 1'b1;

                if (frame_end) begin
                    frame_q <= '0;
                    miss_q  <= '0;
                end else if (tick) begin
                    frame_q <= frame_q + 1'b1;
                    miss_q  <= miss_next;
                end
            end
        end
    end

    // registered, so the analog switches and the reference see no glitch
    assign rst     = rst_q;
    assign ovl     = ovl_q;
    assign ref_clk = pre_q[PW-1];

endmodule
