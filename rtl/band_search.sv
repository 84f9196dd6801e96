`timescale 1ns/1ps
// band_search: the coarse band from the divider's count (architecture, Logic: band_search; design
// review R1 and R2). ref_clk domain, fine held at mid-code by the caller.
//
// Count: div8's steps a reference cycle, from div_count (its header gives the synchronisers). Over W
// reference cycles the count is 8W at exactly 3.2 GHz; its error is +- 2 counts (one sample at each
// end), +- 6.25 MHz at W = 128.
//
// Search: binary over the coarse code, MSB first. A trial sets its bit on top of the code kept so
// far; after the settle count the count runs for W cycles; a count above 8W (the DCO fast: it needs
// more capacitance, a higher code) keeps the bit. The code kept at the end, c, is the largest with a
// fast count and c + 1 the smallest with a slow one, and both were measured on the way (after the
// last rejected trial r every lower bit was kept, so c = r - 1; c is the last kept trial). The nearer
// of the two counts to 8W gives the band (R2; a tie keeps c). If no bit was kept, code 0 is measured
// in one more step. Ending at 63 still fast, or at 0 still slow, the error points out of the range:
// fail_range.
// Divider checks (R1): div_count's lost (a sample outside the ring, or a half cycle with no step)
// during a count: fail_nodco at once (the
// sequencer raises the DCO current and retries, then sets cal_fail with its cause).
// W (64, 128 or 256 by w_sel 0, 1, 2; 3 acts as 256) and the settle count (reference cycles before
// each count, plus six for the code's path to the lines and the synchronisers) are latched at start: a register write in mid-search
// changes the next search only.
module band_search (
    input  wire       clk,          // ref_clk
    input  wire       rst_n,        // ref_clk-domain reset, released synchronously
    input  wire       start,        // one cycle: begin a search (ignored while busy)
    input  wire       abort,        // back to idle (the reference was lost)
    input  wire [1:0] w_sel,
    input  wire [5:0] settle,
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
    reg  [2:0]  bitn;          // the bit under trial (6: the extra measurement of code 0)
    reg         extra;         // measuring code 0 after no bit was kept
    reg  [8:0]  wlen;          // W, latched
    reg  [5:0]  slen;          // settle, latched
    reg  [8:0]  cnt;           // cycles in this phase
    reg  [11:0] acc;           // steps counted
    reg         any_kept;
    reg  [11:0] cnt_c, cnt_r;  // counts of the last kept and the last rejected trial

    logic        bad;
    logic [11:0] acc_n, target;
    logic        fast;
    logic [12:0] err_c, err_r;
    always_comb begin
        bad    = lost;
        acc_n  = acc + {8'd0, steps};
        target = {wlen, 3'b000};            // 8W
        fast   = (acc_n > target);
        err_c  = (cnt_c > target) ? {1'b0, cnt_c - target} : {1'b0, target - cnt_c};
        err_r  = (cnt_r > target) ? {1'b0, cnt_r - target} : {1'b0, target - cnt_r};
    end

    wire [5:0] trial = kept | (6'd1 << bitn);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; kept <= 6'd0; bitn <= 3'd0; extra <= 1'b0; wlen <= 9'd128; slen <= 6'd0;
            cnt <= 9'd0; acc <= 12'd0; any_kept <= 1'b0; cnt_c <= 12'd0;
            cnt_r <= 12'd0; code <= 6'd0; busy <= 1'b0; done <= 1'b0; fail_nodco <= 1'b0;
            fail_range <= 1'b0;
        end else begin
            done <= 1'b0; fail_nodco <= 1'b0; fail_range <= 1'b0;
            if (abort) begin
                st <= IDLE; busy <= 1'b0;
            end else case (st)
                IDLE: if (start) begin
                    wlen  <= (w_sel == 2'd0) ? 9'd64 : (w_sel == 2'd1) ? 9'd128 : 9'd256;
                    slen  <= settle;
                    kept  <= 6'd0; bitn <= 3'd5; extra <= 1'b0; any_kept <= 1'b0;
                    code  <= 6'd32; busy <= 1'b1; cnt <= 9'd0; st <= SETTLE;
                end
                SETTLE: begin
                    // the settle count, and six cycles more: three for the code to reach the coarse
                    // lines (through the sequencer's preset and the loop's coarse state and lines),
                    // three for the synchronisers to show the new frequency in both samples
                    if (cnt >= {3'd0, slen} + 9'd5) begin
                        cnt <= 9'd0; acc <= 12'd0; st <= COUNT;
                    end else begin
                        cnt <= cnt + 9'd1;
                    end
                end
                COUNT: begin
                    if (bad) begin
                        st <= IDLE; busy <= 1'b0; fail_nodco <= 1'b1;
                    end else if (cnt + 9'd1 >= wlen) begin
                        // the count for this trial is acc_n
                        cnt <= 9'd0;
                        if (extra) begin
                            // code 0 measured after every bit was rejected; cnt_r holds code 1's count
                            st <= IDLE; busy <= 1'b0;
                            if (!fast) begin
                                fail_range <= 1'b1;
                            end else begin
                                done <= 1'b1;
                                code <= ((acc_n > target ? acc_n - target : target - acc_n) <= err_r[11:0])
                                        ? 6'd0 : 6'd1;
                            end
                        end else begin
                            if (fast) begin
                                kept <= trial; cnt_c <= acc_n; any_kept <= 1'b1;
                            end else begin
                                cnt_r <= acc_n;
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
                            end else begin
                                // c = the code kept, c + 1 rejected: the nearer
                                st <= IDLE; busy <= 1'b0; done <= 1'b1;
                                if (fast) begin
                                    // c = trial (odd), its count acc_n; c + 1's count in cnt_r
                                    code <= ((acc_n - target) <= err_r[11:0]) ? trial : trial + 6'd1;
                                end else begin
                                    // c = kept, its count cnt_c; c + 1 = trial, its count acc_n
                                    code <= (err_c[11:0] <= (target - acc_n)) ? kept : trial;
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
