`timescale 1ns/1ps
// div_count: div8's steps in each reference cycle, for band_search and freq_check (architecture,
// Logic: band_search; design review R1). ref_clk domain.
//
// div8's Johnson state s (s3 s2 s1 s0, ring 0000 0001 0011 0111 1111 1110 1100 1000, one step an
// 800 MHz edge) is read through two-flop synchronisers on both reference edges (one bit changes an
// edge, so a sample caught mid-change reads one of the two neighbours). Each sample's place in the
// ring (0 .. 7) is differenced with the one before modulo 8: 4 +- 1 steps a half reference period
// between 2.9 and 3.5 GHz (3.6 .. 4.4). steps is the sum over the cycle's two halves (falling sample
// k-1.5 .. rising sample k-1 .. falling sample k-0.5; the falling-edge sample is handed to the rising
// edge half a cycle after its second flop). lost: a sample outside the ring, or a half cycle with no
// step (the divider frozen: at least 3.6 steps a half cycle in the range).
module div_count (
    input  wire       clk,          // ref_clk
    input  wire       rst_n,        // ref_clk-domain reset, released synchronously
    input  wire [3:0] s,            // div8's Johnson state, 800 MHz domain
    output logic [3:0] steps,       // steps over this reference cycle
    output logic      lost          // a sample outside the ring, or no step in a half cycle
);
    reg [3:0] p1, p2, n1, n2;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin p1 <= 4'd0; p2 <= 4'd0; end
        else        begin p1 <= s;    p2 <= p1;   end
    end
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin n1 <= 4'd0; n2 <= 4'd0; end
        else        begin n1 <= s;    n2 <= n1;   end
    end

    // place in the ring; legal = 0 for the eight states outside it
    function automatic [3:0] place(input [3:0] st);   // {legal, place[2:0]}
        case (st)
            4'b0000: place = 4'b1_000;
            4'b0001: place = 4'b1_001;
            4'b0011: place = 4'b1_010;
            4'b0111: place = 4'b1_011;
            4'b1111: place = 4'b1_100;
            4'b1110: place = 4'b1_101;
            4'b1100: place = 4'b1_110;
            4'b1000: place = 4'b1_111;
            default: place = 4'b0_000;
        endcase
    endfunction

    reg  [2:0] last_n;              // place of the previous falling-edge sample
    logic [3:0] pp, pn;
    logic [2:0] d1, d2;
    always_comb begin
        pp    = place(p2);
        pn    = place(n2);
        d1    = pp[2:0] - last_n;
        d2    = pn[2:0] - pp[2:0];
        steps = {1'b0, d1} + {1'b0, d2};
        lost  = !pp[3] || !pn[3] || d1 == 3'd0 || d2 == 3'd0;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) last_n <= 3'd0;
        else        last_n <= pn[2:0];
    end
endmodule
