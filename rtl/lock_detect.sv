`timescale 1ns/1ps
// lock_detect: lock, loss of lock and the coarse walk, ref_clk domain (architecture, Logic:
// lock_detect; design review R10). Owns the coarse code.
//
// Works only in the last gear (gear 2). Windows of lock_window decisions (0 acts as 1), each summing
// e (+1 for bb = 1, -1 for bb = 0) and watching the integer fine word against the rails:
// "near a rail" is within 8 codes of it (fine <= 8 or fine >= 247).
//   Not locked: lock after two consecutive windows each with |sum e| <= lock_thr and fine never near a
//     rail. The walk count clears at each lock.
//   Locked, at each window's end, in this order:
//     fine near 255 for the whole window (too much capacitance needed): walk_up, coarse + 1 (the filter
//       moves I by - coarse_step and raises the gear on the same edge); at coarse 63 the walk can't be
//       made: lol and cal_fail, lock falls.
//     fine near 0 for the whole window: walk_dn, coarse - 1 (I + coarse_step); at coarse 0: lol,
//       cal_fail, lock falls.
//     otherwise |sum e| > lol_thr: lol, lock falls (detection goes on; a lock can be regained).
//   The window that ends in a walk is judged for the walk only; the gear bump takes the loop out of
//   gear 2, which empties the window, and a fresh window starts when the filter is back in gear 2.
//   That first window back in gear 2 is judged for walks but not for loss of lock (settle): the
//   phase error left at the gear-down from gear 1 (about 10 ps in the bench's closed-loop ramp) takes
//   gear 2's 1/4-LSB steps (0.11 ps a decision) about 100 decisions to remove, a one-sided run that
//   alone would exceed lol_thr; initial acquisition waits for two quiet windows for the same reason.
//   A real loss of lock still shows in the window after, one window later.
// lol is sticky until lol_clear (a set in the same cycle wins); cal_fail is sticky until reset.
// Lock stays up through a walk and its gear bump.
//
// Coarse lines: the walk moves the coarse state and I on the same ref_clk edge, but the fine word
// reaches the bank only 2-3 ck200 cycles (10-15 ns) after that edge (dsm). Driven straight from the
// state, the coarse lines would switch 10-15 ns before the fine lines, and for that time the DCO
// would be off by a whole coarse step (10 MHz x 15 ns = 0.15 DCO cycles, 47 ps of phase at 3.2 GHz).
// So the lines (coarse) are a second register, one reference cycle behind the state (coarse_state):
// they switch one tcq after the next ref_clk edge, 0-5 ns before the fine lines (at most 16 ps of
// phase). The limits (0 and 63) are judged on the state.
module lock_detect (
    input  wire        clk,
    input  wire        rst_n,          // asserted asynchronously, released synchronously to clk
    input  wire        load,           // one cycle after reset: coarse = preset_coarse
    input  wire [5:0]  preset_coarse,
    input  wire        bb,
    input  wire [1:0]  gear,
    input  wire [7:0]  fine_int,       // the integer fine word now applied (registered in pi_filter)
    input  wire [8:0]  lock_window,
    input  wire [6:0]  lock_thr,
    input  wire [7:0]  lol_thr,
    input  wire        lol_clear,
    output reg  [5:0]  coarse,         // the coarse lines: coarse_state one reference cycle later
    output reg  [5:0]  coarse_state,
    output wire        walk_up,
    output wire        walk_dn,
    output reg         lock,
    output reg         lol,
    output reg         cal_fail,
    output reg  [7:0]  walk_count      // for the register block (next issue) and benches
);
    localparam [7:0] NEAR_LO = 8'd8;    // fine <= 8: within 8 codes of the bottom rail
    localparam [7:0] NEAR_HI = 8'd247;  // fine >= 247: within 8 codes of the top rail

    reg  [8:0]         wcnt;       // decisions so far in this window
    reg  signed [10:0] esum;       // sum of e so far
    reg                any_near;   // fine was near a rail in this window
    reg                all_hi;     // fine was near the top rail in every decision so far
    reg                all_lo;     // fine was near the bottom rail in every decision so far
    reg                quiet1;     // the previous window was quiet (for lock)
    reg                settle;     // a walk was made; the first window back in gear 2 is not judged for lol

    wire               g2      = (gear == 2'd2) & ~load;
    wire               near_hi = (fine_int >= NEAR_HI);
    wire               near_lo = (fine_int <= NEAR_LO);
    wire signed [10:0] esum_n  = esum + (bb ? 11'sd1 : -11'sd1);
    wire [10:0]        eabs    = esum_n[10] ? 11'(-esum_n) : esum_n;
    wire               first   = (wcnt == 9'd0);
    wire               any_n   = any_near | near_hi | near_lo;
    wire               hi_n    = (first | all_hi) & near_hi;
    wire               lo_n    = (first | all_lo) & near_lo;
    wire               wend    = g2 & ({1'b0, wcnt} + 10'd1 >= {1'b0, lock_window});

    wire judge     = wend & lock;
    wire want_up   = judge & hi_n;
    wire want_dn   = judge & ~hi_n & lo_n;
    assign walk_up = want_up & (coarse_state != 6'd63);
    assign walk_dn = want_dn & (coarse_state != 6'd0);
    wire walk_fail = (want_up & (coarse_state == 6'd63)) | (want_dn & (coarse_state == 6'd0));
    wire lol_sum   = judge & ~hi_n & ~lo_n & ~settle & (eabs > {3'd0, lol_thr});
    wire quiet     = (eabs <= {4'd0, lock_thr}) & ~any_n;
    wire acquire   = wend & ~lock & quiet & quiet1;

    // Window accumulation.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wcnt <= 9'd0; esum <= 11'sd0; any_near <= 1'b0; all_hi <= 1'b0; all_lo <= 1'b0;
            quiet1 <= 1'b0;
        end else if (!g2) begin
            wcnt <= 9'd0; esum <= 11'sd0; any_near <= 1'b0; all_hi <= 1'b0; all_lo <= 1'b0;
            quiet1 <= 1'b0;
        end else if (wend) begin
            wcnt <= 9'd0; esum <= 11'sd0; any_near <= 1'b0; all_hi <= 1'b0; all_lo <= 1'b0;
            quiet1 <= ~lock & quiet & ~quiet1;   // a lock or a loud window starts the count again
        end else begin
            wcnt <= wcnt + 9'd1; esum <= esum_n; any_near <= any_n; all_hi <= hi_n; all_lo <= lo_n;
        end
    end

    // Flags, coarse code and walk count.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_state <= 6'd0; coarse <= 6'd0;
            lock <= 1'b0; lol <= 1'b0; cal_fail <= 1'b0; walk_count <= 8'd0; settle <= 1'b0;
        end else begin
            if (load) begin
                coarse_state <= preset_coarse;
                lock         <= 1'b0;
            end else if (walk_up) begin
                coarse_state <= coarse_state + 6'd1;
            end else if (walk_dn) begin
                coarse_state <= coarse_state - 6'd1;
            end
            coarse <= coarse_state;

            if (acquire)                 lock <= 1'b1;
            else if (walk_fail | lol_sum) lock <= 1'b0;

            if (walk_fail | lol_sum)  lol <= 1'b1;
            else if (lol_clear)       lol <= 1'b0;

            if (walk_fail) cal_fail <= 1'b1;

            if (walk_up | walk_dn) settle <= 1'b1;
            else if (wend)         settle <= 1'b0;

            if (acquire)                                         walk_count <= 8'd0;
            else if ((walk_up | walk_dn) && walk_count != 8'hFF) walk_count <= walk_count + 8'd1;
        end
    end
endmodule
