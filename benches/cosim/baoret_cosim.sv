`timescale 1ns/1ps
// baoret_cosim: the loop's core behind vector ports for ngspice's d_cosim with Verilator (built by
// `ngspice vlnggen`; benches/cosim/README.md gives the command). The core is wired here from
// pi_filter, lock_detect and dsm exactly as rtl/loop_core.sv wires it (codes from presets, gears and
// thresholds as parameters), because the loop bench builds the library from the files it lists
// (pi_filter, fine_dec, dsm, lock_detect, baoret_logic), and baoret_logic is now the whole IP's
// logic with its register port; the wrapper moves to baoret_logic once the loop bench lists the
// new files and loads presets and gears through the register port. The port scan that vlnggen makes
// takes ports in the order of Verilator's model header, which sorts them by width, so the ports are
// packed into vectors with a fixed bit map.
//
// din, bit 0 first (NI = 18):
//   0 ref_clk   1 ck200   2 rst_n   3 bb   4..9 preset_coarse[0..5]   10..17 preset_fine[0..7]
// The output word, bit 0 first (NO = 39):
//   0..5 coarse[0..5]   6..20 ft[0..14]   21..24 fb[0..3]   25 fd   26 lock   27 lol   28 cal_fail
//   29..30 gear[0..1]   31..38 fine_int[0..7]
// It leaves on two vectors, dout = word bits 31..0 and dout_hi = word bits 38..32, because
// ngspice-45's Verilator shim reads an output bit as `port & (1 << i)` with an int shift, which
// misreads any bit above 31 of a wider vector (seen in the load test: fine_int read back as the
// coarse code). Verilator puts the 8-bit dout_hi before the 32-bit dout, and d_cosim lists each
// vector MSB first, so the instance's output list is simply the 39-bit word from bit 38 down to
// bit 0; its input list is din from bit 17 down to bit 0.
//
// Every output changes on a ck200 rising edge only: the ref_clk-domain outputs (coarse, lock, lol,
// cal_fail, gear, fine_int) are copied into the output word on each ck200 rising edge, so they reach
// the circuit 0-5 ns after the ref_clk edge that set them (in the product, coarse changes one tcq
// after that edge). Reason: when ngspice-45's d_cosim handles two input events in one call (a
// ref_clk edge and a ck200 edge at the same instant) and both evaluations change outputs, the second
// evaluation's output pass marks the first one's changed bits unchanged and those changes never
// reach the circuit (seen in the load test: with the two clocks' rising edges coincident, fd stayed
// at 0 while the model's own fd toggled). ck200 and ref_clk are phase-locked in the loop, so their
// edges can coincide. Two instances, one a clock, are no way round: the shim frees its Verilator
// context at set-up, and a second instance crashed ngspice in the load test.
// This copy is the wrapper's own (a plain register, not part of the product); at reset it clears
// with rst_n like the product's flops.
// fmatch (lock_detect's divider-count check, freq_check in loop_core) is tied high: the bit map
// carries no divider state, so lock is judged on the decisions alone, as before.
// lol_clear and lol_set are tied low (lol stays up once raised, until rst_n). div_rst_n is tied
// high: the loop bench resets div8 with the deck's own reset, and the ck200 side clears with rst_n
// as before. The din and output bit maps are unchanged.
//
// The gear settings and thresholds are parameters; the defaults are starting values for the
// transistor bench (lock_window shortened from 128 to 32, thresholds scaled with it):
//   gear 0: Kp 16 LSB, Ki 1 LSB       (KP0 = 6, KI0 = 8)
//   gear 1: Kp 2 LSB,  Ki 1/16 LSB    (KP1 = 3, KI1 = 4)
//   gear 2: Kp 1/4 LSB, Ki 1/256 LSB  (KP2 = 0, KI2 = 0)
//   gear0_cycles 40, gear1_cycles 40, lock_window 32, lock_thr 6, lol_thr 12, coarse_step 72.
// With Kp1 = 2 LSB (under the 8 codes a walk can leave), a walk's recovery is gear 0 (pi_filter).
module baoret_cosim #(
    parameter int NI           = 18,   // fixed by the bit map above
    parameter int NO           = 39,   // fixed by the bit map above
    parameter int KP0          = 6,
    parameter int KI0          = 8,
    parameter int KP1          = 3,
    parameter int KI1          = 4,
    parameter int KP2          = 0,
    parameter int KI2          = 0,
    parameter int GEAR0_CYCLES = 40,
    parameter int GEAR1_CYCLES = 40,
    parameter int LOCK_WINDOW  = 32,
    parameter int LOCK_THR     = 6,
    parameter int LOL_THR      = 12,
    parameter int COARSE_STEP  = 72
) (
    input  wire [NI-1:0] din,
    output wire [31:0]    dout,      // output word bits 0 .. 31
    output wire [NO-33:0] dout_hi    // output word bits 32 .. NO-1
);
    wire [5:0]  coarse;
    wire [14:0] ft;
    wire [3:0]  fb;
    wire        fd, lock, lol, cal_fail;
    wire [1:0]  gear;
    wire [7:0]  fine_int;

    // The loop's core, wired here as rtl/loop_core.sv wires it (see the header): ref_clk-domain reset
    // synchroniser, the load on the first edge after its release, pi_filter, lock_detect and dsm.
    wire       ref_clk = din[0], ck200 = din[1], rst_n = din[2], bb = din[3];
    reg  [1:0] rsync;
    wire       ref_rst_n = rsync[1];
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end
    reg  run;
    wire load = ~run;
    always @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) run <= 1'b0;
        else            run <= 1'b1;
    end

    wire        walk_up, walk_dn;
    wire [11:0] fine_next, fine, held;
    wire [15:0] integ;
    wire [5:0]  coarse_state;
    wire [7:0]  walk_count;
    wire        wstart;                // unused: no divider state in the bit map (fmatch tied 1)

    pi_filter u_pi (
        .clk(ref_clk), .rst_n(ref_rst_n), .load(load), .preset_fine(din[17:10]), .bb(bb),
        .kp0(3'(KP0)), .kp1(3'(KP1)), .kp2(3'(KP2)), .ki0(4'(KI0)), .ki1(4'(KI1)), .ki2(4'(KI2)),
        .gear0_cycles(10'(GEAR0_CYCLES)), .gear1_cycles(10'(GEAR1_CYCLES)),
        .walk_up(walk_up), .walk_dn(walk_dn), .coarse_step(8'(COARSE_STEP)),
        .gear(gear), .fine_next(fine_next), .fine(fine), .integ(integ)
    );

    lock_detect u_ld (
        .clk(ref_clk), .rst_n(ref_rst_n), .load(load), .preset_coarse(din[9:4]), .bb(bb),
        .gear(gear), .fine_int(fine[11:4]), .lock_window(9'(LOCK_WINDOW)),
        .lock_thr(7'(LOCK_THR)), .lol_thr(8'(LOL_THR)), .lol_clear(1'b0), .lol_set(1'b0),
        .fmatch(1'b1), .wstart(wstart),
        .coarse(coarse), .coarse_state(coarse_state), .walk_up(walk_up), .walk_dn(walk_dn),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .walk_count(walk_count)
    );

    dsm u_dsm (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .word_next(fine_next), .ck200(ck200),
        .rst_n(rst_n), .div_rst_n(1'b1), .ft(ft), .fb(fb), .fd(fd), .held(held)
    );
    assign fine_int = fine[11:4];

    // ref_clk-domain outputs, copied on ck200 (see the header)
    reg [18:0] ref_out;
    always @(posedge ck200 or negedge rst_n) begin
        if (!rst_n) ref_out <= 19'd0;
        else         ref_out <= {fine_int, gear, cal_fail, lol, lock, coarse};
    end

    wire [NO-1:0] word = {ref_out[18:6], fd, fb, ft, ref_out[5:0]};
    assign dout    = word[31:0];
    assign dout_hi = word[NO-1:32];
endmodule
