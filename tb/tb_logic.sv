`timescale 1ns/1ps
// tb_logic: Verilator bench of the logic (rtl/). Build and run with benches/logic.sh.
// The loop's core (loop_core, codes from presets, no divider state) runs the cases up to the ramps;
// the whole IP's logic (baoret_logic, with the register port) runs the ip_* cases against a counting
// model of the DCO and div8 over the dco bench's band tables (tb/band_tables.svh).
//
// Cases (each a named group of checks; a failing check prints "MISS <case>: ..." to stdout):
//   fine_dec     all 256 codes: ft[k] = (k < n[7:4]), fb = n[3:0], units 16*|ft| + fb = n (monotonic)
//   sd_mean      every 4-bit fraction: mean of fd over 1000 ck200 cycles within 2/1000 of frac/16
//   crossing     a new 12-bit word every reference cycle, ck200 edges at several phases to ref_clk
//                (coincident, 1 ps and 10 ps after, 1, 2.5 and 4.99 ns): each word shows whole,
//                in order, none skipped, 10-15 ns after its ref_clk edge, and fd follows the
//                Sigma-Delta of the very word whose integer ft and fb show, from the same ck200 edge
//   div_stop     (first loop's review, J) a new random word every reference cycle; ck200 stopped with
//                div_rst_n low after each of 1-4 ck200 edges past a ref_clk edge, for 3.5 reference
//                cycles, and restarted with its first edge 0.5, 2.0, 4.99, 7.5, 9.99, 9.999 and 10.0 ns
//                after a ref_clk edge (28 stops): no capture within 1 ns after a write of the buffer it
//                takes (a torn word), every held word one written and none older than the last shown,
//                the bank's lines showing the held word, the word kept through the stop, a new word
//                within 60 ns of the release
//   step         the filter alone: bb held at 1 then 0 for five (Kp, Ki) pairs: fine moves by Kp on
//                the first decision, then Ki a decision, saturates at both rails without wrap
//   gears        gear 0 and gear 1 last exactly gear0_cycles and gear1_cycles decisions (40/40,
//                5/7, 0/1: a time of 0 acts as 1), then gear 2 holds
//   lock         bb alternating: lock rises exactly 2N decisions after gear 2 begins (N = 32, 128),
//                and no lol over the next 8 windows; with fine preset near a rail: no lock there, one
//                walk out of lock (review I), then lock
//   lol          a biased bb (three 1s in four) in LOCKED: lol within two windows, lock falls, lol
//                sticky through a re-lock until lol_clear, cal_fail stays low
//   walk         fine driven to each rail in LOCKED: the coarse state moves one, I moves by
//                coarse_step on the same edge, the coarse lines follow one reference cycle later,
//                the recovery gear (gear 0 when Kp1 < 8 codes, gear 1 when Kp1 >= 8) is held for
//                max(its gear time, (3 Kp + 8 codes) / Ki) decisions (review H) and the gears come
//                back down, lock held, no lol (the first window back in gear 2 is not judged for lol),
//                then a biased bb raises lol again; at coarse 63 and 0 the walk can't be made: lol and
//                cal_fail, lock falls, coarse holds
//   ramp_*       closed loop with a behavioural DCO through the real crossing and Sigma-Delta: design
//                review R10's drift of -12 MHz over 100 us from fine 60 (the list of settings is at the
//                cases): lock held, a walk made, no lol, and after each walk the integral's mean over
//                the recovery's last 16 decisions within 0.5 codes of the null (review H); the first
//                bench's gears with Ki2 = 1/256 (a listed miss: the integral slews 5.5 MHz in 100 us)
//                and 1/32; the loop bench's gears at the smallest and largest fine steps measured (86
//                and 225 kHz), with its window of 32 and with the architecture's 128 (review I, K); a
//                drift beyond the integral's slew (60 MHz in 100 us) must raise lol
//   ip_search_*  reset to lock with the register defaults and with faster gears 0 and 1, at the tt, ss
//                and ff band tables: the band the nearest to 3.2 GHz at fine 128 (or its neighbour
//                within the count's error), the fine bank reaching 3.2 GHz in it, lock, STATUS0/1
//   ip_nodco_*   (R1) the DCO starting only from ib 1: one retry with ib + 1, then lock; never, or a
//   ip_div_illegal  divider outside its ring: cal_fail with cause 1 (no DCO) after the one retry;
//   ip_nodco_ib7 at ib 7 the retry keeps ib 7
//   ip_range     every band slow, every band fast: cal_fail with cause 2, the search ending at 0 / 63
//   ip_ref_stop  (R9) the reference stopped for 1 us in lock: lock falls and lol rises together within
//                40 ns of the first missing edge, neither moves during the stop or after the return
//                until STATUS0 is read, REF_WAIT, the loop back from the held coarse code and relocked,
//                STATUS0's ref lost and lol cleared by its read
//   ip_ref_stop_search  the reference stopped for 1 us in mid-search: the search starts again
//   ip_reset_mid a reset in mid-search: flags and outputs clear at once, the search and lock again
//   ip_w_mid     (R2) W written in mid-search: the running search keeps W 128; the next takes 64
//   ip_regs_lock every register's default read back, each written in lock and read back, a write to
//                STATUS0 ignored, lock held and no lol for 4 windows; manual codes on the lines with
//                the loop open, then back through the sequence to lock
//   ip_relock    the detector stuck until lol: auto-relock through ALIGN and GEAR0 from the held codes
//   ip_lol_no_relock  the same with auto-relock off: lol, the loop stays in its last gear
//   ip_search_nearer  (R2) 3.2 GHz a fifth of a step from bands 0|1, 61|62, 62|63: the nearer kept
//   ip_preset_start   the start from the preset registers (no search); a start at coarse 63 far
//                beyond the pull-in (no false lock, the acquisition time-out, a search, range) and just
//                beyond fine 255 (the walk that can't be made: cal_fail from the loop)
//   ip_freq_jump 30 MHz in lock: lol from the divider count, the relock that can't pull in, the
//                time-out, a new search and lock in another band
// With +trace_dir=DIR the lock and ramp cases write decision traces for the model's mirror.
// Prints "failures = N" (the number of failing checks) and exits 0; a watchdog on the reference
// cycle count stops a run that hangs with a non-zero exit.
module tb_logic;
    // ------------------------------------------------------------------ bookkeeping
    integer failures = 0;
    integer case_fail = 0;
    integer case_checks = 0;
    string  case_name = "";

    task automatic begin_case(input string name);
        case_name = name;
        case_fail = 0;
        case_checks = 0;
    endtask

    task automatic check(input bit ok, input string what);
        case_checks = case_checks + 1;
        if (!ok) begin
            failures = failures + 1;
            case_fail = case_fail + 1;
            if (case_fail <= 5) $display("MISS %s: %s", case_name, what);
        end
    endtask

    task automatic end_case;
        $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_fail);
    endtask

    // ------------------------------------------------------------------ clocks and watchdog
    logic rclk = 1'b0, cclk = 1'b0;
    real  ck_shift = 0.0;       // a one-off delay of ck200, to move its phase against ref_clk
    logic ck_stop = 1'b0;       // the divider held: no ck200 rising edge is started while it is 1
    real  ck_restart = 0.0;     // delay from ck_stop falling to the first ck200 rising edge
    localparam int MAX_REF_CYCLES = 600000;   // the whole bench runs about 161,000
    int   ref_cycles = 0;

    logic ref_stop = 1'b0;      // the reference stopped: no ref_clk edge is started while it is 1
    always begin
        #5 rclk = ~rclk;
        if (ref_stop && !rclk) wait (!ref_stop);
    end
    always begin
        if (ck_shift > 0.0) begin
            /* verilator lint_off ZERODLY */
            #(ck_shift);
            /* verilator lint_on ZERODLY */
            ck_shift = 0.0;
        end
        if (ck_stop) begin
            wait (!ck_stop);
            /* verilator lint_off ZERODLY */
            if (ck_restart > 0.0) #(ck_restart);
            /* verilator lint_on ZERODLY */
        end
        cclk = 1'b1; #2.5;
        cclk = 1'b0; #2.5;
    end
    always @(posedge rclk) begin
        ref_cycles = ref_cycles + 1;
        if (ref_cycles > MAX_REF_CYCLES) begin
            $display("watchdog: more than %0d reference cycles, bench stopped", MAX_REF_CYCLES);
            $fatal(1);
        end
    end

    task automatic ref_cyc(input int n);   // wait n reference cycles, return just after a falling edge
        repeat (n) @(negedge rclk);
    endtask

    function automatic int units(input logic [14:0] t, input logic [3:0] b);
        return 16 * $countones(t) + int'(b);
    endfunction

    function automatic logic [14:0] therm(input int n);
        logic [14:0] r;
        for (int k = 0; k < 15; k++) r[k] = (k < (n >> 4));
        return r;
    endfunction

    // ------------------------------------------------------------------ fine_dec alone
    logic       fd_rst_n = 1'b0;
    logic [7:0] fd_in = 8'd0;
    wire [14:0] fd_ft;
    wire [3:0]  fd_fb;
    fine_dec u_fd (.clk(rclk), .rst_n(fd_rst_n), .fine(fd_in), .ft(fd_ft), .fb(fd_fb));

    // ------------------------------------------------------------------ dsm alone
    logic        ds_ref_rst_n = 1'b0, ds_rst_n = 1'b0, ds_div_rst_n = 1'b1;
    logic [11:0] ds_word = 12'd0;
    wire  [14:0] ds_ft;
    wire  [3:0]  ds_fb;
    wire         ds_fd;
    wire  [11:0] ds_held;
    dsm u_dsm (.ref_clk(rclk), .ref_rst_n(ds_ref_rst_n), .word_next(ds_word), .ck200(cclk),
               .rst_n(ds_rst_n), .div_rst_n(ds_div_rst_n), .ft(ds_ft), .fb(ds_fb), .fd(ds_fd), .held(ds_held));

    // ------------------------------------------------------------------ div_stop watchers (review J)
    // A capture of buffer b (take on a ck200 edge, source buf[s2]) must come at least 1 ns after the
    // last write of b (writes happen on ref_clk edges: buf0 when the toggle falls, buf1 when it
    // rises); the held word must be one of the words written, not older than the last one shown, and
    // the bank's lines must show its integer part.
    logic [11:0] dv_words[8192];
    int          dv_nw = 0, dv_last = 0, dv_caps = 0;
    bit          dv_on = 1'b0, dv_done = 1'b0;
    realtime     dv_lastw[2];
    always @(posedge rclk) begin
        if (dv_on) dv_lastw[u_dsm.tgl ? 0 : 1] = $realtime;
    end
    always @(posedge cclk) begin
        if (dv_on && u_dsm.take) begin
            int      b, j;
            realtime t;
            b = int'(u_dsm.s2);
            t = $realtime;
            dv_caps = dv_caps + 1;
            #0.2;
            check(dv_lastw[b] <= t - 1.0,
                  $sformatf("torn: capture at %0.3f ns of buf%0d, written at %0.3f ns", t, b, dv_lastw[b]));
            j = dv_last;
            while (j < dv_nw && dv_words[j] != ds_held) j = j + 1;
            check(j < dv_nw, $sformatf("held word %h at %0.3f ns is not a word written since the last shown", ds_held, t));
            if (j < dv_nw) dv_last = j;
            check(ds_ft == therm(int'(ds_held[11:4])) && ds_fb == ds_held[7:4],
                  $sformatf("bank lines do not show the held word at %0.3f ns", t));
        end
    end

    // ------------------------------------------------------------------ pi_filter alone
    logic        pi_rst_n = 1'b0, pi_load = 1'b0, pi_bb = 1'b0;
    logic [7:0]  pi_preset = 8'd0;
    logic [2:0]  pi_kp = 3'd0;
    logic [3:0]  pi_ki = 4'd0;
    wire  [1:0]  pi_gear;
    wire  [11:0] pi_fine_next, pi_fine;
    wire  [15:0] pi_integ;
    pi_filter u_pi (
        .clk(rclk), .rst_n(pi_rst_n), .load(pi_load), .preset_fine(pi_preset), .bb(pi_bb),
        .kp0(pi_kp), .kp1(3'd3), .kp2(3'd0), .ki0(pi_ki), .ki1(4'd4), .ki2(4'd0),
        .gear0_cycles(10'd1023), .gear1_cycles(10'd1023),
        .walk_up(1'b0), .walk_dn(1'b0), .coarse_step(8'd72),
        .gear(pi_gear), .fine_next(pi_fine_next), .fine(pi_fine), .integ(pi_integ));

    // ------------------------------------------------------------------ the loop core (codes from presets)
    logic        rst_n = 1'b0, div_rst_n = 1'b1, bb = 1'b0, lol_clear = 1'b0;
    logic [5:0]  preset_coarse = 6'd32;
    logic [7:0]  preset_fine = 8'd128;
    logic [2:0]  kp0 = 3'd6, kp1 = 3'd3, kp2 = 3'd0;
    logic [3:0]  ki0 = 4'd8, ki1 = 4'd4, ki2 = 4'd0;
    logic [9:0]  gear0_cycles = 10'd40, gear1_cycles = 10'd40;
    logic [8:0]  lock_window = 9'd32;
    logic [6:0]  lock_thr = 7'd6;
    logic [7:0]  lol_thr = 8'd12, coarse_step = 8'd72;
    wire  [5:0]  coarse;
    wire  [14:0] ft;
    wire  [3:0]  fb;
    wire         fd, lock, lol, cal_fail;
    wire  [1:0]  gear;
    wire  [7:0]  fine_int;
    wire         core_ref_rst_n;
    wire  [5:0]  core_coarse_state;
    wire  [15:0] core_integ;
    wire  [7:0]  core_walk_count;
    loop_core u_top (
        .ref_clk(rclk), .ck200(cclk), .rst_n(rst_n), .div_rst_n(div_rst_n), .bb(bb),
        .steps(4'd0), .lost(1'b0), .fcheck_en(1'b0), .hold(1'b0),
        .lol_clear(lol_clear), .lol_set(1'b0),
        .preset_coarse(preset_coarse), .preset_fine(preset_fine),
        .kp0(kp0), .kp1(kp1), .kp2(kp2), .ki0(ki0), .ki1(ki1), .ki2(ki2),
        .gear0_cycles(gear0_cycles), .gear1_cycles(gear1_cycles), .lock_window(lock_window),
        .lock_thr(lock_thr), .lol_thr(lol_thr), .coarse_step(coarse_step),
        .ref_rst_n(core_ref_rst_n), .coarse(coarse), .coarse_state(core_coarse_state),
        .ft(ft), .fb(fb), .fd(fd), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .gear(gear), .fine_int(fine_int), .integ(core_integ), .walk_count(core_walk_count));

    // bb sources for the top: 0 hold, 1 alternate, 2 three 1s in four, 3 the DCO model
    int bb_mode = 0;
    logic bb_hold = 1'b0;
    int bb_cnt = 0;
    logic bb_model = 1'b0;
    always @(negedge rclk) begin
        bb_cnt = bb_cnt + 1;
        case (bb_mode)
            0: bb = bb_hold;
            1: bb = bb_cnt[0];
            2: bb = (bb_cnt[1:0] != 2'd0);
            default: bb = bb_model;
        endcase
    end

    // Reset the top with the current settings; returns just after the load edge's falling edge.
    task automatic reset_top;
        rst_n = 1'b0;
        ref_cyc(2);
        rst_n = 1'b1;
        // two edges release the synchroniser, the third is the load edge
        ref_cyc(3);
    endtask

    // ------------------------------------------------------------------ decision traces
    // With +trace_dir=DIR, each case run of the top with fixed settings (lock, the ramps) writes
    // DIR/<case>.csv for the model's mirror: a first line
    //   # kp0=..,kp1=..,kp2=..,ki0=..,ki1=..,ki2=..,gear0_cycles=..,gear1_cycles=..,lock_window=..,
    //     lock_thr=..,lol_thr=..,coarse_step=..,preset_coarse=..,preset_fine=..
    // (kp and ki as the top's shift codes), the header cycle,bb,gear,coarse,fine,integ,lock,lol,walk
    // and one row per reference edge from the load edge (cycle 0: presets taken, bb not used):
    // bb as sampled on that edge, walk the walk made on it (+1 up, -1 down, 0), and after it the gear,
    // the coarse state, the 12-bit 8.4 fine word, the raw integrator (8.8), lock and lol.
    string trace_dir = "";
    int    trace_fd = 0, trace_cycle = 0;
    bit    trace_started = 1'b0;
    initial begin
        if (!$value$plusargs("trace_dir=%s", trace_dir)) trace_dir = "";
    end

    task automatic trace_open(input string name);
        if (trace_dir == "") return;
        trace_fd = $fopen({trace_dir, "/", name, ".csv"}, "w");
        if (trace_fd == 0) begin
            $display("trace: cannot open %s/%s.csv", trace_dir, name);
            $fatal(1);
        end
        $fwrite(trace_fd, "# kp0=%0d,kp1=%0d,kp2=%0d,ki0=%0d,ki1=%0d,ki2=%0d,gear0_cycles=%0d,gear1_cycles=%0d,lock_window=%0d,lock_thr=%0d,lol_thr=%0d,coarse_step=%0d,preset_coarse=%0d,preset_fine=%0d\n",
                kp0, kp1, kp2, ki0, ki1, ki2, gear0_cycles, gear1_cycles, lock_window, lock_thr, lol_thr,
                coarse_step, preset_coarse, preset_fine);
        $fwrite(trace_fd, "cycle,bb,gear,coarse,fine,integ,lock,lol,walk\n");
        trace_started = 1'b0;
        trace_cycle = 0;
    endtask

    task automatic trace_close;
        if (trace_fd != 0) $fclose(trace_fd);
        trace_fd = 0;
    endtask

    always @(posedge rclk) begin
        if (trace_fd != 0) begin
            bit b, ld;
            int w;
            b  = bb;
            ld = u_top.u_pi.load && u_top.ref_rst_n;
            w  = u_top.u_pi.walk_up ? 1 : (u_top.u_pi.walk_dn ? -1 : 0);
            #1;
            if (ld) trace_started = 1'b1;
            if (trace_started && trace_fd != 0) begin
                $fwrite(trace_fd, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", trace_cycle, b, u_top.gear,
                        u_top.u_ld.coarse_state, u_top.u_pi.fine, u_top.u_pi.integ, u_top.lock, u_top.lol, w);
                trace_cycle = trace_cycle + 1;
            end
        end
    end

    // ------------------------------------------------------------------ behavioural DCO (ramp case)
    // Frequency error against 3.2 GHz, Hz: drift(t) - KF * (units - U0) - KC * (coarse - C0);
    // the phase of the divider edge (ps, positive = early = DCO fast) integrates it over each ck200
    // half period; the detector samples it on the ref_clk rise, with a seeded noise of about 0.3 ps
    // rms, and its retiming flop hands bb over on the fall.
    real    KF = 140.0e3;                // Hz a fine unit (set by each case)
    real    KC = 80.0 * 140.0e3;         // Hz a coarse step (set by each case)
    real    phi_ps = 0.0, drift_hz = 0.0, drift_rate = 0.0;   // drift_rate in Hz a ck200 cycle
    int     model_on = 0, u0 = 60, c0 = 32;
    logic   bb_sample = 1'b0;
    always @(posedge cclk) begin
        if (model_on != 0) begin
            real df;
            drift_hz = drift_hz + drift_rate;
            df = drift_hz - KF * real'(units(ft, fb) + int'(fd) - u0) - KC * real'(int'(coarse) - c0);
            phi_ps = phi_ps + df / 3.2e9 * 5000.0;
            // the detector sees the phase modulo one reference period (10 ns)
            if (phi_ps > 5000.0) phi_ps = phi_ps - 10000.0;
            if (phi_ps < -5000.0) phi_ps = phi_ps + 10000.0;
        end
    end
    int ramp_seed = 1;          // the model's own draws, reseeded by each case
    always @(posedge rclk) begin
        real nz;
        nz = (real'($unsigned($random(ramp_seed)) % 1001) + real'($unsigned($random(ramp_seed)) % 1001)
              + real'($unsigned($random(ramp_seed)) % 1001) - 1500.0) / 1000.0 * 0.5;
        bb_sample = (phi_ps + nz > 0.0);
    end
    always @(negedge rclk) bb_model = bb_sample;

    // ------------------------------------------------------------------ the whole IP's logic
    // baoret_logic with a counting model of the DCO and div8: the DCO runs (dco_en, and ib at least
    // ip_dead_ib) at f = band table at its coarse code, linear in the bank's units between fine 0 and
    // 255, plus ip_fshift; div8's Johnson state (ring 0000 0001 0011 0111 1111 1110 1100 1000) steps
    // on each 800 MHz edge (every 4/f, times kept exact, not rounded per edge), is held at 0000 while
    // div_rst is 1 (at once) and restarts on the second edge after it falls (the first releases its
    // synchroniser); ck200 = s0 xor s2. The detector: bb = 1 when div_p (= not s3) rose within the
    // half reference period before the ref_clk edge (divider early), with a seeded noise of about
    // 0.3 ps rms; retimed on the falling edge. ip_div_mode 1 replaces the state by a moving pair of
    // states outside the ring (0101, 1010).
    real  bt_f0[3][64], bt_f255[3][64];
    `include "band_tables.svh"

    int          ip_corner = 0, ip_dead_ib = 0, ip_div_mode = 0;
    bit          ip_on = 1'b0;
    real         ip_fshift = 0.0, ip_t_div = -1.0e9;
    logic        ip_rst_n = 1'b0, ip_we = 1'b0, ip_bb = 1'b0, ip_ck200 = 1'b0;
    logic [3:0]  ip_addr = 4'h0;
    logic [7:0]  ip_wdata = 8'h00;
    logic [3:0]  js = 4'b0000;
    wire  [3:0]  ip_s = (ip_div_mode == 1) ? (js[0] ? 4'b0101 : 4'b1010) : js;
    wire  [7:0]  ip_rdata;
    wire  [5:0]  ip_coarse;
    wire  [14:0] ip_ft;
    wire  [3:0]  ip_fb;
    wire  [2:0]  ip_ib;
    wire         ip_fd, ip_dco_en, ip_bias_en, ip_div_rst, ip_lock, ip_lol, ip_cal_fail;

    baoret_logic u_ip (
        .ref_clk(rclk), .ck200(ip_ck200), .rst_n(ip_rst_n), .bb(ip_bb), .s(ip_s),
        .reg_addr(ip_addr), .reg_wdata(ip_wdata), .reg_we(ip_we), .reg_rdata(ip_rdata),
        .coarse(ip_coarse), .ft(ip_ft), .fb(ip_fb), .fd(ip_fd), .ib(ip_ib), .dco_en(ip_dco_en),
        .bias_en(ip_bias_en), .div_rst(ip_div_rst), .lock(ip_lock), .lol(ip_lol), .cal_fail(ip_cal_fail));

    function automatic real ip_freq(input int c, input int u);
        return bt_f0[ip_corner][c] + (bt_f255[ip_corner][c] - bt_f0[ip_corner][c]) * real'(u) / 255.0
               + ip_fshift;
    endfunction

    always @(posedge ip_div_rst) begin
        js = 4'b0000;
        ip_ck200 = 1'b0;
    end
    always begin : ip_dco
        realtime t_next;
        int      rel;
        t_next = $realtime;
        rel = 0;
        forever begin
            if (!ip_on) begin
                wait (ip_on);
                t_next = $realtime;
            end else if (!ip_dco_en || int'(ip_ib) < ip_dead_ib) begin
                #1.0;
                t_next = $realtime;
            end else begin
                t_next = t_next + 4.0e9 / ip_freq(int'(ip_coarse), units(ip_ft, ip_fb) + int'(ip_fd));
                /* verilator lint_off ZERODLY */
                #(t_next - $realtime);
                /* verilator lint_on ZERODLY */
                if (ip_div_rst) begin
                    rel = 0;
                end else if (rel == 0) begin
                    rel = 1;                     // the release edge: the synchroniser lets go
                end else begin
                    if (js == 4'b1000) ip_t_div = $realtime;   // 1000 -> 0000: div_p rises
                    js = {js[2:0], ~js[3]};
                    ip_ck200 = js[0] ^ js[2];
                end
            end
        end
    end
    logic ip_bb_s = 1'b0;
    int   ip_seed = 7;
    always @(posedge rclk) begin
        real nz;
        // the IP's own seeded draws, apart from the other cases' stream
        nz = (real'($unsigned($random(ip_seed)) % 1001) + real'($unsigned($random(ip_seed)) % 1001)
              + real'($unsigned($random(ip_seed)) % 1001) - 1500.0) / 1000.0 * 0.0005;   // ns
        ip_bb_s = ($realtime - ip_t_div + nz < 5.0);
    end
    int ip_bb_force = 0;        // 1: the detector stuck at 1
    always @(negedge rclk) ip_bb = (ip_bb_force == 1) ? 1'b1 : ip_bb_s;

    // register port: a write or a read takes one ref_clk edge; tasks return just after a falling edge
    task automatic ip_write(input logic [3:0] a, input logic [7:0] d);
        ip_addr = a; ip_wdata = d; ip_we = 1'b1;
        @(negedge rclk);
        ip_we = 1'b0;
    endtask
    task automatic ip_read(input logic [3:0] a, output logic [7:0] d);
        ip_addr = a; ip_we = 1'b0;
        @(negedge rclk);
        d = ip_rdata;
        ip_addr = 4'h0;            // leave the status register, so that the next read is a read
        @(negedge rclk);
    endtask

    // fast = 1: after the release, gear 0's Ki is raised to 1 LSB (GEAR0 = 0x87) and gear 1's time to
    // 100 (T1), so that gears 0 and 1 each last three times Kp/Ki and take out the band search's
    // residual (up to about 45 fine codes) before gear 2; the register defaults (the loop bench's
    // gears) leave most of it to gear 2 (see ip_search_*)
    task automatic ip_reset(input bit fast);
        ip_rst_n = 1'b0;
        ip_on = 1'b1;
        ref_cyc(2);
        ip_rst_n = 1'b1;
        if (fast) begin
            ref_cyc(3);
            ip_write(4'h2, 8'h87);
            ip_write(4'h6, 8'd100);
        end
    endtask

    // wait up to n reference cycles for lock; returns the cycles waited, -1 if none
    task automatic ip_wait_lock(input int n, output int got);
        got = -1;
        for (int k = 0; k < n && got < 0; k++) begin
            ref_cyc(1);
            if (ip_lock) got = k + 1;
        end
    endtask

    // ------------------------------------------------------------------ the cases
    initial begin : main
        int seed_dummy;
        seed_dummy = $urandom(1);   // fixed seed for the bench's own draws

        // ============================================================ fine_dec
        begin_case("fine_dec");
        ref_cyc(1);
        fd_rst_n = 1'b1;
        begin
            automatic int prev = -1;
            for (int n = 0; n < 256; n++) begin
                fd_in = 8'(n);
                ref_cyc(1);
                check(fd_ft == therm(n), $sformatf("code %0d: ft %b", n, fd_ft));
                check(fd_fb == 4'(n & 15), $sformatf("code %0d: fb %b", n, fd_fb));
                check(units(fd_ft, fd_fb) == n, $sformatf("code %0d: units %0d", n, units(fd_ft, fd_fb)));
                check(units(fd_ft, fd_fb) == prev + 1, $sformatf("code %0d: not one unit above the last", n));
                prev = units(fd_ft, fd_fb);
            end
        end
        end_case();

        // ============================================================ sd_mean
        begin_case("sd_mean");
        ds_rst_n = 1'b1;
        ref_cyc(2);
        ds_ref_rst_n = 1'b1;
        for (int f = 0; f < 16; f++) begin
            int ones;
            real mean;
            ds_word = {8'd100, 4'(f)};
            ref_cyc(4);
            check(ds_held == {8'd100, 4'(f)}, $sformatf("frac %0d: held word %h", f, ds_held));
            ones = 0;
            repeat (1000) begin
                @(posedge cclk); #0.1;
                ones = ones + int'(ds_fd);
            end
            mean = real'(ones) / 1000.0;
            check((mean - real'(f) / 16.0) <= 0.002 && (real'(f) / 16.0 - mean) <= 0.002,
                  $sformatf("frac %0d: mean %f", f, mean));
        end
        end_case();

        // ============================================================ crossing
        begin_case("crossing");
        begin
            automatic real shifts[6] = '{0.0, 0.001, 0.009, 1.0, 1.5, 2.48};   // cumulative: 0, 1 ps, 10 ps, 1.01, 2.51, 4.99 ns
            for (int p = 0; p < 6; p++) begin
                logic [11:0] words[130];
                realtime     t_wr[130];
                int          j, acc, nwords, changes;
                ds_rst_n = 1'b0; ds_ref_rst_n = 1'b0;
                ds_word = 12'd0;
                ck_shift = shifts[p];
                ref_cyc(3);
                ds_rst_n = 1'b1;
                ref_cyc(2);
                ds_ref_rst_n = 1'b1;     // the ref_clk side releases just after a falling edge
                for (int k = 0; k < 130; k++)
                    words[k] = {8'((k * 37 + 11) & 255), 4'($urandom_range(15))};
                j = -1; acc = 0; changes = 0; nwords = 120;
                fork
                    begin : drive
                        for (int k = 0; k < nwords; k++) begin
                            ds_word = words[k];
                            @(posedge rclk);
                            t_wr[k] = $realtime;
                            @(negedge rclk);
                        end
                        ds_word = words[nwords - 1];
                    end
                    begin : watch
                        repeat (2 * nwords + 8) begin
                            int shown, fr, s;
                            @(posedge cclk); #0.1;
                            shown = units(ds_ft, ds_fb);
                            check(ds_ft == therm(shown), $sformatf("phase %0d: ft not a thermometer", p));
                            if (j < 0 && shown == 0) begin
                                fr = 0;
                            end else if (j >= 0 && shown == int'(words[j][11:4])) begin
                                fr = int'(words[j][3:0]);
                            end else if (j + 1 < nwords && shown == int'(words[j + 1][11:4])) begin
                                realtime lat;
                                j = j + 1;
                                changes = changes + 1;
                                fr = int'(words[j][3:0]);
                                lat = $realtime - 0.1 - t_wr[j];
                                check(lat > 10.0 && lat <= 15.0,
                                      $sformatf("phase %0d word %0d: latency %0.3f ns", p, j, lat));
                            end else begin
                                check(1'b0, $sformatf("phase %0d: bank shows %0d, not word %0d or the next", p, shown, j));
                                fr = 0;
                            end
                            s = acc + fr;
                            check(ds_fd == (s >= 16), $sformatf("phase %0d word %0d: fd %0d, expected %0d", p, j, ds_fd, s >= 16));
                            acc = s & 15;
                        end
                    end
                join
                check(changes == nwords, $sformatf("phase %0d: %0d words shown of %0d", p, changes, nwords));
            end
        end
        end_case();

        // ============================================================ div_stop (first loop's review, J)
        begin_case("div_stop");
        begin
            // first ck200 rising edge after the release, from div_rst_n's rise (0.3 ns after a ref_clk
            // edge): at 0.5, 2.0, 4.99, 7.5 and 9.99 ns after that edge, 1 ps before the next one, and on it
            automatic real rs[7] = '{0.2, 1.7, 4.69, 7.2, 9.69, 9.699, 9.7};
            ds_rst_n = 1'b0; ds_ref_rst_n = 1'b0; ds_div_rst_n = 1'b1;
            ds_word = 12'd0;
            ref_cyc(3);
            ds_rst_n = 1'b1;
            ref_cyc(2);
            ds_ref_rst_n = 1'b1;
            dv_nw = 0; dv_last = 0; dv_on = 1'b1; dv_done = 1'b0;
            dv_lastw[0] = -1000.0; dv_lastw[1] = -1000.0;
            fork
                begin : dv_drive
                    while (!dv_done) begin
                        dv_words[dv_nw] = {8'($urandom_range(255)), 4'($urandom_range(15))};
                        ds_word = dv_words[dv_nw];
                        @(posedge rclk);
                        dv_nw = dv_nw + 1;
                        @(negedge rclk);
                    end
                end
                begin : dv_stops
                    ref_cyc(10);
                    for (int r = 0; r < 7; r++) begin
                        for (int k = 1; k <= 4; k++) begin
                            logic [11:0] prev_w;
                            int          first, shown_new;
                            @(posedge rclk);
                            repeat (k) @(posedge cclk);
                            #1.0;
                            ck_stop = 1'b1; ds_div_rst_n = 1'b0;   // the divider held: ck200 stops
                            #3.0;
                            prev_w = ds_held;
                            ref_cyc(3);
                            check(ds_held == prev_w && ds_ft == therm(int'(prev_w[11:4])) && ds_fb == prev_w[7:4],
                                  $sformatf("restart %0d stop %0d: the bank's word changed during the stop", r, k));
                            @(posedge rclk);
                            #0.3;
                            ck_restart = rs[r];
                            ds_div_rst_n = 1'b1; ck_stop = 1'b0;
                            // a fresh word shows within 60 ns of the release
                            first = dv_nw; shown_new = 0;
                            for (int n = 0; n < 12 && shown_new == 0; n++) begin
                                #5.0;
                                if (dv_last >= first - 1 && ds_held != prev_w) shown_new = 1;
                            end
                            check(shown_new == 1, $sformatf("restart %0d stop %0d: no new word 60 ns after the release", r, k));
                            ref_cyc(6);
                        end
                    end
                    ck_restart = 0.0;
                    dv_done = 1'b1;
                end
            join
            dv_on = 1'b0;
            check(dv_caps > 100, $sformatf("only %0d captures watched", dv_caps));
        end
        end_case();

        // ============================================================ step
        begin_case("step");
        begin
            automatic int kps[5] = '{0, 3, 6, 7, 2};
            automatic int kis[5] = '{0, 7, 8, 15, 12};
            for (int c = 0; c < 5; c++) begin
                int im, kpu, kiu, fexp, iexp, ncyc, prev_f;
                pi_rst_n = 1'b0;
                pi_kp = 3'(kps[c]); pi_ki = 4'(kis[c]);
                pi_preset = 8'd100;
                ref_cyc(1);
                pi_rst_n = 1'b1;
                pi_load = 1'b1;
                ref_cyc(1);
                pi_load = 1'b0;
                check(pi_fine == 12'(100 * 16) && pi_integ == 16'(100 * 256),
                      $sformatf("kp %0d ki %0d: preset not loaded", kps[c], kis[c]));
                kpu = 64 << kps[c]; kiu = 1 << kis[c];
                im = 100 * 256;
                ncyc = (kiu >= 16) ? ((65535 - 100 * 256) / kiu + 20) : 300;
                // bb held at 1
                pi_bb = 1'b1;
                prev_f = 100 * 16;
                for (int n = 0; n < ncyc; n++) begin
                    fexp = im + kpu; if (fexp > 65535) fexp = 65535; fexp = fexp >> 4;
                    im = im + kiu;   if (im > 65535) im = 65535;
                    ref_cyc(1);
                    if (n == 0)
                        check(int'(pi_fine) - 100 * 16 == (kpu >> 4),
                              $sformatf("kp %0d: first move %0d sixteenths", kps[c], int'(pi_fine) - 1600));
                    check(int'(pi_fine) == fexp && int'(pi_integ) == im,
                          $sformatf("kp %0d ki %0d up, cycle %0d: fine %0d (exp %0d) I %0d (exp %0d)",
                                    kps[c], kis[c], n, pi_fine, fexp, pi_integ, im));
                    check(int'(pi_fine) >= prev_f, $sformatf("kp %0d ki %0d: fine fell with bb = 1", kps[c], kis[c]));
                    prev_f = int'(pi_fine);
                end
                if (kiu >= 16)
                    check(pi_fine == 12'hFFF && pi_integ == 16'hFFFF,
                          $sformatf("kp %0d ki %0d: top rail not reached (fine %0d)", kps[c], kis[c], pi_fine));
                // bb held at 0
                pi_bb = 1'b0;
                if (kiu >= 16) ncyc = 65536 / kiu + 20;
                for (int n = 0; n < ncyc; n++) begin
                    fexp = im - kpu; if (fexp < 0) fexp = 0; fexp = fexp >> 4;
                    im = im - kiu;   if (im < 0) im = 0;
                    ref_cyc(1);
                    check(int'(pi_fine) == fexp && int'(pi_integ) == im,
                          $sformatf("kp %0d ki %0d down, cycle %0d: fine %0d (exp %0d) I %0d (exp %0d)",
                                    kps[c], kis[c], n, pi_fine, fexp, pi_integ, im));
                    check(int'(pi_fine) <= prev_f, $sformatf("kp %0d ki %0d: fine rose with bb = 0", kps[c], kis[c]));
                    prev_f = int'(pi_fine);
                end
                if (kiu >= 16)
                    check(pi_fine == 12'd0 && pi_integ == 16'd0,
                          $sformatf("kp %0d ki %0d: bottom rail not reached (fine %0d)", kps[c], kis[c], pi_fine));
                check(pi_gear == 2'd0, "gear left 0 with a gear time of 1023");
            end
        end
        end_case();

        // ============================================================ gears
        begin_case("gears");
        begin
            automatic int g0s[3] = '{40, 5, 0};
            automatic int g1s[3] = '{40, 7, 1};
            for (int c = 0; c < 3; c++) begin
                int n0, n1, n2;
                gear0_cycles = 10'(g0s[c]); gear1_cycles = 10'(g1s[c]);
                bb_mode = 1;
                rst_n = 1'b0;
                ref_cyc(2);
                rst_n = 1'b1;
                ref_cyc(2);      // synchroniser released; the next edge loads
                n0 = 0; n1 = 0; n2 = 0;
                ref_cyc(1);      // the load edge
                check(u_top.u_pi.integ == 16'(int'(preset_fine) * 256) && u_top.u_ld.coarse_state == preset_coarse,
                      "presets not loaded on the first edge after release");
                // count decisions made in each gear (the gear during the cycle before each edge)
                for (int n = 0; n < 120; n++) begin
                    if (gear == 2'd0) n0++;
                    else if (gear == 2'd1) n1++;
                    else n2++;
                    ref_cyc(1);
                    if (n == 0) check(coarse == preset_coarse, "coarse lines not at the preset one cycle after the load");
                end
                check(n0 == ((g0s[c] == 0) ? 1 : g0s[c]), $sformatf("gear0_cycles %0d: %0d decisions in gear 0", g0s[c], n0));
                check(n1 == ((g1s[c] == 0) ? 1 : g1s[c]), $sformatf("gear1_cycles %0d: %0d decisions in gear 1", g1s[c], n1));
                check(gear == 2'd2, "not in gear 2 at the end");
            end
            gear0_cycles = 10'd40; gear1_cycles = 10'd40;
        end
        end_case();

        // ============================================================ lock
        begin_case("lock");
        begin
            automatic int wins[2] = '{32, 128};
            automatic int thrs[2] = '{6, 24};
            automatic int lols[2] = '{12, 48};
            for (int c = 0; c < 2; c++) begin
                int n2, nlock;
                lock_window = 9'(wins[c]); lock_thr = 7'(thrs[c]); lol_thr = 8'(lols[c]);
                preset_fine = 8'd128;
                bb_mode = 1;
                trace_open($sformatf("lock_n%0d", wins[c]));
                reset_top();
                // wait for gear 2
                for (int n = 0; n < 200 && gear != 2'd2; n++) ref_cyc(1);
                n2 = 0; nlock = -1;
                for (int n = 0; n < 3 * wins[c] && nlock < 0; n++) begin
                    ref_cyc(1);
                    n2++;
                    if (lock) nlock = n2;
                end
                check(nlock == 2 * wins[c], $sformatf("N %0d: lock after %0d decisions in gear 2", wins[c], nlock));
                begin
                    automatic bit held = 1'b1;
                    for (int n = 0; n < 8 * wins[c]; n++) begin
                        ref_cyc(1);
                        if (!lock || lol) held = 1'b0;
                    end
                    check(held, $sformatf("N %0d: lock dropped or lol rose with bb alternating", wins[c]));
                end
                trace_close();
            end
            // fine preset near each rail, bb alternating: out of lock, the window's end walks the
            // coarse code away from the rail (review I); no lock while fine is near a rail; lock after
            // the walk's recovery
            lock_window = 9'd32; lock_thr = 7'd6; lol_thr = 8'd12;
            for (int c = 0; c < 2; c++) begin
                automatic bit rail_lock = 1'b0;
                automatic int nwalk = 0;
                preset_fine = (c == 0) ? 8'd250 : 8'd4;
                bb_mode = 1;
                trace_open($sformatf("lock_rail_%0d", preset_fine));
                reset_top();
                for (int n = 0; n < 600; n++) begin
                    if (u_top.u_pi.walk_up || u_top.u_pi.walk_dn) nwalk++;
                    ref_cyc(1);
                    if (lock && (fine_int >= 8'd247 || fine_int <= 8'd8)) rail_lock = 1'b1;
                end
                check(!rail_lock, $sformatf("locked with fine near a rail (preset %0d)", preset_fine));
                check(nwalk == 1 && int'(coarse) == int'(preset_coarse) + ((c == 0) ? 1 : -1),
                      $sformatf("preset %0d: %0d walks, coarse %0d", preset_fine, nwalk, coarse));
                check(lock && !lol && !cal_fail, $sformatf("preset %0d: lock %0d lol %0d cal_fail %0d after the walk", preset_fine, lock, lol, cal_fail));
                trace_close();
            end
            preset_fine = 8'd128;
        end
        end_case();

        // ============================================================ lol
        begin_case("lol");
        begin
            int n;
            bit fell_together;
            lock_window = 9'd32; lock_thr = 7'd6; lol_thr = 8'd12;
            preset_fine = 8'd128;
            bb_mode = 1;
            reset_top();
            for (n = 0; n < 400 && !lock; n++) ref_cyc(1);
            check(lock, "no lock before the bias");
            bb_mode = 2;
            fell_together = 1'b1;
            for (n = 0; n < 2 * 32 + 2 && !lol; n++) begin
                ref_cyc(1);
                if (lock == lol) fell_together = 1'b0;   // lock and lol must change on one edge
            end
            check(lol, "no lol within two windows of a biased bb");
            check(!lock, "lock still high with lol");
            check(fell_together, "lock and lol not complementary while the bias acted");
            check(!cal_fail, "cal_fail rose on lol from the sum of e");
            // back to alternating: lock returns, lol stays until lol_clear
            bb_mode = 1;
            for (n = 0; n < 6 * 32 && !lock; n++) ref_cyc(1);
            check(lock, "no re-lock after the bias ended");
            check(lol, "lol not sticky through a re-lock");
            lol_clear = 1'b1;
            ref_cyc(1);
            lol_clear = 1'b0;
            check(!lol, "lol_clear did not clear lol");
            check(lock, "lock fell with lol_clear");
        end
        end_case();

        // ============================================================ walk
        begin_case("walk");
        begin
            // c = 0: up at the top rail, kp1 = 3 (Kp1 2 LSB < 8 codes: recovery in gear 0)
            // c = 1: down at the bottom rail, kp1 = 6 (Kp1 16 LSB >= 8 codes: recovery in gear 1)
            // c = 2: up at coarse 63, c = 3: down at coarse 0 (impossible)
            for (int c = 0; c < 4; c++) begin
                int n, i_before, c_before, wc_before, expect_gear;
                bit up, walked, lol_seen, lock_fell;
                up = (c == 0 || c == 2);
                lock_window = 9'd32; lock_thr = 7'd6; lol_thr = 8'd12;
                kp1 = (c == 1) ? 3'd6 : 3'd3;
                ki2 = 4'd0;
                preset_fine = 8'd128;
                preset_coarse = (c == 2) ? 6'd63 : (c == 3) ? 6'd0 : 6'd32;
                bb_mode = 1;
                reset_top();
                for (n = 0; n < 400 && !lock; n++) ref_cyc(1);
                check(lock, $sformatf("walk %0d: no lock", c));
                // drive fine to the rail fast: gear-2 Ki = 1 LSB and a loose lol threshold on the way
                ki2 = 4'd8; lol_thr = 8'd255;
                bb_hold = up; bb_mode = 0;
                for (n = 0; n < 200 && !(up ? (fine_int >= 8'd247) : (fine_int <= 8'd8)); n++) ref_cyc(1);
                check(up ? (fine_int >= 8'd247) : (fine_int <= 8'd8), $sformatf("walk %0d: fine not near the rail", c));
                check(lock && !lol, $sformatf("walk %0d: lock lost on the way to the rail", c));
                // at the next window start, back to the threshold: the window that ends in the walk
                // has |sum e| = N, above it, and must still give a walk and no lol
                for (n = 0; n < 40 && u_top.u_ld.wcnt != 9'd0; n++) ref_cyc(1);
                lol_thr = 8'd12;
                // wait for the walk edge, watching each edge
                walked = 1'b0;
                i_before = 0; c_before = 0; wc_before = int'(u_top.u_ld.walk_count);
                for (n = 0; n < 3 * 32 && !walked && !lol; n++) begin
                    i_before = int'(u_top.u_pi.integ);
                    c_before = int'(u_top.u_ld.coarse_state);
                    ref_cyc(1);
                    if (int'(u_top.u_ld.coarse_state) != c_before) walked = 1'b1;
                end
                if (c < 2) begin
                    int i_exp;
                    expect_gear = (c == 1) ? 1 : 0;
                    check(walked, $sformatf("walk %0d: no walk", c));
                    check(int'(u_top.u_ld.coarse_state) == c_before + (up ? 1 : -1),
                          $sformatf("walk %0d: coarse state %0d from %0d", c, u_top.u_ld.coarse_state, c_before));
                    check(int'(coarse) == c_before, $sformatf("walk %0d: coarse lines moved on the walk edge", c));
                    i_exp = i_before + (up ? -72 * 256 + 256 : 72 * 256 - 256);
                    if (i_exp < 0) i_exp = 0;
                    if (i_exp > 65535) i_exp = 65535;
                    check(int'(u_top.u_pi.integ) == i_exp,
                          $sformatf("walk %0d: I %0d after the walk, expected %0d", c, u_top.u_pi.integ, i_exp));
                    check(int'(gear) == expect_gear, $sformatf("walk %0d: gear %0d on the walk edge", c, gear));
                    check(int'(u_top.u_ld.walk_count) == wc_before + 1, $sformatf("walk %0d: walk count", c));
                    // settle: alternating bb; the recovery gear is held for max(its gear time,
                    // (3 Kp + 8 codes) / Ki) decisions, then the gears go back down to 2
                    bb_mode = 1; ki2 = 4'd0;
                    begin
                        int ng0, ng1, nrec, exp0, exp1;
                        ng0 = 0; ng1 = 0; lol_seen = 1'b0; lock_fell = 1'b0;
                        if (expect_gear == 1) begin
                            nrec = (3 * (64 << kp1) + 2048) >> ki1;
                            exp0 = 0;
                            exp1 = (nrec > int'(gear1_cycles)) ? nrec : int'(gear1_cycles);
                        end else begin
                            nrec = (3 * (64 << kp0) + 2048) >> ki0;
                            exp0 = (nrec > int'(gear0_cycles)) ? nrec : int'(gear0_cycles);
                            exp1 = int'(gear1_cycles);
                        end
                        if (gear == 2'd0) ng0++;
                        if (gear == 2'd1) ng1++;
                        ref_cyc(1);
                        check(int'(coarse) == c_before + (up ? 1 : -1),
                              $sformatf("walk %0d: coarse lines %0d one cycle after the walk edge", c, coarse));
                        for (n = 0; n < 3000 && gear != 2'd2; n++) begin
                            if (gear == 2'd0) ng0++;
                            if (gear == 2'd1) ng1++;
                            ref_cyc(1);
                            if (lol) lol_seen = 1'b1;
                            if (!lock) lock_fell = 1'b1;
                        end
                        check(ng0 == exp0 && ng1 == exp1,
                              $sformatf("walk %0d: %0d decisions in gear 0 and %0d in gear 1 after the walk (expected %0d and %0d)",
                                        c, ng0, ng1, exp0, exp1));
                        // the settling window and a few decisions more in gear 2
                        for (n = 0; n < int'(lock_window) + 8; n++) begin
                            ref_cyc(1);
                            if (lol) lol_seen = 1'b1;
                            if (!lock) lock_fell = 1'b1;
                        end
                    end
                    check(gear == 2'd2, $sformatf("walk %0d: not back in gear 2", c));
                    check(!lol_seen && !lock_fell && !cal_fail, $sformatf("walk %0d: lol, lock loss or cal_fail around the walk", c));
                    // after the settling window, loss of lock is judged again: a biased bb raises lol
                    check(!u_top.u_ld.settle, $sformatf("walk %0d: still settling a window and 8 decisions into gear 2", c));
                    bb_mode = 2;
                    for (n = 0; n < 2 * 32 + 2 && !lol; n++) ref_cyc(1);
                    check(lol && !lock, $sformatf("walk %0d: no lol from a biased bb after the settling window", c));
                end else begin
                    check(!walked && coarse == preset_coarse, $sformatf("walk %0d: coarse moved past its end", c));
                    check(lol && cal_fail && !lock, $sformatf("walk %0d: impossible walk gave lol %0d cal_fail %0d lock %0d", c, lol, cal_fail, lock));
                end
            end
            kp1 = 3'd3; ki2 = 4'd0; preset_coarse = 6'd32; lol_thr = 8'd12;
        end
        end_case();

        // ============================================================ ramps (design review R10; review H, I, K)
        // Each case: the closed loop with the behavioural DCO, locked from fine 60, then the R10 drift
        // of -12 MHz over 100 us (10,000 decisions) and 500 decisions still. Checks: lock held, no lol
        // or cal_fail, at least one walk down, and after each walk, when the filter is back in gear 2,
        // the integral's mean over the recovery's last 16 decisions within 0.5 codes of the code that
        // nulls the DCO's frequency error (H; the walk leaves 8 codes, three time constants 5 % of it).
        //   r10_ki2_1_256 / r10_ki2_1_32: the first bench's gears (Kp 16, 2, 1/4; Ki 1, 1/16 and 1/256
        //     or 1/32 LSB; 40 + 40), the architecture's window (128, 24, 48), 140 kHz a unit, the coarse
        //     step 80 units against coarse_step 72. The first is a listed miss: Ki2 = 1/256 slews the
        //     integral by at most 1/256 x 140 kHz x 100 MHz = 5.5 MHz in 100 us, less than the ramp.
        //   loop_*: the loop bench's gears (Kp 32, 8, 1; Ki 1/32, 1/4, 1/32 LSB; 96 + 50; window 32,
        //     thresholds 12 and 24) at the smallest fine step measured (86 kHz, coarse step 105 units
        //     against coarse_step 97) and the largest (225 kHz, 45 units against 53).
        //   arch_*: the same gears with the architecture's window of 128 and lock_thr 24, and lol_thr 96
        //     (the drift rule of lock_detect), at 86 and 225 kHz.
        //   beyond_86k: as arch_86k with 60 MHz in 100 us, beyond the integral's slew (Ki2 x 86 kHz x
        //     100 MHz = 27 MHz in 100 us): lol must rise and lock fall.
        begin
            automatic string names[7] = '{"ramp_r10_ki2_1_256", "ramp_r10_ki2_1_32", "ramp_loop_86k",
                                          "ramp_loop_225k", "ramp_arch_86k", "ramp_arch_225k",
                                          "ramp_beyond_86k"};
            automatic int    r_kp0[7] = '{6, 6, 7, 7, 7, 7, 7};
            automatic int    r_ki0[7] = '{8, 8, 3, 3, 3, 3, 3};
            automatic int    r_kp1[7] = '{3, 3, 5, 5, 5, 5, 5};
            automatic int    r_ki1[7] = '{4, 4, 6, 6, 6, 6, 6};
            automatic int    r_kp2[7] = '{0, 0, 2, 2, 2, 2, 2};
            automatic int    r_ki2[7] = '{0, 3, 3, 3, 3, 3, 3};
            automatic int    r_g0[7]  = '{40, 40, 96, 96, 96, 96, 96};
            automatic int    r_g1[7]  = '{40, 40, 50, 50, 50, 50, 50};
            automatic int    r_win[7] = '{128, 128, 32, 32, 128, 128, 128};
            automatic int    r_lk[7]  = '{24, 24, 12, 12, 24, 24, 24};
            automatic int    r_lol[7] = '{48, 48, 24, 24, 96, 96, 96};
            automatic real   r_kf[7]  = '{140.0e3, 140.0e3, 86.0e3, 225.0e3, 86.0e3, 225.0e3, 86.0e3};
            automatic real   r_mhz[7] = '{12.0, 12.0, 12.0, 12.0, 12.0, 12.0, 60.0};   // drift in 100 us
            automatic int    r_cs[7]  = '{72, 72, 97, 53, 97, 53, 97};     // coarse_step register
            automatic int    r_cu[7]  = '{80, 80, 105, 45, 105, 45, 105};   // the model's coarse step, units
            for (int c = 0; c < 7; c++) begin
                int  n, first_lock, walks, c_start, pending_walk;
                real ierr, ierr_max;
                real ihist[16];
                bit  lock_fell, lol_seen;
                begin_case(names[c]);
                kp0 = 3'(r_kp0[c]); ki0 = 4'(r_ki0[c]); kp1 = 3'(r_kp1[c]); ki1 = 4'(r_ki1[c]);
                kp2 = 3'(r_kp2[c]); ki2 = 4'(r_ki2[c]);
                gear0_cycles = 10'(r_g0[c]); gear1_cycles = 10'(r_g1[c]);
                lock_window = 9'(r_win[c]); lock_thr = 7'(r_lk[c]); lol_thr = 8'(r_lol[c]);
                coarse_step = 8'(r_cs[c]);
                KF = r_kf[c]; KC = real'(r_cu[c]) * r_kf[c];
                preset_fine = 8'd60; preset_coarse = 6'd32;
                u0 = 60; c0 = 32;
                drift_hz = 0.0; drift_rate = 0.0;
                ramp_seed = 1000 + c;
                bb_mode = 3;
                trace_open(names[c]);
                reset_top();
                ref_cyc(1);      // the coarse lines take the preset one cycle after the load
                phi_ps = 3.0;    // the loop starts near phase alignment (the sequencer's ALIGN state)
                model_on = 1;
                first_lock = -1;
                for (n = 0; n < 1500 && first_lock < 0; n++) begin
                    ref_cyc(1);
                    if (lock) first_lock = n;
                end
                check(first_lock >= 0, "no lock before the ramp");
                c_start = int'(coarse);
                // -12 MHz over 100 us: 20000 ck200 cycles
                drift_rate = -r_mhz[c] * 1.0e6 / 20000.0;
                lock_fell = 1'b0; lol_seen = 1'b0; walks = 0; pending_walk = 0; ierr_max = 0.0;
                for (n = 0; n < 10000 + 500; n++) begin
                    if (n == 10000) drift_rate = 0.0;
                    ref_cyc(1);
                    // the integral's error against the code that nulls the DCO's frequency error
                    ierr = real'(u_top.u_pi.integ) / 256.0
                           - (real'(u0) + (drift_hz - KC * real'(int'(u_top.u_ld.coarse_state) - c0)) / KF);
                    ihist[n % 16] = ierr;
                    if (u_top.u_pi.walk_up || u_top.u_pi.walk_dn) begin
                        walks++;
                        pending_walk = 1;
                    end else if (pending_walk != 0 && gear == 2'd2) begin
                        // back in gear 2 after the walk's recovery (H): the mean over the recovery's
                        // last 16 decisions (the integral ripples with the limit cycle)
                        pending_walk = 0;
                        ierr = 0.0;
                        for (int k = 0; k < 16; k++) ierr = ierr + ihist[(n - 1 - k) % 16] / 16.0;
                        if (ierr < 0.0) ierr = -ierr;
                        if (ierr > ierr_max) ierr_max = ierr;
                        check(ierr <= 0.5, $sformatf("walk %0d: integral %0.2f codes from the null after the recovery", walks, ierr));
                    end
                    if (!lock) lock_fell = 1'b1;
                    if (lol) lol_seen = 1'b1;
                end
                if (c < 6) begin
                    check(!lock_fell, "lock fell during the ramp");
                    check(!lol_seen && !cal_fail, "lol or cal_fail during the ramp");
                    check(walks >= 1 && int'(coarse) < c_start, $sformatf("%0d walks, coarse %0d from %0d", walks, coarse, c_start));
                end else begin
                    check(lol_seen && lock_fell, "no lol from a drift beyond the integral's slew");
                end
                $display("case %s: lock at decision %0d, %0d walks, coarse %0d, fine %0d, gear %0d, phase %0.2f ps, integral error after recovery at most %0.2f codes",
                         case_name, first_lock, walks, coarse, fine_int, gear, phi_ps, ierr_max);
                model_on = 0;
                trace_close();
                end_case();
            end
            kp0 = 3'd6; ki0 = 4'd8; kp1 = 3'd3; ki1 = 4'd4; kp2 = 3'd0; ki2 = 4'd0;
            gear0_cycles = 10'd40; gear1_cycles = 10'd40; coarse_step = 8'd72;
            lock_window = 9'd32; lock_thr = 7'd6; lol_thr = 8'd12;
        end

        // ============================================================ the whole IP's logic
        // band search at each corner's band table, no DCO, a divider outside its ring, range, the
        // reference stopped for 1 us, a reset in mid-search, W written in mid-search, register
        // writes in lock, manual codes, auto-relock after lol
        load_band_tables();
        kp0 = 3'd6; ki0 = 4'd8; kp1 = 3'd3; ki1 = 4'd4; kp2 = 3'd0; ki2 = 4'd0;
        begin
            automatic string cn[3] = '{"tt", "ss", "ff"};
            int tt_band;
            tt_band = -1;
            for (int k = 0; k < 6; k++) begin
                int  n, got, band, best;
                real err, errb, e;
                logic [7:0] st0, st1;
                begin_case({"ip_search_", cn[k % 3], (k < 3) ? "" : "_fast"});
                ip_corner = k % 3; ip_fshift = 0.0; ip_dead_ib = 0; ip_div_mode = 0;
                ip_reset(k >= 3);
                band = -1;
                for (n = 0; n < 3000 && band < 0; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_bs.done) band = int'(u_ip.u_bs.code);
                end
                best = 0; errb = 1.0e12;
                for (int c = 0; c < 64; c++) begin
                    e = ip_freq(c, 128) - 3.2e9; if (e < 0.0) e = -e;
                    if (e < errb) begin errb = e; best = c; end
                end
                err = ip_freq(band < 0 ? 0 : band, 128) - 3.2e9; if (err < 0.0) err = -err;
                check(band >= 0 && !ip_cal_fail, $sformatf("no band (cal_fail %0d)", ip_cal_fail));
                check(band == best || ((band - best == 1 || best - band == 1) && err - errb <= 12.5e6),
                      $sformatf("band %0d (%0.2f MHz off at fine 128), the nearest is %0d (%0.2f MHz)",
                                band, err / 1.0e6, best, errb / 1.0e6));
                check(band >= 0 && ip_freq(band, 0) > 3.2e9 && ip_freq(band, 255) < 3.2e9,
                      $sformatf("band %0d: the fine bank does not reach 3.2 GHz", band));
                if (k == 0) tt_band = band;
                ip_wait_lock(6000, got);
                check(got > 0, "no lock after the band search");
                ip_read(4'hD, st0);
                ip_read(4'hE, st1);
                check(st0[4] && st0[3:0] == 4'd8 && !st0[6], $sformatf("STATUS0 %b in lock", st0));
                check(int'(st1[5:0]) == int'(u_ip.u_core.coarse_state), $sformatf("STATUS1 %b", st1));
                $display("case %s: band %0d (%0.2f MHz off at fine 128; nearest %0d, %0.2f MHz off), lock %0.2f us after reset, fine %0d",
                         case_name, band, err / 1.0e6, best, errb / 1.0e6,
                         (2.0 + real'(n + got) + ((k >= 3) ? 5.0 : 0.0)) * 0.01,
                         u_ip.u_core.fine_int);
                end_case();
            end

            // ------------------------------------------------ no DCO (design review R1)
            for (int k = 0; k < 3; k++) begin
                int n, got;
                logic [7:0] st0, st1;
                begin_case(k == 0 ? "ip_nodco_retry" : (k == 1 ? "ip_nodco_fail" : "ip_div_illegal"));
                ip_corner = 0; ip_fshift = 0.0;
                ip_dead_ib = (k == 0) ? 1 : (k == 1) ? 8 : 0;    // the DCO starts from ib 1, never, always
                ip_div_mode = (k == 2) ? 1 : 0;
                ip_reset(1);
                for (n = 0; n < 8000 && !ip_lock && !ip_cal_fail; n++) ref_cyc(1);
                ip_read(4'hD, st0);
                ip_read(4'hE, st1);
                if (k == 0) begin
                    check(ip_lock && !ip_cal_fail && ip_ib == 3'd1,
                          $sformatf("lock %0d cal_fail %0d ib %0d after a retry", ip_lock, ip_cal_fail, ip_ib));
                end else begin
                    check(ip_cal_fail && st1[7:6] == 2'd1 && st0[3:0] == 4'd11 && st0[6] && ip_ib == 3'd1 && !ip_lock,
                          $sformatf("cal_fail %0d cause %0d state %0d ib %0d", ip_cal_fail, st1[7:6], st0[3:0], ip_ib));
                end
                $display("case %s: %0d cycles, lock %0d, cal_fail %0d, cause %0d, ib %0d", case_name, n,
                         ip_lock, ip_cal_fail, st1[7:6], ip_ib);
                ip_dead_ib = 0; ip_div_mode = 0;
                end_case();
            end

            // ------------------------------------------------ range: every band slow, every band fast
            begin_case("ip_range");
            for (int k = 0; k < 2; k++) begin
                int n;
                logic [7:0] st1;
                ip_corner = 0; ip_fshift = (k == 0) ? -500.0e6 : 500.0e6;
                ip_reset(1);
                for (n = 0; n < 3000 && !ip_cal_fail; n++) ref_cyc(1);
                ip_read(4'hE, st1);
                check(ip_cal_fail && st1[7:6] == 2'd2 && !ip_lock,
                      $sformatf("shift %0.0f MHz: cal_fail %0d cause %0d", ip_fshift / 1.0e6, ip_cal_fail, st1[7:6]));
                check(int'(u_ip.u_bs.code) == ((k == 0) ? 0 : 63), $sformatf("shift %0.0f MHz: search ended at %0d",
                      ip_fshift / 1.0e6, u_ip.u_bs.code));
            end
            ip_fshift = 0.0;
            end_case();

            // ------------------------------------------------ the reference stopped for 1 us (R9)
            begin_case("ip_ref_stop");
            begin
                int  got, c_held, gap;
                realtime t_last, t_lock_fell;
                logic [7:0] st0, st0b;
                bit  lol_dropped, lock_seen;
                ip_corner = 0;
                ip_reset(1);
                ip_wait_lock(6000, got);
                check(got > 0, "no lock before the stop");
                ref_cyc(200);
                c_held = int'(u_ip.u_core.coarse_state);
                @(posedge rclk);
                t_last = $realtime;
                #1.0;
                ref_stop = 1'b1;
                t_lock_fell = -1.0;
                lol_dropped = 1'b0; lock_seen = 1'b0;
                for (int k = 0; k < 10000; k++) begin     // 1 us in 0.1 ns steps
                    #0.1;
                    if (t_lock_fell < 0.0 && !ip_lock) begin
                        t_lock_fell = $realtime;
                        check(ip_lol, "lol not up when lock fell");
                    end
                    if (t_lock_fell >= 0.0 && (ip_lock || !ip_lol)) lol_dropped = 1'b1;
                end
                check(t_lock_fell > 0.0 && t_lock_fell - (t_last + 10.0) <= 40.0,
                      $sformatf("lock fell %0.1f ns after the first missing reference edge", t_lock_fell - t_last - 10.0));
                check(!lol_dropped, "lock rose or lol fell while the reference was gone");
                ref_stop = 1'b0;
                // back: lol stays up until STATUS0 is read; the loop resumes at GEAR0 from the held codes
                gap = 0;
                for (int k = 0; k < 6000 && !ip_lock; k++) begin
                    ref_cyc(1);
                    if (!ip_lol) gap = 1;
                    if (u_ip.u_seq.state == 4'd10) lock_seen = 1'b1;
                end
                check(lock_seen, "no REF_WAIT state after the reference returned");
                check(gap == 0, "lol fell after the reference returned, before STATUS0 was read");
                check(ip_lock, "no relock after the reference returned");
                check(int'(u_ip.u_core.coarse_state) == c_held, $sformatf("coarse %0d, held %0d", u_ip.u_core.coarse_state, c_held));
                ip_read(4'hD, st0);
                ip_read(4'hD, st0b);
                check(st0[7] && st0[5] && st0[4], $sformatf("STATUS0 %b: ref lost, lol and lock expected", st0));
                check(!st0b[7] && !st0b[5] && st0b[4] && !ip_lol, $sformatf("STATUS0 %b after a read: ref lost and lol not cleared", st0b));
                $display("case %s: lock fell %0.1f ns after the first missing reference edge", case_name, t_lock_fell - t_last - 10.0);
            end
            end_case();

            // ------------------------------------------------ a reset in mid-search
            begin_case("ip_reset_mid");
            begin
                int n, got, band;
                ip_corner = 0;
                ip_reset(1);
                for (n = 0; n < 3000 && !(u_ip.u_bs.busy && u_ip.u_bs.bitn == 3'd3); n++) ref_cyc(1);
                check(u_ip.u_bs.busy, "the search did not start");
                #2.0;
                ip_rst_n = 1'b0;
                #0.5;
                check(!ip_lock && !ip_lol && !ip_cal_fail && ip_div_rst && !ip_bias_en && !ip_dco_en && ip_rdata == 8'd0,
                      "reset did not clear the flags and outputs at once");
                ref_cyc(3);
                ip_rst_n = 1'b1;
                band = -1;
                for (n = 0; n < 3000 && band < 0; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_bs.done) band = int'(u_ip.u_bs.code);
                end
                check(band == tt_band, $sformatf("band %0d after the reset, %0d before", band, tt_band));
                ip_wait_lock(6000, got);
                check(got > 0, "no lock after the reset");
            end
            end_case();

            // ------------------------------------------------ W written in mid-search (R2)
            begin_case("ip_w_mid");
            begin
                int n, got, band, band2;
                bit w_moved;
                ip_corner = 0;
                ip_reset(1);
                for (n = 0; n < 3000 && !u_ip.u_bs.busy; n++) ref_cyc(1);
                ref_cyc(20);
                ip_write(4'h1, 8'h10);               // W 64, settle 4
                band = -1; w_moved = 1'b0;
                for (n = 0; n < 3000 && band < 0; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_bs.wlen != 9'd128) w_moved = 1'b1;
                    if (u_ip.u_bs.done) band = int'(u_ip.u_bs.code);
                end
                check(!w_moved, "the running search took the new W");
                check(band == tt_band, $sformatf("band %0d with W written in mid-search, %0d without", band, tt_band));
                ip_wait_lock(6000, got);
                check(got > 0, "no lock");
                // a new search (enable off and on) takes W = 64
                ip_write(4'h0, 8'h02);
                ref_cyc(4);
                ip_write(4'h0, 8'h03);
                band2 = -1;
                for (n = 0; n < 3000 && band2 < 0; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_bs.done) band2 = int'(u_ip.u_bs.code);
                end
                check(u_ip.u_bs.wlen == 9'd64, $sformatf("the next search ran with W %0d", u_ip.u_bs.wlen));
                check(band2 - tt_band <= 1 && tt_band - band2 <= 1, $sformatf("band %0d with W 64", band2));
            end
            end_case();

            // ------------------------------------------------ register writes in lock
            begin_case("ip_regs_lock");
            begin
                automatic logic [7:0] defs[13] = '{8'h03, 8'h11, 8'hA7, 8'h76, 8'h32, 8'd255, 8'd160, 8'd128,
                                                   8'd24, 8'd96, 8'd72, 8'd32, 8'd128};
                automatic logic [7:0] news[13] = '{8'h03, 8'h12, 8'h37, 8'h65, 8'h32, 8'd90, 8'd40, 8'd128,
                                                   8'd20, 8'd100, 8'd70, 8'd5, 8'd7};
                int  got;
                bit  held;
                logic [7:0] d, st0, st2;
                ip_corner = 0;
                ip_reset(0);
                ip_wait_lock(6000, got);
                check(got > 0, "no lock");
                for (int a = 0; a < 13; a++) begin
                    ip_read(4'(a), d);
                    check(d == defs[a], $sformatf("register %0d reads %h, default %h", a, d, defs[a]));
                end
                held = 1'b1;
                for (int a = 0; a < 13; a++) begin
                    ip_write(4'(a), news[a]);
                    if (!ip_lock || ip_lol) held = 1'b0;
                end
                ip_write(4'hD, 8'hFF);                 // read only: ignored
                for (int a = 0; a < 13; a++) begin
                    ip_read(4'(a), d);
                    check(d == news[a], $sformatf("register %0d reads %h after writing %h", a, d, news[a]));
                end
                for (int k = 0; k < 4 * 128; k++) begin
                    ref_cyc(1);
                    if (!ip_lock || ip_lol) held = 1'b0;
                end
                check(held, "lock fell or lol rose with register writes in lock");
                ip_read(4'hD, st0);
                ip_read(4'hF, st2);
                check(st0 == 8'h18, $sformatf("STATUS0 %h in lock (the write to it ignored)", st0));
                // the fine code moves by Kp2 (1 LSB) a decision: the read is two edges old
                check(int'(st2) - int'(u_ip.u_core.fine_int) <= 3 && int'(u_ip.u_core.fine_int) - int'(st2) <= 3,
                      $sformatf("STATUS2 %0d, fine %0d", st2, u_ip.u_core.fine_int));

                // ------------------------------------------------ manual codes, then back to the sequence
                ip_write(4'h0, 8'h07);
                ref_cyc(8);
                check(u_ip.u_seq.state == 4'd9 && !ip_lock && int'(ip_coarse) == 5 && units(ip_ft, ip_fb) == 7,
                      $sformatf("manual: state %0d lock %0d coarse %0d units %0d", u_ip.u_seq.state, ip_lock, ip_coarse, units(ip_ft, ip_fb)));
                ip_write(4'hB, 8'd32); ip_write(4'hC, 8'd128);
                ip_write(4'h2, 8'h87); ip_write(4'h6, 8'd100);   // the gears of ip_reset(1)
                ip_write(4'h0, 8'h03);
                ip_wait_lock(6000, got);
                check(got > 0, "no lock after manual");
            end
            end_case();

            // ------------------------------------------------ auto-relock after lol
            begin_case("ip_relock");
            begin
                int  got, c_held, n;
                bit  gear0_seen, relock_seen;
                relock_seen = 1'b0;
                ip_corner = 0;
                ip_reset(1);
                ip_wait_lock(6000, got);
                check(got > 0, "no lock");
                ref_cyc(100);
                c_held = int'(u_ip.u_core.coarse_state);
                ip_bb_force = 1;                      // the detector stuck at 1 until lol (at most two windows)
                gear0_seen = 1'b0;
                for (n = 0; n < 2 * 128 + 4 && !ip_lol; n++) ref_cyc(1);
                ip_bb_force = 0;
                got = -1;
                for (n = 0; n < 6000 && got < 0; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_seq.state == 4'd5) gear0_seen = 1'b1;
                    if (u_ip.u_seq.relocking) relock_seen = 1'b1;
                    if (ip_lock) got = n;
                end
                check(ip_lol && gear0_seen && relock_seen, $sformatf("lol %0d, GEAR0 seen %0d, relock %0d after the detector stuck",
                                                                     ip_lol, gear0_seen, relock_seen));
                check(got > 0 && int'(u_ip.u_core.coarse_state) == c_held,
                      $sformatf("relock after %0d cycles, coarse %0d (held %0d)", got, u_ip.u_core.coarse_state, c_held));
            end
            end_case();

            // ------------------------------------------------ the search's ends and its choice (R2)
            // 3.2 GHz placed between two adjacent bands at fine 128, a fifth of the way from one: the
            // search must keep the nearer (W 256: one count is 1.6 MHz, the two errors differ by
            // about 6 MHz at a 10 MHz step). Between bands 0 and 1 the search rejects every bit and
            // measures code 0 in its extra step; between 61 and 62 it ends on a kept odd code; between
            // 62 and 63 on a rejected one.
            begin_case("ip_search_nearer");
            begin
                automatic int lo[6]  = '{0, 0, 61, 61, 62, 62};
                automatic real at[6] = '{0.2, 0.8, 0.2, 0.8, 0.2, 0.8};   // place from band lo to lo+1
                for (int k = 0; k < 6; k++) begin
                    int  n, band, want;
                    real fa, fb_;
                    ip_corner = 0;
                    fa = ip_freq(lo[k], 128) - ip_fshift;
                    fb_ = ip_freq(lo[k] + 1, 128) - ip_fshift;
                    ip_fshift = 3.2e9 - (fa + at[k] * (fb_ - fa));
                    want = (at[k] < 0.5) ? lo[k] : lo[k] + 1;
                    ip_rst_n = 1'b0; ip_on = 1'b1;
                    ref_cyc(2);
                    ip_rst_n = 1'b1;
                    ref_cyc(3);
                    ip_write(4'h1, 8'h12);                // W 256, settle 4
                    band = -1;
                    for (n = 0; n < 6000 && band < 0 && !ip_cal_fail; n++) begin
                        ref_cyc(1);
                        if (u_ip.u_bs.done) band = int'(u_ip.u_bs.code);
                    end
                    check(band == want, $sformatf("3.2 GHz at %0.1f from band %0d to %0d: band %0d (cal_fail %0d)",
                                                  at[k], lo[k], lo[k] + 1, band, ip_cal_fail));
                end
                ip_fshift = 0.0;
            end
            end_case();

            // ------------------------------------------------ the start from the preset registers
            begin_case("ip_preset_start");
            begin
                int  got;
                bit  searched;
                ip_corner = 0;
                ip_reset(1'b1);
                ip_write(4'hB, 8'd27); ip_write(4'hC, 8'd151);
                ip_write(4'h0, 8'h0B);                    // enable, auto-relock, preset start
                searched = 1'b0; got = -1;
                for (int n = 0; n < 4000 && got < 0; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_bs.busy) searched = 1'b1;
                    if (ip_lock) got = n;
                end
                check(!searched && got > 0 && int'(u_ip.u_core.coarse_state) == 27,
                      $sformatf("searched %0d, lock after %0d cycles, coarse %0d", searched, got, u_ip.u_core.coarse_state));
                // a start at coarse 63 with the DCO 30 MHz too fast for it: beyond the loop's pull-in,
                // no lock (without freq_check it locked falsely on the fast beat), the acquisition
                // time-out, a band search, cal_fail with cause range
                begin
                    logic [7:0] st0, st1;
                    ip_corner = 0;
                    ip_fshift = 3.2e9 - ip_freq(63, 128) + 30.0e6;
                    ip_reset(1'b1);
                    ip_write(4'hB, 8'd63); ip_write(4'hC, 8'd128);
                    ip_write(4'h0, 8'h0B);
                    // no lock (freq_check), then the sequencer's acquisition time-out (8191 cycles)
                    // and a band search that ends at 63 still fast
                    for (int n = 0; n < 12000 && !ip_cal_fail; n++) ref_cyc(1);
                    ref_cyc(2);
                    ip_read(4'hD, st0);
                    ip_read(4'hE, st1);
                    check(ip_cal_fail && st1[7:6] == 2'd2 && st0[3:0] == 4'd11 && st1[5:0] == 6'd63,
                          $sformatf("coarse 63 too slow: cal_fail %0d cause %0d state %0d coarse %0d",
                                    ip_cal_fail, st1[7:6], st0[3:0], st1[5:0]));
                    ip_fshift = 0.0;
                end
                // a start at coarse 63 with the DCO 3 MHz too fast at fine 255: within the pull-in,
                // fine rails at 255 and the walk up can't be made: cal_fail with cause range from the
                // loop (lock_detect), FAIL
                begin
                    logic [7:0] st0, st1;
                    ip_corner = 0;
                    ip_fshift = 3.2e9 - ip_freq(63, 255) + 3.0e6;
                    ip_reset(1'b1);
                    ip_write(4'hB, 8'd63); ip_write(4'hC, 8'd200);
                    ip_write(4'h0, 8'h0B);
                    for (int n = 0; n < 6000 && !ip_cal_fail; n++) ref_cyc(1);
                    ref_cyc(2);
                    ip_read(4'hD, st0);
                    ip_read(4'hE, st1);
                    check(ip_cal_fail && st1[7:6] == 2'd2 && st0[3:0] == 4'd11 && u_ip.lc_cal_fail && !u_ip.u_bs.busy,
                          $sformatf("coarse 63, 3 MHz beyond fine 255: cal_fail %0d (loop %0d) cause %0d state %0d",
                                    ip_cal_fail, u_ip.lc_cal_fail, st1[7:6], st0[3:0]));
                    ip_fshift = 0.0;
                end
            end
            end_case();

            // ------------------------------------------------ the reference stopped in mid-search
            begin_case("ip_ref_stop_search");
            begin
                int  n, band;
                bit  waited;
                ip_corner = 0;
                ip_reset(1);
                for (n = 0; n < 3000 && !(u_ip.u_bs.busy && u_ip.u_bs.bitn == 3'd2); n++) ref_cyc(1);
                @(posedge rclk); #1.0;
                ref_stop = 1'b1;
                #1000.0;
                ref_stop = 1'b0;
                band = -1; waited = 1'b0;
                for (n = 0; n < 3000 && band < 0; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_seq.state == 4'd10) waited = 1'b1;
                    if (u_ip.u_bs.done) band = int'(u_ip.u_bs.code);
                end
                check(waited && band == tt_band, $sformatf("REF_WAIT seen %0d, band %0d after the search started again (%0d before)",
                                                           waited, band, tt_band));
            end
            end_case();

            // ------------------------------------------------ lol without auto-relock: the loop goes on
            begin_case("ip_lol_no_relock");
            begin
                int  got, n;
                bit  left;
                ip_corner = 0;
                ip_reset(1);
                ip_write(4'h0, 8'h01);                    // enable only
                ip_wait_lock(6000, got);
                check(got > 0, "no lock");
                ip_bb_force = 1;
                left = 1'b0;
                for (n = 0; n < 2 * 128 + 4; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_seq.state != 4'd7 && u_ip.u_seq.state != 4'd8) left = 1'b1;
                end
                ip_bb_force = 0;
                check(ip_lol && !ip_lock && !left, $sformatf("lol %0d lock %0d, left the last gear %0d", ip_lol, ip_lock, left));
            end
            end_case();

            // ------------------------------------------------ no DCO at the highest current code
            begin_case("ip_nodco_ib7");
            begin
                logic [7:0] st1;
                ip_corner = 0; ip_dead_ib = 8;
                ip_rst_n = 1'b0; ip_on = 1'b1;
                ref_cyc(2);
                ip_rst_n = 1'b1;
                ref_cyc(3);
                ip_write(4'h0, 8'h72);                    // ib 7, enable off: the code is taken at start
                ref_cyc(2);
                ip_write(4'h0, 8'h73);
                for (int n = 0; n < 3000 && !ip_cal_fail; n++) ref_cyc(1);
                ip_read(4'hE, st1);
                check(ip_cal_fail && st1[7:6] == 2'd1 && ip_ib == 3'd7, $sformatf("cal_fail %0d cause %0d ib %0d", ip_cal_fail, st1[7:6], ip_ib));
                ip_dead_ib = 0;
            end
            end_case();

            // ------------------------------------------------ a frequency jump in lock beyond the pull-in
            // the DCO jumps by 30 MHz: the decisions beat, |sum e| stays small, the count is off:
            // lol, a relock through ALIGN that can't pull in, the acquisition time-out, a band search
            // and lock in another band
            begin_case("ip_freq_jump");
            begin
                int  got, c0_, n;
                bit  lol_seen, searched;
                ip_corner = 0;
                ip_reset(1);
                ip_wait_lock(6000, got);
                check(got > 0, "no lock");
                c0_ = int'(u_ip.u_core.coarse_state);
                ip_fshift = 30.0e6;
                lol_seen = 1'b0; searched = 1'b0;
                for (n = 0; n < 2 * 128 + 4 && !lol_seen; n++) begin
                    ref_cyc(1);
                    if (ip_lol) lol_seen = 1'b1;
                end
                check(lol_seen, "no lol within two windows of the jump");
                got = -1;
                for (n = 0; n < 16000 && got < 0; n++) begin
                    ref_cyc(1);
                    if (u_ip.u_bs.busy) searched = 1'b1;
                    if (ip_lock && searched) got = n;
                end
                check(searched && got > 0 && int'(u_ip.u_core.coarse_state) != c0_,
                      $sformatf("searched %0d, lock after %0d cycles, coarse %0d (was %0d)", searched, got,
                                u_ip.u_core.coarse_state, c0_));
                ip_fshift = 0.0;
            end
            end_case();

            ip_on = 1'b0;
            ip_rst_n = 1'b0;
        end

        $display("bench: %0d reference cycles", ref_cycles);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
