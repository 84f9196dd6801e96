`timescale 1ns/1ps
// lock_detect: lock, loss of lock and the coarse walk, ref_clk domain (architecture, Logic:
// lock_detect; design review R10). Owns the coarse code.
//
// Works only in the last gear (gear 2). Windows of lock_window decisions (0 acts as 1), each summing
// e (+1 for bb = 1, -1 for bb = 0) and watching the integer fine word against the rails:
// "near a rail" is within 8 codes of it (fine <= 8 or fine >= 247).
//   At each window's end, locked or not (design review of the first loop, I: a part that lost lock
//   near a rail must be able to walk back), in this order:
//     fine near 255 for the whole window (too much capacitance needed): walk_up, coarse + 1 (the filter
//       moves I by - coarse_step and goes to its recovery gear on the same edge); at coarse 63 the walk
//       can't be made: cal_fail, and lol with lock falling if locked.
//     fine near 0 for the whole window: walk_dn, coarse - 1 (I + coarse_step); at coarse 0: cal_fail,
//       and lol if locked.
//   Not locked, otherwise: lock after two consecutive windows each with |sum e| <= lock_thr and fine
//     never near a rail. The walk count clears at each lock.
//   Both also need the divider's count over the window to match the reference (fmatch from
//   freq_check, 1 where no divider state is wired): a quiet window with the count off is a fast beat,
//   not lock, and a locked window with the count off is a loss of lock.
//   Locked, otherwise: |sum e| > lol_thr or the count off: lol, lock falls (detection goes on; a
//   lock can be regained).
//   lol_thr is the bias that the integral is not asked to follow (design review of the first loop, I):
//   a drift of s fine codes a decision is tracked by the integral with decisions biased to a mean of
//   s/Ki, so |sum e| = N*s/Ki over a window of N; the loop follows while that mean is under 1, and a
//   loss of lock pins the decisions (|sum e| = N). So lol_thr sits between N*s_max/Ki for the largest
//   drift the part must hold and N: for design review R10's 12 MHz in 100 us at the smallest fine
//   step measured (86 kHz) and Ki 1/32 LSB, N*s/Ki = 57 of 128, and lol_thr 96 (three quarters of N)
//   follows up to 20 MHz in 100 us.
//   The window that ends in a walk is judged for the walk only; the recovery gear takes the loop out of
//   gear 2, which empties the window, and a fresh window starts when the filter is back in gear 2.
//   That first window back in gear 2 is judged for walks but not for loss of lock (settle): the
//   phase error left at the gear-down takes the last gear's small steps some decisions to remove, a
//   one-sided run that alone could exceed lol_thr; initial acquisition waits for two quiet windows
//   for the same reason. A real loss of lock still shows in the window after, one window later.
// lol is sticky until lol_clear or flag_clr (a set in the same cycle wins); cal_fail is sticky until
// flag_clr (the sequencer's new start: enable rising or MANUAL's exit; review of the loop at every
// corner, T11) or reset (a set in the same cycle wins).
// lol_set (the reference monitor's loss, from the top) raises lol and drops lock at once.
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
    input  wire        flag_clr,       // a new start: lol and cal_fail clear
    input  wire        lol_set,        // the reference monitor's loss: lol, lock falls
    input  wire        fmatch,         // freq_check: the divider's count matches the window so far
    output wire        wstart,         // to freq_check: this decision is a window's first
    output reg  [5:0]  coarse,         // the coarse lines: coarse_state one reference cycle later
    output reg  [5:0]  coarse_state,
    output logic       walk_up,
    output logic       walk_dn,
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

    // The rules, in one procedural block so that expression coverage sees each term (design review
    // of the first loop, K).
    logic              g2, near_hi, near_lo, first, any_n, hi_n, lo_n, wend;
    logic              judge, want_up, want_dn, walk_fail, lol_sum, quiet, acquire;
    logic signed [10:0] esum_n;
    logic [10:0]       eabs;
    always_comb begin
        g2        = (gear == 2'd2) && !load;
        near_hi   = (fine_int >= NEAR_HI);
        near_lo   = (fine_int <= NEAR_LO);
        esum_n    = bb ? (esum + 11'sd1) : (esum - 11'sd1);
        eabs      = esum_n[10] ? 11'(-esum_n) : esum_n;
        first     = (wcnt == 9'd0);
        any_n     = any_near || near_hi || near_lo;
        hi_n      = (first || all_hi) && near_hi;
        lo_n      = (first || all_lo) && near_lo;
        wend      = g2 && ({1'b0, wcnt} + 10'd1 >= {1'b0, lock_window});
        judge     = wend && lock;
        want_up   = wend && hi_n;
        want_dn   = wend && !hi_n && lo_n;
        walk_up   = want_up && (coarse_state != 6'd63);
        walk_dn   = want_dn && (coarse_state != 6'd0);
        walk_fail = (want_up && coarse_state == 6'd63) || (want_dn && coarse_state == 6'd0);
        lol_sum   = judge && !hi_n && !lo_n && !settle && ((eabs > {3'd0, lol_thr}) || !fmatch);
        quiet     = (eabs <= {4'd0, lock_thr}) && !any_n && fmatch;
        acquire   = wend && !lock && quiet && quiet1;
    end

    assign wstart = (wcnt == 9'd0);   // as first, apart from the rules' block (no loop through fmatch)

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

            if (lol_set)                  lock <= 1'b0;
            else if (acquire)             lock <= 1'b1;
            else if (walk_fail | lol_sum) lock <= 1'b0;   // walk_fail out of lock: lock is 0 already

            if ((walk_fail && lock) || lol_sum || lol_set) lol <= 1'b1;
            else if (lol_clear || flag_clr)                lol <= 1'b0;

            if (walk_fail)     cal_fail <= 1'b1;
            else if (flag_clr) cal_fail <= 1'b0;

            if (walk_up | walk_dn) settle <= 1'b1;
            else if (wend)         settle <= 1'b0;

            if (acquire)                                         walk_count <= 8'd0;
            else if ((walk_up | walk_dn) && walk_count != 8'hFF) walk_count <= walk_count + 8'd1;
        end
    end
endmodule
