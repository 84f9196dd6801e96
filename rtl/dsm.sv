`timescale 1ns/1ps
// dsm: the fine word's crossing into the ck200 domain, the first-order Sigma-Delta and the bank decoder
// (architecture, Logic: dsm and fine_dec; design review R3, R4).
//
// The whole 12-bit fine word (8 integer, 4 fractional bits) crosses together, so the integer lines
// (ft, fb) and the dithered unit (fd) take a new word on the same ck200 edge.
//
// Source side (ref_clk domain, the only ref_clk flops here): on every ref_clk edge the toggle tgl
// flips and the new word is written into buf[new tgl]. Each of the two buffers is written every
// second reference cycle, so the word the toggle points at stays still for two reference cycles
// (20 ns), not one: ck200 runs phase-locked to the reference, so its edges can sit on the ref_clk
// edge, and a single source register would change under the capture edge whenever the toggle's
// synchroniser resolves late.
//
// Destination side (ck200 domain): a two-flop synchroniser (s1, s2) on the toggle and an edge flop
// (s3); on the ck200 edge at which the synchronised toggle s2 differs from s3, the holding register
// takes buf[s2] whole. fine_dec and the Sigma-Delta are fed by the holding register's next value
// (held_d), so ft, fb, fd and the holding register all load on that same ck200 edge.
//
// Latency: s1 sees the toggle on the first ck200 edge after the ref_clk edge (0-5 ns), s2 one cycle
// later, and the capture edge is one more: the word reaches the bank 2-3 ck200 cycles (10-15 ns)
// after the ref_clk edge that made it. It misses the next reference sample (10 ns) and first acts on
// the second sample after the decision (20 ns), having changed the frequency for 5-10 ns of that
// 10 ns cycle: the loop latency rises from D = 1 (the architecture's plan, code applied one tcq after
// the edge) to D = 2, with a further 0-5 ns. The capture edge is at most 15 ns plus the toggle's
// tcq after the write, well inside the 20 ns that the buffer holds still.
//
// Sigma-Delta: first order, 4-bit accumulator on the held fraction; fd is the carry, so the mean of fd
// over 16 ck200 cycles is exactly frac/16 and the held integer plus fd switches n + frac/16 units on
// average.
//
// Reset: rst_n (raw) is asserted asynchronously to both sides. The ref_clk side takes ref_rst_n,
// already released synchronously. The ck200 side has two reset synchronisers (two flops each,
// asserted asynchronously, released on ck200):
//   rst200_n  from rst_n alone: the holding register and fine_dec's lines (the word in the bank);
//   run200_n  from rst_n & div_rst_n: the synchroniser flops s1, s2, s3, their arming shift and the
//             Sigma-Delta's accumulator and fd.
// div_rst_n is the divider's reset (design review of the first loop, J): while it is low div8 is held
// and ck200 stops (DCO_START, ALIGN). With stale synchroniser flops, the first ck200 edges after a
// restart could take a buffer whose toggle flip is up to a whole stop old, on the very reference edge
// that rewrites it: a torn word. So the synchroniser clears with the divider's reset, and a capture
// needs s2 and s3 both to hold samples taken since the restart (arm, three ck200 edges): then s2 != s3
// means the toggle flipped between two ck200 edges 5 ns apart, and the capture two edges later is
// 10-15 ns after that buffer's write, at least 5 ns before its next one, as in steady running.
// The word in the bank is not cleared by div_rst_n: through a divider stop the bank keeps the last
// word it took (the DCO stays where the band search or the loop left it; a clear would step it by up
// to 128 fine codes during ALIGN), and the first fresh capture after the restart replaces it whole.
// fd restarts at 0 with the accumulator (at most one unit for the stop).
module dsm (
    input  wire        ref_clk,
    input  wire        ref_rst_n,     // ref_clk-domain reset, released synchronously to ref_clk
    input  wire [11:0] word_next,     // the fine word as it stands after this ref_clk edge (8.4)
    input  wire        ck200,
    input  wire        rst_n,         // raw reset, asserted asynchronously
    input  wire        div_rst_n,     // the divider's reset: ck200 stops while it is low
    output wire [14:0] ft,
    output wire [3:0]  fb,
    output reg         fd,
    output reg  [11:0] held           // the word now in the bank (for benches)
);
    // ---- ref_clk side: toggle and ping-pong source buffers ----
    reg        tgl;
    reg [11:0] buf0, buf1;
    always @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            tgl  <= 1'b0;
            buf0 <= 12'd0;
            buf1 <= 12'd0;
        end else begin
            tgl <= ~tgl;
            if (tgl) buf0 <= word_next;   // tgl goes to 0: buf0 is the newest
            else     buf1 <= word_next;   // tgl goes to 1: buf1 is the newest
        end
    end

    // ---- ck200 side ----
    reg [1:0] rsync;                      // reset synchroniser on rst_n: the word in the bank
    wire      rst200_n = rsync[1];
    always @(posedge ck200 or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end

    wire      run_n = rst_n & div_rst_n;  // the raw reset pin and seq's flop: neither glitches
    reg [1:0] dsync;                      // reset synchroniser on rst_n & div_rst_n: the crossing
    wire      run200_n = dsync[1];
    always @(posedge ck200 or negedge run_n) begin
        if (!run_n) dsync <= 2'b00;
        else        dsync <= {dsync[0], 1'b1};
    end

    reg       s1, s2, s3;                 // s1, s2: synchroniser; s3: edge detect
    reg [2:0] arm;                        // arm[k]: s(k+1) holds a sample taken since the restart
    always @(posedge ck200 or negedge run200_n) begin
        if (!run200_n) begin
            s1 <= 1'b0; s2 <= 1'b0; s3 <= 1'b0;
            arm <= 3'b000;
        end else begin
            s1 <= tgl; s2 <= s1; s3 <= s2;
            arm <= {arm[1:0], 1'b1};
        end
    end

    logic        take;                    // procedural, so that expression coverage sees its terms
    logic [11:0] held_d;
    always_comb begin
        take   = (s2 != s3) && arm[2];
        held_d = take ? (s2 ? buf1 : buf0) : held;
    end

    always @(posedge ck200 or negedge rst200_n) begin
        if (!rst200_n) held <= 12'd0;
        else           held <= held_d;
    end

    reg  [3:0]  acc;
    wire [4:0]  acc_sum = {1'b0, acc} + {1'b0, held_d[3:0]};
    always @(posedge ck200 or negedge run200_n) begin
        if (!run200_n) begin
            acc <= 4'd0;
            fd  <= 1'b0;
        end else begin
            acc <= acc_sum[3:0];
            fd  <= acc_sum[4];
        end
    end

    fine_dec u_dec (
        .clk   (ck200),
        .rst_n (rst200_n),
        .fine  (held_d[11:4]),
        .ft    (ft),
        .fb    (fb)
    );
endmodule
