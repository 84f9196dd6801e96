`timescale 1ns/1ps
// seq: the start-up and relock sequencer (architecture, Logic: seq). ref_clk domain.
//
//   RESET      enable = 0 (or just out of reset): bias and DCO off, div8 held, the loop open, the
//              mirror-gate filter's bypass closed (fast 1)
//   BIAS       64 cycles: bias on, the bypass closed
//   DCO_START  16 cycles: the DCO on at the current code ib (+1 after a retry), div8 held, the bypass
//              closed
//   BAND_SEARCH div8 released, the bypass open (fast 0); band_search runs with fine at mid-code (128)
//   ALIGN      div8 held 2 cycles, released on a reference edge, 2 cycles for the fine word's
//              crossing to restart (dsm); the loop open at the band and fine 128 (or the presets)
//   GEAR0..2   the loop runs (pi_filter's gear); LOCKED when lock_detect's lock is up
//   MANUAL     the register codes (manual coarse and fine) with the loop open, div8 running, the
//              bypass open
//   REF_WAIT   the reference monitor saw the reference go: the loop open at the held codes; on its
//              return the loop resumes at GEAR0 from them through ALIGN (a search in progress starts
//              again). ALIGN first: after the stop the phase is anywhere in the reference period, and
//              pulling up to 5 ns in through gear 0 winds the integral by Ki a decision for a hundred
//              decisions or more (a relock in the logic bench came back 78 codes off and could not
//              pull in); the divider's restart on a reference edge sets the phase as at start-up.
//   FAIL       cal_fail: the loop open at the held codes, until reset, enable = 0 or MANUAL
// preset_start skips BAND_SEARCH: ALIGN takes the manual coarse and fine codes as presets.
// The mirror-gate filter's bypass (fast; review of the loop at every corner, T2): 1 (closed: the DCO
// current DAC's mirror gate follows the bias through the closed switch's fast pole) from rst_n and in
// RESET, BIAS and DCO_START, also back in DCO_START on a "no DCO" retry; 0 (open: the filter's pole
// near 100 kHz in) from the edge that leaves DCO_START, for BAND_SEARCH or, on a preset start, for
// ALIGN, and in every state after it (ALIGN, GEAR0-2, LOCKED, REF_WAIT, FAIL) and in MANUAL. So
// fast = 1 exactly while the state is RESET, BIAS or DCO_START, and it opens 80 cycles after the edge
// that raised bias_en (64 + 16). The architecture opens it at AMP_CAL, between DCO_START and
// BAND_SEARCH; this sequencer has no AMP_CAL yet, and when it comes the opening moves there. Until
// then the bypass opens 0.8 us after bias_en, where the filter's design study saw the tail move 17.6 uA
// at ss (the bias starts late; failures 99: no earlier than 1.45 us).
// Band search failures (R1): "no DCO" (a frozen or illegal divider state) raises ib by one code and
// goes back to DCO_START once; a second one sets cal_fail with cause 1 (no DCO). "Range" (the band
// search ends at code 0 or 63 with the error pointing out, or a walk that can't be made in the loop)
// sets cal_fail with cause 2.
// Auto-relock (R10): when lock falls in the loop (lol) and auto_relock is set, the loop restarts at
// GEAR0 from the held codes (the coarse state and I's integer part), through ALIGN as above. Each start of the loop (after
// ALIGN, after the reference's return, after such a restart) must reach lock within RELOCK_CYCLES,
// or a new band search follows: a start too far off in frequency (beyond the loop's pull-in, where
// freq_check keeps lock down) is not left waiting.
// A new start (review of the loop at every corner, T11): every pass from RESET to BIAS (enable
// rising, or MANUAL's exit, which goes through RESET) clears the flags of the run before: the
// sequencer's cal_fail and its cause on that edge, and lock_detect's lol and cal_fail through
// flag_clr (one cycle, on the edge after). The flags stand through enable = 0 and MANUAL, so that
// they can be read there; lock falls at once, as the loop is held open (its load drops it). Only a
// new start or rst_n clears cal_fail; lol also clears by a read of STATUS0.
// The loop is held open by hold = 1 with the codes in preset_coarse and preset_fine (loop_core loads
// them on every edge); hold falls for the loop to run.
module seq (
    input  wire        clk,            // ref_clk
    input  wire        rst_n,          // ref_clk-domain reset, released synchronously
    input  wire        enable,
    input  wire        manual,
    input  wire        preset_start,
    input  wire        auto_relock,
    input  wire [2:0]  ib_reg,
    input  wire [5:0]  man_coarse,
    input  wire [7:0]  man_fine,
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire        bs_busy,        // for benches
    /* verilator lint_on UNUSEDSIGNAL */
    input  wire        bs_done,
    input  wire        bs_fail_nodco,
    input  wire        bs_fail_range,
    input  wire [5:0]  bs_code,
    input  wire        lock,           // lock_detect's
    input  wire        loop_cal_fail,  // lock_detect's (a walk that can't be made)
    input  wire        ref_lost,       // the reference monitor's flag in the ref_clk domain
    input  wire [5:0]  held_coarse,    // the loop's coarse state
    input  wire [7:0]  held_fine,      // the integral's integer part
    input  wire [1:0]  gear,
    output reg  [3:0]  state,          // the status code (see the localparams)
    output reg         bias_en,
    output reg         dco_en,
    output reg         fast,           // the mirror-gate filter's bypass: 1 closed, 0 open (filter in)
    output reg         div_rst,        // to div8: held while 1
    output reg  [2:0]  ib,
    output wire        bs_start,
    output wire        bs_abort,
    output reg         hold,
    output reg  [5:0]  preset_coarse,
    output reg  [7:0]  preset_fine,
    output reg         cal_fail,
    output reg  [1:0]  cause,         // 0 none, 1 no DCO, 2 range
    output reg         flag_clr       // one cycle after a new start: lock_detect clears lol and cal_fail
);
    localparam [3:0] S_RESET = 4'd0, S_BIAS = 4'd1, S_DCO_START = 4'd2, S_BAND_SEARCH = 4'd3,
                     S_ALIGN = 4'd4, S_GEAR0 = 4'd5, S_GEAR1 = 4'd6, S_GEAR2 = 4'd7,
                     S_LOCKED = 4'd8, S_MANUAL = 4'd9, S_REF_WAIT = 4'd10, S_FAIL = 4'd11;
    localparam [12:0] RELOCK_CYCLES = 13'd8191;   // 82 us: gear times and many lock windows

    // internal phase: LOOP stands for GEAR0-2 and LOCKED
    localparam [3:0] P_LOOP = 4'd5;
    reg  [3:0]  ph;
    reg  [12:0] cnt;
    reg         retried;
    reg         relocking;
    reg         lock_q;
    reg         search_lost;   // the reference went during a band search: search again
    reg         bs_go;

    assign bs_start = bs_go;
    assign bs_abort = (ph == S_REF_WAIT) | (ph == S_MANUAL) | ~enable;

    logic       lock_fell;
    always_comb lock_fell = lock_q && !lock && (ph == P_LOOP);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph <= S_RESET; cnt <= 13'd0; retried <= 1'b0; relocking <= 1'b0; lock_q <= 1'b0;
            search_lost <= 1'b0; bs_go <= 1'b0; bias_en <= 1'b0; dco_en <= 1'b0; div_rst <= 1'b1;
            fast <= 1'b1; ib <= 3'd0; hold <= 1'b1; preset_coarse <= 6'd32; preset_fine <= 8'd128;
            cal_fail <= 1'b0; cause <= 2'd0; flag_clr <= 1'b0;
        end else begin
            lock_q   <= lock;
            bs_go    <= 1'b0;
            flag_clr <= 1'b0;
            if (!enable) begin
                ph <= S_RESET; cnt <= 13'd0; retried <= 1'b0; relocking <= 1'b0;
                bias_en <= 1'b0; dco_en <= 1'b0; div_rst <= 1'b1; hold <= 1'b1; fast <= 1'b1;
                preset_coarse <= 6'd32; preset_fine <= 8'd128;
            end else if (manual && ph != S_MANUAL && ph != S_RESET && ph != S_BIAS &&
                         ph != S_DCO_START) begin
                // manual codes, loop open, div8 running, the bypass open (entered once the DCO has
                // started: fast is 0 already)
                ph <= S_MANUAL; div_rst <= 1'b0; hold <= 1'b1; fast <= 1'b0;
            end else begin
                case (ph)
                    S_RESET: begin
                        // a new start: the last run's flags and cause clear (T11)
                        bias_en <= 1'b1; fast <= 1'b1; cnt <= 13'd0; ph <= S_BIAS;
                        ib <= ib_reg;
                        cal_fail <= 1'b0; cause <= 2'd0; flag_clr <= 1'b1;
                    end
                    S_BIAS: begin
                        if (cnt >= 13'd63) begin
                            cnt <= 13'd0; dco_en <= 1'b1; ph <= S_DCO_START;
                        end else cnt <= cnt + 13'd1;
                    end
                    S_DCO_START: begin
                        div_rst <= 1'b1; hold <= 1'b1;
                        if (cnt >= 13'd15) begin
                            // the bypass opens on this edge, into BAND_SEARCH or ALIGN
                            cnt <= 13'd0; fast <= 1'b0;
                            if (preset_start) begin
                                preset_coarse <= man_coarse; preset_fine <= man_fine;
                                div_rst <= 1'b0; ph <= S_ALIGN;
                            end else begin
                                preset_fine <= 8'd128; div_rst <= 1'b0; bs_go <= 1'b1;
                                ph <= S_BAND_SEARCH;
                            end
                        end else cnt <= cnt + 13'd1;
                    end
                    S_BAND_SEARCH: begin
                        preset_coarse <= bs_code; preset_fine <= 8'd128;
                        if (ref_lost) begin
                            search_lost <= 1'b1; ph <= S_REF_WAIT;
                        end else if (bs_fail_nodco) begin
                            if (!retried) begin
                                // DCO_START again at ib + 1, the bypass closed again as at a start
                                retried <= 1'b1; ib <= (ib == 3'd7) ? 3'd7 : ib + 3'd1;
                                cnt <= 13'd0; div_rst <= 1'b1; fast <= 1'b1; ph <= S_DCO_START;
                            end else begin
                                cal_fail <= 1'b1; cause <= 2'd1; ph <= S_FAIL;
                            end
                        end else if (bs_fail_range) begin
                            cal_fail <= 1'b1; cause <= 2'd2; ph <= S_FAIL;
                        end else if (bs_done) begin
                            preset_coarse <= bs_code; cnt <= 13'd0; ph <= S_ALIGN;
                        end
                    end
                    S_ALIGN: begin
                        // div8 held from the edge ending cycle 0 to the edge ending cycle 2 (two
                        // cycles), then two cycles for the crossing to restart before the loop runs
                        if (cnt == 13'd0) div_rst <= 1'b1;
                        if (cnt == 13'd2) div_rst <= 1'b0;
                        if (cnt >= 13'd4) begin
                            cnt <= 13'd0; hold <= 1'b0; relocking <= 1'b1; ph <= P_LOOP;
                        end else cnt <= cnt + 13'd1;
                    end
                    P_LOOP: begin
                        preset_coarse <= held_coarse; preset_fine <= held_fine;
                        hold <= 1'b0;
                        if (ref_lost) begin
                            hold <= 1'b1; search_lost <= 1'b0; ph <= S_REF_WAIT;
                        end else if (loop_cal_fail) begin
                            hold <= 1'b1; cal_fail <= 1'b1; cause <= 2'd2; ph <= S_FAIL;
                        end else if (lock_fell && auto_relock) begin
                            // resume at GEAR0 from the held codes, through ALIGN: the phase is set
                            // again by the divider's restart on a reference edge
                            hold <= 1'b1; cnt <= 13'd0; ph <= S_ALIGN;
                        end else if (relocking) begin
                            if (lock) relocking <= 1'b0;
                            else if (cnt >= RELOCK_CYCLES) begin
                                // the relock failed: search again
                                relocking <= 1'b0; hold <= 1'b1; preset_fine <= 8'd128;
                                bs_go <= 1'b1; ph <= S_BAND_SEARCH;
                            end else cnt <= cnt + 13'd1;
                        end
                    end
                    S_REF_WAIT: begin
                        hold <= 1'b1;
                        if (!ref_lost) begin
                            if (search_lost) begin
                                search_lost <= 1'b0; preset_fine <= 8'd128; bs_go <= 1'b1;
                                ph <= S_BAND_SEARCH;
                            end else begin
                                cnt <= 13'd0; ph <= S_ALIGN;   // the held codes, the phase set again
                            end
                        end
                    end
                    S_MANUAL: begin
                        preset_coarse <= man_coarse; preset_fine <= man_fine; hold <= 1'b1;
                        div_rst <= 1'b0;
                        if (!manual) begin
                            // leave through a new start-up sequence
                            ph <= S_RESET; bias_en <= 1'b0; dco_en <= 1'b0; div_rst <= 1'b1;
                            fast <= 1'b1; retried <= 1'b0; cnt <= 13'd0;
                        end
                    end
                    S_FAIL: begin
                        hold <= 1'b1;
                    end
                    default: begin ph <= S_RESET; fast <= 1'b1; end
                endcase
            end
        end
    end

    // status code: the loop's phase shows as its gear, or LOCKED
    always_comb begin
        if (ph == P_LOOP) state = lock ? S_LOCKED : (S_GEAR0 + {2'd0, gear});
        else              state = ph;
    end
endmodule
