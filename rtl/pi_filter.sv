`timescale 1ns/1ps
// pi_filter: the loop's proportional-integral filter and its gear sequence, ref_clk domain
// (architecture, Logic: pi_filter; design review R4).
//
//   e     = +1 when bb = 1 (divider early = DCO fast: more capacitance, fine rises), else -1
//   fine  = sat(I + Kp*e)            registered: the code changes one tcq after the ref_clk edge
//   I    <= sat(I + Ki*e)            anti-windup: I saturates within 0 .. 255 + 255/256, never wraps
// I carries 8 integer and 8 fractional bits; the fine word carries 8 integer and 4 fractional bits
// (the fraction is dithered by the Sigma-Delta in the ck200 domain). Units below are 1/256 LSB:
//   Kp = 2^kp / 4   LSB  ->  2^(kp+6) units, kp[2:0] = 0 .. 7  (1/4 .. 32 LSB); kp[3], the half step,
//                             adds half of that: 3/2 x 2^kp / 4 LSB (3/8 .. 48 LSB), so that the last gear
//                             can take a Kp between 1/4 and 1/2 LSB (issue 33: 3/8 LSB)
//   Ki = 2^ki / 256 LSB  ->  2^ki     units, ki = 0 .. 15 (1/256 .. 128 LSB)
// Step response with e held: fine moves by Kp on the first decision, then by Ki a decision.
//
// Gears: after load, gear 0 for gear0_cycles decisions, gear 1 for gear1_cycles, then gear 2 (the last
// gear, in which lock_detect works). A gear time of 0 acts as 1.
// Coarse walk (walk_up: coarse + 1 so I - coarse_step; walk_dn: coarse - 1 so I + coarse_step): the
// step is added to I, and to this cycle's fine word, on the same ref_clk edge as the coarse state
// moves (lock_detect drives the coarse lines one reference cycle later, to meet the fine word at the
// bank).
// Walk recovery (design review of the first loop, H): a walk leaves an error of up to about 8 fine
// codes in I (the coarse step is not exactly coarse_step codes). The error sits in I, so the recovery
// must move I, not only hold the phase. Per decision, with the phase held by the proportional path,
// the decisions' mean is -dI/Kp (dI the integral's error in codes), so dI decays by the factor
// (1 - Ki/Kp) a decision: time constant Kp/Ki decisions, and three of them leave 5 % of it. While
// |dI| > Kp, the decisions saturate and I slews at Ki a decision, at most 8/Ki decisions for 8 codes.
// So on the walk edge the loop goes to the recovery gear, gear 1 when Kp1 >= 8 codes (the proportional
// step holds the phase against the whole error), else gear 0, and holds it for
//   n_rec = max(that gear's time, (3*Kp + 8 codes) / Ki) decisions,
// then gears down through the usual sequence to gear 2. At the loop bench's gears (Kp1 8, Ki1 1/4
// LSB) that is 128 decisions, which leaves under 0.4 codes of an 8-code error (the logic bench's
// walk_loop cases measure it).
module pi_filter (
    input  wire        clk,
    input  wire        rst_n,        // asserted asynchronously, released synchronously to clk
    input  wire        load,         // one cycle after reset: I = preset_fine, gear 0
    input  wire [7:0]  preset_fine,
    input  wire        bb,
    input  wire [3:0]  kp0, kp1, kp2,   // [2:0] the power of two, [3] the half step
    input  wire [3:0]  ki0, ki1, ki2,
    input  wire [9:0]  gear0_cycles, gear1_cycles,
    input  wire        walk_up,      // coarse + 1 this cycle: I - coarse_step
    input  wire        walk_dn,      // coarse - 1 this cycle: I + coarse_step
    input  wire [7:0]  coarse_step,  // fine codes per coarse step
    output reg  [1:0]  gear,
    output wire [11:0] fine_next,    // the fine word as it will stand after this edge (to the crossing)
    output reg  [11:0] fine,         // 8.4 fine word, registered
    output reg  [15:0] integ         // I, 8.8
);
    // The smallest Kp, in 1/256 LSB, that covers the worst error a walk leaves (about 8 codes).
    localparam [15:0] KP_WALK_U = 16'd2048;

    // A gear's Kp in 1/256 LSB: 2^(kp+6), and half of that again with the half step kp[3].
    function automatic [15:0] kp_units(input [3:0] k);
        logic [15:0] base;
        base = 16'd64 << k[2:0];
        if (k[3]) kp_units = base + (base >> 1);   // at most 12288
        else      kp_units = base;
    endfunction

    function automatic [15:0] sat16(input signed [18:0] x);
        if (x < 0)                 sat16 = 16'd0;
        else if (x > 19'sd65535)   sat16 = 16'hFFFF;
        else                       sat16 = x[15:0];
    endfunction

    // The gear's Kp and Ki, the walk's step on I, the decision and the load: assignments in one
    // procedural block (if and case), so that line, branch and expression coverage count each rule
    // (review of the first loop, K; review of the loop at every corner, T13).
    logic [3:0]         kp;
    logic [3:0]         ki;
    logic signed [18:0] kp_u, ki_u, step_u, adj, i_adj, f_sum, i_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0]        f_sat;          // the fine word keeps its top 12 bits (8.4)
    /* verilator lint_on UNUSEDSIGNAL */
    logic [11:0]        fine_nx;
    logic [15:0]        integ_next;
    always_comb begin
        case (gear)
            2'd0:    begin kp = kp0; ki = ki0; end
            2'd1:    begin kp = kp1; ki = ki1; end
            default: begin kp = kp2; ki = ki2; end
        endcase
        kp_u   = $signed({3'b000, kp_units(kp)});   // 64 .. 12288
        ki_u   = $signed({3'b000, 16'd1 << ki});    // 1 .. 32768
        step_u = $signed({3'b000, coarse_step, 8'd0});
        if (walk_up)      adj = -step_u;
        else if (walk_dn) adj = step_u;
        else              adj = 19'sd0;
        i_adj = $signed({3'b000, integ}) + adj;
        if (bb) begin
            f_sum = i_adj + kp_u;
            i_sum = i_adj + ki_u;
        end else begin
            f_sum = i_adj - kp_u;
            i_sum = i_adj - ki_u;
        end
        f_sat = sat16(f_sum);
        if (load) begin
            fine_nx    = {preset_fine, 4'd0};
            integ_next = {preset_fine, 8'd0};
        end else begin
            fine_nx    = f_sat[15:4];
            integ_next = sat16(i_sum);
        end
    end
    assign fine_next = fine_nx;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= 16'd0;
            fine  <= 12'd0;
        end else begin
            integ <= integ_next;
            fine  <= fine_next;
        end
    end

    // Gear sequence. rec: the gear was entered on a walk (recovery); its time is then n_rec. The rules
    // are in one procedural block so that expression coverage sees each term (review K).
    reg  [15:0] gcnt;
    reg         rec;
    logic [1:0]  rec_gear;
    logic [15:0] kp0_u, kp1_u, kp_rec_u, n_rec, gtime, glen;
    logic [3:0]  ki_rec;
    logic [16:0] rec_sum;
    logic        glast, bump;
    always_comb begin
        // the recovery gear and its Kp and Ki
        kp0_u = kp_units(kp0);
        kp1_u = kp_units(kp1);
        if (kp1_u >= KP_WALK_U) begin
            rec_gear = 2'd1; kp_rec_u = kp1_u; ki_rec = ki1;
        end else begin
            rec_gear = 2'd0; kp_rec_u = kp0_u; ki_rec = ki0;
        end
        // n_rec = (3*Kp + 8 codes) / Ki decisions, in units of 1/256 LSB: (3 * Kp_u + 2048) >> ki
        rec_sum  = {1'b0, kp_rec_u} + {kp_rec_u, 1'b0} + 17'd2048;   // at most 38912
        n_rec    = 16'(rec_sum >> ki_rec);
        if (gear == 2'd0) gtime = {6'd0, gear0_cycles};
        else              gtime = {6'd0, gear1_cycles};
        if (rec && n_rec > gtime) glen = n_rec;
        else                      glen = gtime;
        glast    = ({1'b0, gcnt} + 17'd1 >= {1'b0, glen});
        bump     = walk_up || walk_dn;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear <= 2'd0;
            gcnt <= 16'd0;
            rec  <= 1'b0;
        end else if (load) begin
            gear <= 2'd0;
            gcnt <= 16'd0;
            rec  <= 1'b0;
        end else if (bump) begin
            gear <= rec_gear;
            gcnt <= 16'd0;
            rec  <= 1'b1;
        end else if (gear != 2'd2) begin
            if (glast) begin
                gear <= gear + 2'd1;
                gcnt <= 16'd0;
                rec  <= 1'b0;
            end else begin
                gcnt <= gcnt + 16'd1;
            end
        end
    end
endmodule
