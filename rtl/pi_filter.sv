`timescale 1ns/1ps
// pi_filter: the loop's proportional-integral filter and its gear sequence, ref_clk domain
// (architecture, Logic: pi_filter; design review R4).
//
//   e     = +1 when bb = 1 (divider early = DCO fast: more capacitance, fine rises), else -1
//   fine  = sat(I + Kp*e)            registered: the code changes one tcq after the ref_clk edge
//   I    <= sat(I + Ki*e)            anti-windup: I saturates within 0 .. 255 + 255/256, never wraps
// I carries 8 integer and 8 fractional bits; the fine word carries 8 integer and 4 fractional bits
// (the fraction is dithered by the Sigma-Delta in the ck200 domain). Units below are 1/256 LSB:
//   Kp = 2^kp / 4   LSB  ->  2^(kp+6) units, kp = 0 .. 7  (1/4 .. 32 LSB)
//   Ki = 2^ki / 256 LSB  ->  2^ki     units, ki = 0 .. 15 (1/256 .. 128 LSB)
// Step response with e held: fine moves by Kp on the first decision, then by Ki a decision.
//
// Gears: after load, gear 0 for gear0_cycles decisions, gear 1 for gear1_cycles, then gear 2 (the last
// gear, in which lock_detect works). A gear time of 0 acts as 1.
// Coarse walk (walk_up: coarse + 1 so I - coarse_step; walk_dn: coarse - 1 so I + coarse_step): the
// step is added to I, and to this cycle's fine word, on the same ref_clk edge as the coarse state
// moves (lock_detect drives the coarse lines one reference cycle later, to meet the fine word at the
// bank).
// A walk leaves a frequency error of up to about 8 fine codes (the coarse step is not exactly
// coarse_step codes), more than the last gear's Kp can hold, so on the walk edge the gear goes up to
// the highest-numbered gear whose Kp exceeds 8 codes: gear 1 when kp1 >= 6 (Kp1 >= 16 LSB), else gear 0,
// is held for its gear time, and gears down again through the usual sequence to gear 2.
module pi_filter (
    input  wire        clk,
    input  wire        rst_n,        // asserted asynchronously, released synchronously to clk
    input  wire        load,         // one cycle after reset: I = preset_fine, gear 0
    input  wire [7:0]  preset_fine,
    input  wire        bb,
    input  wire [2:0]  kp0, kp1, kp2,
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
    // Smallest kp whose Kp (2^kp / 4 LSB) exceeds the worst error a walk leaves (about 8 codes).
    localparam [2:0] KP_WALK = 3'd6;

    wire [2:0] kp = (gear == 2'd0) ? kp0 : (gear == 2'd1) ? kp1 : kp2;
    wire [3:0] ki = (gear == 2'd0) ? ki0 : (gear == 2'd1) ? ki1 : ki2;

    wire signed [18:0] kp_u = $signed({3'b000, 16'd64 << kp});  // 64 .. 8192
    wire signed [18:0] ki_u = $signed({3'b000, 16'd1 << ki});   // 1 .. 32768
    wire signed [18:0] step_u = $signed({3'b000, coarse_step, 8'd0});
    wire signed [18:0] adj = walk_up ? -step_u : (walk_dn ? step_u : 19'sd0);
    wire signed [18:0] i_adj = $signed({3'b000, integ}) + adj;
    wire signed [18:0] f_sum = bb ? (i_adj + kp_u) : (i_adj - kp_u);
    wire signed [18:0] i_sum = bb ? (i_adj + ki_u) : (i_adj - ki_u);

    function automatic [15:0] sat16(input signed [18:0] x);
        if (x < 0)                 sat16 = 16'd0;
        else if (x > 19'sd65535)   sat16 = 16'hFFFF;
        else                       sat16 = x[15:0];
    endfunction

    /* verilator lint_off UNUSEDSIGNAL */
    wire [15:0] f_sat = sat16(f_sum);   // the fine word keeps its top 12 bits (8.4)
    /* verilator lint_on UNUSEDSIGNAL */
    assign fine_next = load ? {preset_fine, 4'd0} : f_sat[15:4];
    wire [15:0] integ_next = load ? {preset_fine, 8'd0} : sat16(i_sum);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= 16'd0;
            fine  <= 12'd0;
        end else begin
            integ <= integ_next;
            fine  <= fine_next;
        end
    end

    // Gear sequence.
    reg  [9:0] gcnt;
    wire [9:0] glen = (gear == 2'd0) ? gear0_cycles : gear1_cycles;
    wire       glast = ({1'b0, gcnt} + 11'd1 >= {1'b0, glen});
    wire       bump = walk_up | walk_dn;
    wire [1:0] bump_gear = (kp1 >= KP_WALK) ? 2'd1 : 2'd0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear <= 2'd0;
            gcnt <= 10'd0;
        end else if (load) begin
            gear <= 2'd0;
            gcnt <= 10'd0;
        end else if (bump) begin
            gear <= bump_gear;
            gcnt <= 10'd0;
        end else if (gear != 2'd2) begin
            if (glast) begin
                gear <= gear + 2'd1;
                gcnt <= 10'd0;
            end else begin
                gcnt <= gcnt + 10'd1;
            end
        end
    end
endmodule
