`timescale 1ns/1ps
// tb_logic: Verilator bench of the loop's logic (rtl/). Build and run with benches/logic.sh.
//
// Cases (each a named group of checks; a failing check prints "MISS <case>: ..." to stdout):
//   fine_dec     all 256 codes: ft[k] = (k < n[7:4]), fb = n[3:0], units 16*|ft| + fb = n (monotonic)
//   sd_mean      every 4-bit fraction: mean of fd over 1000 ck200 cycles within 2/1000 of frac/16
//   crossing     a new 12-bit word every reference cycle, ck200 edges at several phases to ref_clk
//                (coincident, 1 ps and 10 ps after, 1, 2.5 and 4.99 ns): each word shows whole,
//                in order, none skipped, 10-15 ns after its ref_clk edge, and fd follows the
//                Sigma-Delta of the very word whose integer ft and fb show, from the same ck200 edge
//   step         the filter alone: bb held at 1 then 0 for five (Kp, Ki) pairs: fine moves by Kp on
//                the first decision, then Ki a decision, saturates at both rails without wrap
//   gears        gear 0 and gear 1 last exactly gear0_cycles and gear1_cycles decisions (40/40,
//                5/7, 0/1: a time of 0 acts as 1), then gear 2 holds
//   lock         bb alternating: lock rises exactly 2N decisions after gear 2 begins (N = 32, 128),
//                and no lol over the next 8 windows; no lock with fine preset near a rail
//   lol          a biased bb (three 1s in four) in LOCKED: lol within two windows, lock falls, lol
//                sticky through a re-lock until lol_clear, cal_fail stays low
//   walk         fine driven to each rail in LOCKED: the coarse state moves one, I moves by
//                coarse_step on the same edge, the coarse lines follow one reference cycle later,
//                the gear goes up (gear 0 when Kp1 <= 8 codes, gear 1 when Kp1 = 16) and
//                back through the gear times, lock held, no lol (the first window back in gear 2 is
//                not judged for lol), then a biased bb raises lol again; at coarse 63 and 0 the walk
//                can't be made: lol and cal_fail, lock falls, coarse holds
//   ramp_r10     closed loop with a behavioural DCO (140 kHz a unit, coarse step 80 units, 8 codes
//                more than coarse_step) through the real crossing and Sigma-Delta: the design review's
//                R10 drift of -12 MHz over 100 us from fine 60, with the architecture's window
//                (N = 128, lock_thr 24, lol_thr 48): lock held, a walk made, no lol. Gears 0 and 1 and
//                Kp2 = 1/4 LSB as the transistor bench starts; once with its Ki2 = 1/256 LSB, once
//                with Ki2 = 1/32 LSB. (Ki2 = 1/256 slews the integral path by at most
//                1/256 x 140 kHz x 100 MHz = 5.5 MHz in 100 us, less than the ramp: a listed miss.)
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
    localparam int MAX_REF_CYCLES = 200000;
    int   ref_cycles = 0;

    always begin
        #5 rclk = ~rclk;
    end
    always begin
        if (ck_shift > 0.0) begin
            /* verilator lint_off ZERODLY */
            #(ck_shift);
            /* verilator lint_on ZERODLY */
            ck_shift = 0.0;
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
    logic        ds_ref_rst_n = 1'b0, ds_rst_n = 1'b0;
    logic [11:0] ds_word = 12'd0;
    wire  [14:0] ds_ft;
    wire  [3:0]  ds_fb;
    wire         ds_fd;
    wire  [11:0] ds_held;
    dsm u_dsm (.ref_clk(rclk), .ref_rst_n(ds_ref_rst_n), .word_next(ds_word), .ck200(cclk),
               .rst_n(ds_rst_n), .ft(ds_ft), .fb(ds_fb), .fd(ds_fd), .held(ds_held));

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

    // ------------------------------------------------------------------ the top
    logic        rst_n = 1'b0, bb = 1'b0, lol_clear = 1'b0;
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
    baoret_logic u_top (
        .ref_clk(rclk), .ck200(cclk), .rst_n(rst_n), .bb(bb), .lol_clear(lol_clear),
        .preset_coarse(preset_coarse), .preset_fine(preset_fine),
        .kp0(kp0), .kp1(kp1), .kp2(kp2), .ki0(ki0), .ki1(ki1), .ki2(ki2),
        .gear0_cycles(gear0_cycles), .gear1_cycles(gear1_cycles), .lock_window(lock_window),
        .lock_thr(lock_thr), .lol_thr(lol_thr), .coarse_step(coarse_step),
        .coarse(coarse), .ft(ft), .fb(fb), .fd(fd), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .gear(gear), .fine_int(fine_int));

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

    // ------------------------------------------------------------------ behavioural DCO (ramp case)
    // Frequency error against 3.2 GHz, Hz: drift(t) - KF * (units - U0) - KC * (coarse - C0);
    // the phase of the divider edge (ps, positive = early = DCO fast) integrates it over each ck200
    // half period; the detector samples it on the ref_clk rise, with a seeded noise of about 0.3 ps
    // rms, and its retiming flop hands bb over on the fall.
    localparam real KF = 140.0e3;        // Hz a fine unit
    localparam real KC = 80.0 * 140.0e3; // Hz a coarse step (80 units, coarse_step says 72)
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
    always @(posedge rclk) begin
        real nz;
        nz = (real'($urandom_range(1000)) + real'($urandom_range(1000)) + real'($urandom_range(1000))
              - 1500.0) / 1000.0 * 0.5;
        bb_sample = (phi_ps + nz > 0.0);
    end
    always @(negedge rclk) bb_model = bb_sample;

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
            end
            // fine preset near each rail: no lock
            lock_window = 9'd32; lock_thr = 7'd6; lol_thr = 8'd12;
            for (int c = 0; c < 2; c++) begin
                automatic bit any_lock = 1'b0;
                preset_fine = (c == 0) ? 8'd250 : 8'd4;
                bb_mode = 1;
                reset_top();
                for (int n = 0; n < 80 + 6 * 32; n++) begin
                    ref_cyc(1);
                    if (lock) any_lock = 1'b1;
                end
                check(!any_lock, $sformatf("locked with fine near a rail (preset %0d)", preset_fine));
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
            // c = 0: up at the top rail, kp1 = 3 (Kp1 2 LSB <= 8 codes: gear 0)
            // c = 1: down at the bottom rail, kp1 = 6 (Kp1 16 LSB > 8 codes: gear 1)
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
                    // settle: alternating bb; the gear goes back up to 2 through the gear times
                    bb_mode = 1; ki2 = 4'd0;
                    begin
                        int ng0, ng1;
                        ng0 = 0; ng1 = 0; lol_seen = 1'b0; lock_fell = 1'b0;
                        if (gear == 2'd0) ng0++;
                        if (gear == 2'd1) ng1++;
                        ref_cyc(1);
                        check(int'(coarse) == c_before + (up ? 1 : -1),
                              $sformatf("walk %0d: coarse lines %0d one cycle after the walk edge", c, coarse));
                        for (n = 0; n < 199; n++) begin
                            if (gear == 2'd0) ng0++;
                            if (gear == 2'd1) ng1++;
                            ref_cyc(1);
                            if (lol) lol_seen = 1'b1;
                            if (!lock) lock_fell = 1'b1;
                        end
                        check(ng0 == ((expect_gear == 0) ? 40 : 0) && ng1 == 40,
                              $sformatf("walk %0d: %0d decisions in gear 0 and %0d in gear 1 after the walk", c, ng0, ng1));
                    end
                    check(gear == 2'd2, $sformatf("walk %0d: not back in gear 2", c));
                    check(!lol_seen && !lock_fell && !cal_fail, $sformatf("walk %0d: lol, lock loss or cal_fail around the walk", c));
                    // after the settling window, loss of lock is judged again: a biased bb raises lol
                    check(!u_top.u_ld.settle, $sformatf("walk %0d: still settling 119 decisions into gear 2", c));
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

        // ============================================================ ramp (design review R10)
        for (int c = 0; c < 2; c++) begin
            int n, first_lock, walks, c_start;
            bit lock_fell, lol_seen;
            begin_case(c == 0 ? "ramp_r10_ki2_1_256" : "ramp_r10_ki2_1_32");
            kp0 = 3'd6; ki0 = 4'd8; kp1 = 3'd3; ki1 = 4'd4; kp2 = 3'd0;
            ki2 = (c == 0) ? 4'd0 : 4'd3;
            lock_window = 9'd128; lock_thr = 7'd24; lol_thr = 8'd48;
            preset_fine = 8'd60; preset_coarse = 6'd32;
            u0 = 60; c0 = 32;
            drift_hz = 0.0; drift_rate = 0.0;
            bb_mode = 3;
            reset_top();
            ref_cyc(1);      // the coarse lines take the preset one cycle after the load
            phi_ps = 3.0;    // the loop starts near phase alignment (the sequencer's ALIGN state)
            model_on = 1;
            first_lock = -1;
            for (n = 0; n < 1200 && first_lock < 0; n++) begin
                ref_cyc(1);
                if (lock) first_lock = n;
            end
            check(first_lock >= 0, "no lock before the ramp");
            c_start = int'(coarse);
            // -12 MHz over 100 us: 20000 ck200 cycles
            drift_rate = -12.0e6 / 20000.0;
            lock_fell = 1'b0; lol_seen = 1'b0; walks = 0;
            for (n = 0; n < 10000 + 500; n++) begin
                int cb;
                if (n == 10000) drift_rate = 0.0;
                cb = int'(coarse);
                ref_cyc(1);
                if (int'(coarse) != cb) walks++;
                if (!lock) lock_fell = 1'b1;
                if (lol) lol_seen = 1'b1;
            end
            check(!lock_fell, "lock fell during the ramp");
            check(!lol_seen && !cal_fail, "lol or cal_fail during the ramp");
            check(walks >= 1 && int'(coarse) < c_start, $sformatf("%0d walks, coarse %0d from %0d", walks, coarse, c_start));
            $display("case %s: lock at decision %0d, %0d walks, coarse %0d, fine %0d, gear %0d, phase %0.2f ps",
                     case_name, first_lock, walks, coarse, fine_int, gear, phi_ps);
            model_on = 0;
            end_case();
        end

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
