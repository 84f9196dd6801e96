`timescale 1ns/1ps
// freq_check: the divider's count over each lock window, against the reference (a false-lock guard
// for lock_detect). ref_clk domain.
//
// A bang-bang detector cannot tell lock from a fast beat: with the DCO some tens of MHz off (beyond
// the loop's pull-in, e.g. a preset or a relock far from the band), the phase slips every few
// reference cycles, the decisions alternate in short runs and |sum e| over a window stays small, so
// lock_detect's rule alone raises lock at the wrong frequency (the logic bench's start at coarse 63
// with the DCO 30 MHz fast did). The count settles it: in lock, div8 makes exactly 8 steps of its
// Johnson state a reference cycle.
// The steps a cycle come from div_count (shared with band_search). The count restarts on the first decision of each window (wstart) and match says,
// on every cycle, whether the count so far, this cycle's included, is within 2 of 8 steps a cycle
// (one sample's doubt at each end); lock_detect reads it at the window's end. div_count's lost (a
// sample outside the ring, or no step in a half cycle) is no match. With en = 0 (no divider state wired) match is 1.
// Resolution: 2 counts in 8N, 6.25 MHz for a window of 128 at 3.2 GHz.
module freq_check (
    input  wire       clk,          // ref_clk
    input  wire       rst_n,        // ref_clk-domain reset, released synchronously
    input  wire       en,
    input  wire       wstart,       // this cycle is a window's first decision
    input  wire [3:0] steps,        // div_count: div8's steps this reference cycle
    input  wire       lost,         // div_count: the divider frozen or outside its ring
    output logic      match
);
    reg  [12:0] acc;            // steps so far in this window
    reg  [9:0]  ncyc;           // cycles so far in this window
    reg         bad;            // a lost or frozen sample in this window
    logic        bad_n;
    logic [12:0] acc_n, target;
    logic [9:0]  ncyc_n;
    always_comb begin
        bad_n  = (!wstart && bad) || lost;
        acc_n  = (wstart ? 13'd0 : acc) + {9'd0, steps};
        ncyc_n = (wstart ? 10'd0 : ncyc) + 10'd1;
        target = {ncyc_n, 3'b000};
        match  = !en || (!bad_n && (acc_n + 13'd2 >= target) && (acc_n <= target + 13'd2));
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc <= 13'd0; ncyc <= 10'd0; bad <= 1'b0;
        end else begin
            acc    <= acc_n;
            ncyc   <= ncyc_n;
            bad    <= bad_n;
        end
    end
endmodule
