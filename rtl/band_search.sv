`timescale 1ns/1ps
// band_search: the coarse band from the divider's count (architecture, Logic: band_search; design
// review R1 and R2; review of the loop at every corner, T9). ref_clk domain, fine held at mid-code by
// the caller.
//
// Count: div8's steps a reference cycle, from div_count (its header gives the synchronisers). Over W
// reference cycles the count is 8W at exactly 3.2 GHz; its error is +- 2 counts (one sample at each
// end) whatever W, so +- 2 / (8W) of 3.2 GHz: +- 12.5 MHz at W = 64, +- 6.25 MHz at W = 128,
// +- 3.1 MHz at W = 256.
//
// Windows (T9): the first four trials (bits 5 to 2) count over the early window; the last two (bits
// 1 and 0), the extra measurement of code 0 and the final pair over the late window. The early
// trials halve the range from 64 bands to 4, each deciding a band 4 to 32 steps from the target, so
// a 64 window's +- 12.5 MHz (about one band step) moves a decision only on a band within about a step
// of 3.2 GHz, whose neighbours the last steps still reach. The last steps and the final choice
// between the two bands either side of 3.2 GHz keep 128 by default: in the review's model runs with a
// 64 window on every step, a search at ff once picked band 36 against 35. Defaults: early 64, late
// 128 (SEARCH, rtl/regs.sv): 4 x (settle + 6 + 64) + 2 x (settle + 6 + 128) = 572 reference cycles
// at settle 4, and 710 when one of the final pair is counted again (below) or code 0 is measured,
// against 828 (966) with 128 on every step.
//
// Search: binary over the coarse code, MSB first. A trial sets its bit on top of the code kept so
// far; after the settle count the count runs for the trial's window; a count above 8W (the DCO fast:
// it needs more capacitance, a higher code) keeps the bit. The code kept at the end, c, is the largest
// with a fast count and c + 1 the smallest with a slow one, and both were measured on the way (after
// the last rejected trial r every lower bit was kept, so c = r - 1; c is the last kept trial). The
// nearer of the two to 3.2 GHz gives the band (R2; a tie keeps c). One of the two is always the last
// trial (late window); the other is an early trial when bits 1 and 0 went the same way (c = 4k + 3,
// both kept; c = 4k, both rejected), and when its window was shorter than the late one it is counted
// once more over the late window (one more step), so that both counts of the final pair have the
// late window's error. Each count's error |count - 8W| is taken to the 256-cycle scale (times 256 / W)
// before the two are compared, so that the comparison is in frequency also where the windows differ
// (an early window longer than the late one: no second count). If no bit was kept, code 0 is
// measured in one more step (late window; code 1 was the last trial). Ending at 63 still fast, or at
// 0 still slow, the error points out of the range: fail_range.
// Divider checks (R1): div_count's lost (a sample outside the ring, or a half cycle with no step)
// during a count: fail_nodco at once (the sequencer raises the DCO current and retries, then sets
// cal_fail with its cause).
// Both windows (64, 128 or 256 by their selects 0, 1, 2; 3 acts as 256) and the settle count
// (reference cycles before each count, plus six for the code's path to the lines and the
// synchronisers) are latched at start: a register write in mid-search changes the next search only.
module band_search (
    input  wire       clk,          // ref_clk
    input  wire       rst_n,        // ref_clk-domain reset, released synchronously
    input  wire       start,        // one cycle: begin a search (ignored while busy)
    input  wire       abort,        // back to idle (the reference was lost)
    input  wire [1:0] w_sel,        // the late window: bits 1 and 0, and the extra measurement
    input  wire [1:0] w_early_sel,  // the early window: bits 5 to 2
    input  wire [3:0] settle,
    input  wire [3:0] steps,        // div_count: div8's steps this reference cycle
    input  wire       lost,         // div_count: the divider frozen or outside its ring
    output reg  [5:0] code,         // the trial code while busy, the band when done
    output reg        busy,
    output reg        done,         // one cycle: code is the band
    output reg        fail_nodco,   // one cycle: the divider was frozen or lost
    output reg        fail_range    // one cycle: the band is outside the coarse range
);
    // ---- state ----
    localparam [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2;
    reg  [1:0]  st;
    reg  [5:0]  kept;          // bits kept so far
    reg  [2:0]  bitn;          // the bit under trial
    reg         extra;         // measuring code 0 after no bit was kept
    reg  [1:0]  wsh_e, wsh_l;  // the early and late windows, latched: W = 64 << wsh (0, 1, 2)
    reg  [3:0]  slen;          // settle, latched
    reg  [8:0]  cnt;           // cycles in this phase
    reg  [11:0] acc;           // steps counted
    reg         any_kept;
    reg  [13:0] nerr_c, nerr_r; // |count - 8W| x 256/W of the last kept and the last rejected trial
    reg  [1:0]  nsh_c, nsh_r;   // the window shifts of those two counts
    reg         pair;          // counting one of the final pair again over the late window
    reg         pair_c;        // ... and it is c (else c + 1)

    // A window select as the shift of W over 64: 0 64, 1 128, 2 and 3 256.
    function automatic [1:0] wshift(input [1:0] sel);
        case (sel)
            2'd0:    wshift = 2'd0;
            2'd1:    wshift = 2'd1;
            default: wshift = 2'd2;
        endcase
    endfunction

    logic        bad, late, fast;
    logic [1:0]  wsh;
    logic [8:0]  wlen;
    logic [11:0] acc_n, target, err;
    logic [13:0] nerr;
    always_comb begin
        bad    = lost;
        // the step's window: late for bits 1 and 0, the extra measurement and the final pair's
        // second count; early for bits 5 to 2
        late   = extra || pair || (bitn <= 3'd1);
        if (late) wsh = wsh_l;
        else      wsh = wsh_e;
        wlen   = 9'd64 << wsh;
        acc_n  = acc + {8'd0, steps};
        target = {wlen, 3'b000};            // 8W
        fast   = (acc_n > target);
        if (fast) err = acc_n - target;
        else      err = target - acc_n;
        nerr   = {2'b00, err} << (2'd2 - wsh);   // to the 256-cycle scale
    end

    wire [5:0] trial = kept | (6'd1 << bitn);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; kept <= 6'd0; bitn <= 3'd0; extra <= 1'b0; wsh_e <= 2'd0; wsh_l <= 2'd1;
            slen <= 4'd0; cnt <= 9'd0; acc <= 12'd0; any_kept <= 1'b0; nerr_c <= 14'd0;
            nerr_r <= 14'd0; nsh_c <= 2'd0; nsh_r <= 2'd0; pair <= 1'b0; pair_c <= 1'b0; code <= 6'd0;
            busy <= 1'b0; done <= 1'b0; fail_nodco <= 1'b0; fail_range <= 1'b0;
        end else begin
            done <= 1'b0; fail_nodco <= 1'b0; fail_range <= 1'b0;
            if (abort) begin
                st <= IDLE; busy <= 1'b0;
            end else case (st)
                IDLE: if (start) begin
                    wsh_e <= wshift(w_early_sel);
                    wsh_l <= wshift(w_sel);
                    slen  <= settle;
                    kept  <= 6'd0; bitn <= 3'd5; extra <= 1'b0; any_kept <= 1'b0; pair <= 1'b0;
                    code  <= 6'd32; busy <= 1'b1; cnt <= 9'd0; st <= SETTLE;
                end
                SETTLE: begin
                    // the settle count, and six cycles more: three for the code to reach the coarse
                    // lines (through the sequencer's preset and the loop's coarse state and lines),
                    // three for the synchronisers to show the new frequency in both samples
                    if (cnt >= {5'd0, slen} + 9'd5) begin
                        cnt <= 9'd0; acc <= 12'd0; st <= COUNT;
                    end else begin
                        cnt <= cnt + 9'd1;
                    end
                end
                COUNT: begin
                    if (bad) begin
                        st <= IDLE; busy <= 1'b0; fail_nodco <= 1'b1;
                    end else if (cnt + 9'd1 >= wlen) begin
                        // the count for this trial is acc_n, its scaled error nerr
                        cnt <= 9'd0;
                        if (extra) begin
                            // code 0 measured after every bit was rejected; nerr_r holds code 1's
                            st <= IDLE; busy <= 1'b0;
                            if (!fast) begin
                                fail_range <= 1'b1;
                            end else begin
                                done <= 1'b1;
                                code <= (nerr <= nerr_r) ? 6'd0 : 6'd1;
                            end
                        end else if (pair) begin
                            // one of the final pair counted again over the late window: c = kept
                            st <= IDLE; busy <= 1'b0; done <= 1'b1;
                            if (pair_c) code <= (nerr <= nerr_r) ? kept : kept + 6'd1;
                            else        code <= (nerr_c <= nerr) ? kept : kept + 6'd1;
                        end else begin
                            if (fast) begin
                                kept <= trial; nerr_c <= nerr; nsh_c <= wsh; any_kept <= 1'b1;
                            end else begin
                                nerr_r <= nerr; nsh_r <= wsh;
                            end
                            if (bitn != 3'd0) begin
                                bitn <= bitn - 3'd1;
                                code <= (fast ? trial : kept) | (6'd1 << (bitn - 3'd1));
                                st   <= SETTLE;
                            end else if (fast && trial == 6'd63) begin
                                // every bit kept: band 63 is still fast
                                st <= IDLE; busy <= 1'b0; fail_range <= 1'b1;
                            end else if (!fast && !any_kept) begin
                                // every bit rejected: measure code 0
                                extra <= 1'b1; code <= 6'd0; st <= SETTLE;
                            end else if (fast && nsh_r < wsh_l) begin
                                // c = trial (its count late); c + 1 was an early trial over a shorter
                                // window: count c + 1 again over the late window
                                pair <= 1'b1; pair_c <= 1'b0; code <= trial + 6'd1; st <= SETTLE;
                            end else if (!fast && nsh_c < wsh_l) begin
                                // c + 1 = trial (late, its error in nerr_r above); c = kept was an early
                                // trial over a shorter window: count c again over the late window
                                pair <= 1'b1; pair_c <= 1'b1; code <= kept; st <= SETTLE;
                            end else begin
                                // c = the code kept, c + 1 rejected: the nearer
                                st <= IDLE; busy <= 1'b0; done <= 1'b1;
                                if (fast) begin
                                    // c = trial (odd), its error nerr; c + 1's in nerr_r
                                    code <= (nerr <= nerr_r) ? trial : trial + 6'd1;
                                end else begin
                                    // c = kept, its error nerr_c; c + 1 = trial, its error nerr
                                    code <= (nerr_c <= nerr) ? kept : trial;
                                end
                            end
                        end
                    end else begin
                        cnt <= cnt + 9'd1;
                        acc <= acc_n;
                    end
                end
                default: st <= IDLE;
            endcase
        end
    end
endmodule
