`timescale 1ns/1ps
// loop_core: the loop's clocked core (architecture, Logic: pi_filter, lock_detect, dsm, fine_dec),
// under the top baoret_logic, which adds the sequencer, band search, registers and reference monitor.
// The logic bench runs it alone, with the codes from presets.
// (architecture, Logic: lock_detect; the false-lock guard freq_check is this design's addition)
//
// After rst_n releases (asserted asynchronously, released through a two-flop synchroniser in each
// clock domain), the first ref_clk edge loads the presets (coarse = preset_coarse,
// I = preset_fine), then the filter runs GEAR0 -> GEAR1 -> GEAR2; lock detection works in GEAR2 and
// raises lock (LOCKED). While hold is 1 every edge loads the presets again (the sequencer holds the
// loop open this way, with the codes it wants in the bank), and the edge after hold falls is the
// first decision in gear 0. The coarse code changes in the ref_clk domain (registered in lock_detect,
// one reference cycle after the walk edge that moves I, so that the coarse lines switch within 0-5 ns
// of the fine lines); ft, fb and fd change in the ck200 domain (dsm), 2-3 ck200 cycles after the
// ref_clk edge that made the fine word. div_rst_n (the divider's reset, low while ck200 stops) clears
// the ck200 side's synchroniser and Sigma-Delta through its own reset synchroniser (dsm); the word in
// the bank is kept through the stop. lol_set raises lol (sticky) and drops lock (the reference
// monitor's loss); flag_clr (the sequencer's new start) clears lol and cal_fail. With fcheck_en,
// lock and its keeping also need the divider's count over each window to match the reference
// (freq_check, from div8's steps a cycle, div_count); baoret_logic ties fcheck_en to 1. fine_int is
// the integer fine word in the ref_clk domain.
//
// Gear settings: Kp = 2^kpN[2:0] / 4 LSB (0 -> 1/4 ... 7 -> 32), 3/2 of that with the half step
// kpN[3], Ki = 2^kiN / 256 LSB (0 -> 1/256 ...
// 15 -> 128); gear0_cycles, gear1_cycles in reference cycles; lock_window in decisions; lock_thr,
// lol_thr bound |sum e| over a window; coarse_step in fine codes.
module loop_core (
    input  wire        ref_clk,
    input  wire        ck200,
    input  wire        rst_n,
    input  wire        div_rst_n,      // the divider's reset: ck200 stops while it is low
    input  wire        bb,
    input  wire [3:0]  steps,          // div_count: div8's steps this reference cycle, for freq_check
    input  wire        lost,           // div_count: the divider frozen or outside its ring
    input  wire        fcheck_en,      // 0: no divider state wired, lock on the decisions alone
    input  wire        hold,           // load the presets on every edge (loop open)
    input  wire        lol_clear,
    input  wire        lol_set,
    input  wire        flag_clr,       // the sequencer's new start: lol and cal_fail clear
    input  wire [5:0]  preset_coarse,
    input  wire [7:0]  preset_fine,
    input  wire [3:0]  kp0, kp1, kp2,
    input  wire [3:0]  ki0, ki1, ki2,
    input  wire [9:0]  gear0_cycles, gear1_cycles,
    input  wire [8:0]  lock_window,
    input  wire [6:0]  lock_thr,
    input  wire [7:0]  lol_thr,
    input  wire [7:0]  coarse_step,
    output wire        ref_rst_n,      // the ref_clk-domain reset, for the rest of the logic
    output wire [5:0]  coarse,
    output wire [5:0]  coarse_state,
    output wire [14:0] ft,
    output wire [3:0]  fb,
    output wire        fd,
    output wire        lock,
    output wire        lol,
    output wire        cal_fail,
    output wire [1:0]  gear,
    output wire [7:0]  fine_int,
    output wire [15:0] integ,          // I, 8.8
    output wire [7:0]  walk_count
);
    // ref_clk-domain reset: asserted asynchronously, released on the second ref_clk edge.
    reg [1:0] rsync;
    assign    ref_rst_n = rsync[1];
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end

    // load: the first ref_clk edge after the release, and every edge while hold is 1.
    reg  run;
    wire load = ~run | hold;
    always @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) run <= 1'b0;
        else            run <= 1'b1;
    end

    wire        walk_up, walk_dn, fmatch, wstart;
    wire [11:0] fine_next;
    /* verilator lint_off UNUSEDSIGNAL */
    wire [11:0] fine;           // 8.4; its fraction reaches the bank through dsm (fine_next)
    wire [11:0] held;           // for benches
    /* verilator lint_on UNUSEDSIGNAL */

    pi_filter u_pi (
        .clk(ref_clk), .rst_n(ref_rst_n), .load(load), .preset_fine(preset_fine), .bb(bb),
        .kp0(kp0), .kp1(kp1), .kp2(kp2), .ki0(ki0), .ki1(ki1), .ki2(ki2),
        .gear0_cycles(gear0_cycles), .gear1_cycles(gear1_cycles),
        .walk_up(walk_up), .walk_dn(walk_dn), .coarse_step(coarse_step),
        .gear(gear), .fine_next(fine_next), .fine(fine), .integ(integ)
    );

    lock_detect u_ld (
        .clk(ref_clk), .rst_n(ref_rst_n), .load(load), .preset_coarse(preset_coarse), .bb(bb),
        .gear(gear), .fine_int(fine[11:4]), .lock_window(lock_window), .lock_thr(lock_thr),
        .lol_thr(lol_thr), .lol_clear(lol_clear), .lol_set(lol_set), .flag_clr(flag_clr), .fmatch(fmatch),
        .wstart(wstart), .coarse(coarse),
        .coarse_state(coarse_state), .walk_up(walk_up), .walk_dn(walk_dn), .lock(lock), .lol(lol),
        .cal_fail(cal_fail), .walk_count(walk_count)
    );

    freq_check u_fc (
        .clk(ref_clk), .rst_n(ref_rst_n), .en(fcheck_en), .wstart(wstart), .steps(steps),
        .lost(lost), .match(fmatch)
    );

    dsm u_dsm (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .word_next(fine_next), .ck200(ck200),
        .rst_n(rst_n), .div_rst_n(div_rst_n), .ft(ft), .fb(fb), .fd(fd), .held(held)
    );

    assign fine_int = fine[11:4];
endmodule
