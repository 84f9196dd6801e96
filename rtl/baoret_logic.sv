`timescale 1ns/1ps
// baoret_logic: the IP's logic (architecture, Logic): the register block (regs), the sequencer (seq),
// the band search (band_search), the reference monitor (ref_monitor) and the loop's core (loop_core:
// pi_filter, lock_detect, dsm, fine_dec).
//
// Ports: the IP's logic ports (architecture, Blocks, ports and budgets: rst_n, reg_addr, reg_wdata,
// reg_we, reg_rdata, lock, lol, cal_fail) and the lines to the circuits: from them ref_clk (the
// receiver), ck200 and the Johnson state s (div8), bb (the detector); to them the coarse, fine and
// Sigma-Delta lines, the DCO current code ib, dco_en, bias_en, fast (the DCO current DAC's mirror-gate
// filter's bypass, 1 closed: the sequencer's, review of the loop at every corner, T2) and div_rst
// (div8's reset, held while 1).
// rst_n asserts every flop, flags included, asynchronously; each clock domain releases it through its
// own two-flop synchroniser.
//
// The sequencer holds the loop open (loop_core's hold) with the codes it wants in the bank: the
// band search's trial code and fine 128 while it searches, the band and fine 128 (or the preset
// registers) in ALIGN, the manual codes in MANUAL, the held codes while the reference is gone or
// after cal_fail; the loop runs while hold is 0.
// Flags: lock is lock_detect's lock, dropped at once (no ref_clk edge needed) while the reference
// monitor's ck200-side flag is up; lol is lock_detect's sticky lol, raised at once by that flag too
// (ref_monitor's handshake keeps it up until lock_detect holds it). cal_fail is the sequencer's (band
// search: no DCO, range) or lock_detect's (a walk that can't be made), with its cause in STATUS1.
// lol, cal_fail and the cause clear at rst_n and at each new start (the sequencer's flag_clr: enable
// rising, MANUAL's exit; review of the loop at every corner, T11); lol also by a read of STATUS0.
module baoret_logic (
    input  wire        ref_clk,
    input  wire        ck200,
    input  wire        rst_n,
    input  wire        bb,
    input  wire [3:0]  s,              // div8's Johnson state
    input  wire [3:0]  reg_addr,
    input  wire [7:0]  reg_wdata,
    input  wire        reg_we,
    output wire [7:0]  reg_rdata,
    output wire [5:0]  coarse,
    output wire [14:0] ft,
    output wire [3:0]  fb,
    output wire        fd,
    output wire [2:0]  ib,
    output wire        dco_en,
    output wire        bias_en,
    output wire        fast,
    output wire        div_rst,
    output wire        lock,
    output wire        lol,
    output wire        cal_fail
);
    wire        ref_rst_n;
    wire        enable, auto_relock, manual, preset_start;
    wire [2:0]  ib_reg;
    wire [1:0]  w_sel;
    wire [3:0]  settle;
    wire [3:0]  kp0, kp1, kp2;
    wire [3:0]  ki0, ki1, ki2;
    wire [9:0]  gear0_cycles, gear1_cycles;
    wire [8:0]  lock_window;
    wire [6:0]  lock_thr;
    wire [7:0]  lol_thr, coarse_step, man_fine;
    wire [5:0]  man_coarse;
    wire        status_read, ref_lost_flag;

    wire [3:0]  state;
    wire        hold, seq_cal_fail, bs_start, bs_abort;
    wire [1:0]  cause;
    wire [5:0]  preset_coarse;
    wire [7:0]  preset_fine;

    wire [5:0]  bs_code;
    wire        bs_busy, bs_done, bs_fail_nodco, bs_fail_range;

    wire        lost_ck, lost_r;

    wire [5:0]  coarse_state;
    wire        lc_lock, lc_lol, lc_cal_fail;
    wire [1:0]  gear;
    wire [7:0]  fine_int;
    wire [15:0] integ;
    /* verilator lint_off UNUSEDSIGNAL */
    wire [7:0]  walk_count;            // for benches
    /* verilator lint_on UNUSEDSIGNAL */

    // div8's steps a reference cycle, shared by the band search and the lock's count check
    wire [3:0]  div_steps;
    wire        div_lost;

    wire        flag_clr;
    wire [1:0]  w_early_sel;

    wire        div_rst_n = ~div_rst;

    loop_core u_core (
        .ref_clk(ref_clk), .ck200(ck200), .rst_n(rst_n), .div_rst_n(div_rst_n), .bb(bb),
        .steps(div_steps), .lost(div_lost), .fcheck_en(1'b1), .hold(hold), .lol_clear(status_read),
        .lol_set(lost_r), .flag_clr(flag_clr),
        .preset_coarse(preset_coarse), .preset_fine(preset_fine),
        .kp0(kp0), .kp1(kp1), .kp2(kp2), .ki0(ki0), .ki1(ki1), .ki2(ki2),
        .gear0_cycles(gear0_cycles), .gear1_cycles(gear1_cycles), .lock_window(lock_window),
        .lock_thr(lock_thr), .lol_thr(lol_thr), .coarse_step(coarse_step),
        .ref_rst_n(ref_rst_n), .coarse(coarse), .coarse_state(coarse_state), .ft(ft), .fb(fb),
        .fd(fd), .lock(lc_lock), .lol(lc_lol), .cal_fail(lc_cal_fail), .gear(gear),
        .fine_int(fine_int), .integ(integ), .walk_count(walk_count)
    );

    regs u_regs (
        .clk(ref_clk), .rst_n(ref_rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata),
        .state(state), .lock(lock), .lol(lol), .cal_fail(cal_fail), .cause(cause),
        .ref_lost_set(lost_r), .coarse(coarse_state), .fine(fine_int),
        .enable(enable), .auto_relock(auto_relock), .manual(manual), .preset_start(preset_start),
        .ib(ib_reg), .w_sel(w_sel), .w_early_sel(w_early_sel), .settle(settle),
        .kp0(kp0), .kp1(kp1), .kp2(kp2), .ki0(ki0), .ki1(ki1), .ki2(ki2),
        .gear0_cycles(gear0_cycles), .gear1_cycles(gear1_cycles), .lock_window(lock_window),
        .lock_thr(lock_thr), .lol_thr(lol_thr), .coarse_step(coarse_step),
        .man_coarse(man_coarse), .man_fine(man_fine), .status_read(status_read),
        .ref_lost(ref_lost_flag)
    );

    seq u_seq (
        .clk(ref_clk), .rst_n(ref_rst_n), .enable(enable), .manual(manual),
        .preset_start(preset_start), .auto_relock(auto_relock), .ib_reg(ib_reg),
        .man_coarse(man_coarse), .man_fine(man_fine),
        .bs_busy(bs_busy), .bs_done(bs_done), .bs_fail_nodco(bs_fail_nodco),
        .bs_fail_range(bs_fail_range), .bs_code(bs_code),
        .lock(lc_lock), .loop_cal_fail(lc_cal_fail), .ref_lost(lost_r),
        .held_coarse(coarse_state), .held_fine(integ[15:8]), .gear(gear),
        .state(state), .bias_en(bias_en), .dco_en(dco_en), .fast(fast), .div_rst(div_rst), .ib(ib),
        .bs_start(bs_start), .bs_abort(bs_abort), .hold(hold),
        .preset_coarse(preset_coarse), .preset_fine(preset_fine),
        .cal_fail(seq_cal_fail), .cause(cause), .flag_clr(flag_clr)
    );

    div_count u_dc (
        .clk(ref_clk), .rst_n(ref_rst_n), .s(s), .steps(div_steps), .lost(div_lost)
    );

    band_search u_bs (
        .clk(ref_clk), .rst_n(ref_rst_n), .start(bs_start), .abort(bs_abort), .w_sel(w_sel),
        .w_early_sel(w_early_sel), .settle(settle), .steps(div_steps), .lost(div_lost), .code(bs_code),
        .busy(bs_busy), .done(bs_done),
        .fail_nodco(bs_fail_nodco), .fail_range(bs_fail_range)
    );

    ref_monitor u_rm (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .ck200(ck200), .rst_n(rst_n),
        .div_rst_n(div_rst_n), .lost_ck(lost_ck), .lost_r(lost_r)
    );

    assign lock     = lc_lock & ~lost_ck;
    assign lol      = lc_lol | lost_ck;
    assign cal_fail = seq_cal_fail | lc_cal_fail;
endmodule
