`timescale 1ns/1ps
// ref_monitor: loss of the reference, watched from the divider domain (architecture, Logic:
// ref_monitor; design review R9). With the reference gone every ref_clk flop stands still, so lock
// and lol would freeze; the divider (ck200, 200 MHz from the running DCO) still ticks.
//
// ref_clk side: a toggle flop (rtgl) flips on every ref_clk edge, one change every two ck200 cycles.
// ck200 side: a two-flop synchroniser on rtgl (q1, q2) and an edge flop (q3); quiet counts the ck200
// cycles since q2 last changed, from the third ck200 edge after a restart (before it q2 and q3 do
// not both hold samples: a count from the restart read as a loss in the first bench run). When it reaches 4 (20 ns, two reference periods; in running the
// count never passes 2, or 3 with the synchroniser's doubt) lost_ck rises: the top drops lock and
// raises lol with it at once, without a ref_clk edge.
// The return is a handshake, so that lol never drops between the ck200 side's flag and the ref_clk
// side's sticky lol: lost_ck goes through two ref_clk flops to lost_r (the ref_clk side sees the
// loss on the second edge after the reference returns, and from then on holds lol set and the loop
// open); lost_r comes back through two ck200 flops as ack; lost_ck falls only once ack is 1 and the
// toggle has moved again (quiet = 0). lost_r then falls two ref_clk edges later, and the sequencer
// resumes the loop at GEAR0 from the held codes.
// Resets: the ck200 side clears with rst_n & div_rst_n through its own two-flop synchroniser (ck200
// stops while the divider is held: no watch then); the ref_clk side clears with ref_rst_n.
module ref_monitor (
    input  wire ref_clk,
    input  wire ref_rst_n,     // ref_clk-domain reset, released synchronously
    input  wire ck200,
    input  wire rst_n,         // raw reset, asserted asynchronously
    input  wire div_rst_n,     // the divider's reset: ck200 stops while it is low
    output reg  lost_ck,       // ck200 domain: the reference is gone
    output reg  lost_r         // ref_clk domain: lost_ck through two flops
);
    // ---- ref_clk side ----
    reg rtgl;
    reg r1;
    always @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            rtgl <= 1'b0; r1 <= 1'b0; lost_r <= 1'b0;
        end else begin
            rtgl <= ~rtgl;
            r1 <= lost_ck; lost_r <= r1;
        end
    end

    // ---- ck200 side ----
    wire      run_n = rst_n & div_rst_n;   // both from flops
    reg [1:0] dsync;
    wire      run200_n = dsync[1];
    always @(posedge ck200 or negedge run_n) begin
        if (!run_n) dsync <= 2'b00;
        else        dsync <= {dsync[0], 1'b1};
    end

    reg       q1, q2, q3, a1, ack;
    reg [2:0] arm;                      // arm[2]: q2 and q3 hold samples taken since the restart
    reg [2:0] quiet;
    logic     moved;
    always_comb moved = (q2 != q3);
    always @(posedge ck200 or negedge run200_n) begin
        if (!run200_n) begin
            q1 <= 1'b0; q2 <= 1'b0; q3 <= 1'b0; a1 <= 1'b0; ack <= 1'b0; arm <= 3'd0;
            quiet <= 3'd0; lost_ck <= 1'b0;
        end else begin
            q1 <= rtgl; q2 <= q1; q3 <= q2;
            a1 <= lost_r; ack <= a1;
            arm <= {arm[1:0], 1'b1};
            if (moved || !arm[2])    quiet <= 3'd0;
            else if (quiet != 3'd7)  quiet <= quiet + 3'd1;
            if (quiet >= 3'd3 && !moved) lost_ck <= 1'b1;        // the 4th quiet cycle
            else if (lost_ck && ack && moved) lost_ck <= 1'b0;
        end
    end
endmodule
