`timescale 1ns/1ps
// baoret_cosim: the product's logic (rtl/baoret_logic.sv: regs, seq, band_search, div_count,
// ref_monitor, freq_check and loop_core with pi_filter, lock_detect, dsm and fine_dec) behind vector
// ports for ngspice's d_cosim with Verilator (built by `ngspice vlnggen`; benches/cosim/README.md gives
// the command), with a small register writer of the bench's own (not part of the product).
//
// The register writer: after rst_n it writes through the register port (reg_addr, reg_wdata, reg_we,
// synchronous to ref_clk; rtl/regs.sv's header gives the map), one write a ref_clk edge, as software
// would start the IP from presets:
//   CTRL    = 0x02            enable 0 (the sequencer waits in RESET), auto_relock 1
//   MCOARSE = preset_coarse   (din)
//   MFINE   = preset_fine     (din)
//   WIN     = WIN             (parameter: the bench's lock window)
//   LTHR    = LTHR, LOLTHR = LOLTHR   (parameters: the thresholds for that window)
//   T0      = T0, T1 = T1     (parameters: the bench's gear times, reference cycles)
//   CTRL    = enable 1, auto_relock 1, preset_start 1, ib = IB (parameter)
// and then leaves reg_addr on STATUS0 (0xD) with reg_we 0, so that reg_rdata carries the sequencer's
// state and the flags on every edge (the read clears lol and ref lost once, on the first such edge,
// before the loop has run). The gears' Kp and Ki (GEAR0-2), CSTEP and SEARCH are not written: the
// product's register defaults. WIN, LTHR, LOLTHR, T0 and T1 are the bench's settings (stand-ins for a
// shorter run; benches/loop_tran.py gives their values and why), not the product's defaults. The sequencer then runs RESET -> BIAS (64) -> DCO_START (16) -> ALIGN
// -> GEAR0..2 -> LOCKED (rtl/seq.sv; preset_start skips the band search). Its own reset synchroniser
// has two flops, as the product's ref_clk domain, and its outputs are registered: the first write
// reaches regs on the second edge after regs leaves reset.
//
// din, bit 0 first (NI = 22):
//   0 ref_clk   1 ck200   2 rst_n   3 bb   4..7 s[0..3] (div8's Johnson state)
//   8..13 preset_coarse[0..5]   14..21 preset_fine[0..7]
// The output word, bit 0 first (NO = 49):
//   0..5 coarse[0..5]   6..20 ft[0..14]   21..24 fb[0..3]   25 fd   26 lock   27 lol   28 cal_fail
//   29 div_rst   30 bias_en   31 dco_en   32..34 ib[0..2]   35..38 state[0..3] (reg_rdata[3:0], the
//   sequencer's state as STATUS0 reads it)   39..46 fine_int[0..7] (the integer fine word, a tap of
//   the logic's own wire, for the bench's trace)   47 loop (the sequencer has let the loop run since
//   rst_n: hold, a tap of the logic's own wire, was 0 on an edge; for the deck's hand-over of the lines)
//   48 fast (the mirror-gate filter's bypass, 1 closed; appended last, so bits 0..47 are as before)
// It leaves on two vectors, dout = word bits 31..0 and dout_hi = word bits 48..32, because
// ngspice-45's Verilator shim reads an output bit as `port & (1 << i)` with an int shift, which
// misreads any bit above 31 of a wider vector (seen in a load test: fine_int read back as the coarse
// code). The shim takes the output vectors in the order of Verilator's model header, which puts
// narrower C types first (8, 16, 32 bits) and, within one type, the order of the declarations: the
// 17-bit dout_hi and the 32-bit dout are both 32-bit words there, so dout_hi is declared first (with
// a 16-bit dout_hi Verilator put it first by its type alone). d_cosim lists each vector MSB first, so
// the instance's output list is simply the 49-bit word from bit 48 down to bit 0; its input list is
// din from bit 21 down to bit 0.
//
// Outputs on ck200: the ref_clk-domain outputs that change while the loop runs (coarse, lock, lol,
// cal_fail, state, fine_int) are copied into the output word on each ck200 rising edge, so they
// reach the circuit 0-5 ns after the ref_clk edge that set them (in the product, coarse changes one
// tcq after that edge). Reason: when ngspice-45's d_cosim handles two input events in one call (a
// ref_clk edge and a ck200 edge at the same instant) and both evaluations change outputs, the second
// evaluation's output pass marks the first one's changed bits unchanged and those changes never
// reach the circuit (seen in a load test: with the two clocks' rising edges coincident, fd stayed at
// 0 while the model's own fd toggled). ck200 and ref_clk are phase-locked in the loop, so their edges
// can coincide. The sequencer's lines to the circuits (div_rst, bias_en, dco_en, fast, ib) leave at once
// (live): they change while div8 is held (no ck200 to copy on: div_rst would never fall) or on the
// ALIGN edge that holds it, when the ck200 side's outputs stand still (the loop is open at the
// presets). This copy is the wrapper's own (a plain register, not part of the product); it clears
// with rst_n like the product's flops.
module baoret_cosim #(
    parameter int NI     = 22,    // fixed by the bit map above
    parameter int NO     = 49,    // fixed by the bit map above
    parameter int IB     = 4,     // the DCO current code written to CTRL
    parameter int WIN    = 32,    // the lock window written to WIN (decisions)
    parameter int LTHR   = 12,    // written to LTHR
    parameter int LOLTHR = 48,    // written to LOLTHR
    parameter int T0     = 255,   // written to T0 (gear 0 time, reference cycles)
    parameter int T1     = 160    // written to T1 (gear 1 time)
) (
    input  wire [NI-1:0]  din,
    output wire [NO-33:0] dout_hi,   // output word bits 32 .. NO-1 (declared first: see the header)
    output wire [31:0]    dout       // output word bits 0 .. 31
);
    wire       ref_clk = din[0], ck200 = din[1], rst_n = din[2], bb = din[3];
    wire [3:0] s = din[7:4];
    wire [5:0] pc = din[13:8];
    wire [7:0] pf = din[21:14];

    // ---- the bench's register writer (ref_clk domain) ----
    reg  [1:0] wsync;
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) wsync <= 2'b00;
        else        wsync <= {wsync[0], 1'b1};
    end
    reg  [3:0] wstep;
    reg  [3:0] reg_addr;
    reg  [7:0] reg_wdata;
    reg        reg_we;
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            wstep <= 4'd0; reg_addr <= 4'hF; reg_wdata <= 8'd0; reg_we <= 1'b0;
        end else if (wsync[1]) begin
            reg_we <= 1'b1;
            case (wstep)
                4'd0: begin reg_addr <= 4'h0; reg_wdata <= 8'h02; end
                4'd1: begin reg_addr <= 4'hB; reg_wdata <= {2'b00, pc}; end
                4'd2: begin reg_addr <= 4'hC; reg_wdata <= pf; end
                4'd3: begin reg_addr <= 4'h7; reg_wdata <= 8'(WIN); end
                4'd4: begin reg_addr <= 4'h8; reg_wdata <= 8'(LTHR); end
                4'd5: begin reg_addr <= 4'h9; reg_wdata <= 8'(LOLTHR); end
                4'd6: begin reg_addr <= 4'h5; reg_wdata <= 8'(T0); end
                4'd7: begin reg_addr <= 4'h6; reg_wdata <= 8'(T1); end
                4'd8: begin reg_addr <= 4'h0; reg_wdata <= {1'b0, 3'(IB), 4'b1011}; end
                default: begin reg_addr <= 4'hD; reg_wdata <= 8'd0; reg_we <= 1'b0; end
            endcase
            if (wstep != 4'd9) wstep <= wstep + 4'd1;
        end
    end

    // ---- the product's logic ----
    wire [7:0]  reg_rdata;
    wire [5:0]  coarse;
    wire [14:0] ft;
    wire [3:0]  fb;
    wire        fd, dco_en, bias_en, fast, div_rst, lock, lol, cal_fail;
    wire [2:0]  ib;
    baoret_logic u_logic (
        .ref_clk(ref_clk), .ck200(ck200), .rst_n(rst_n), .bb(bb), .s(s),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .coarse(coarse), .ft(ft), .fb(fb), .fd(fd), .ib(ib), .dco_en(dco_en), .bias_en(bias_en),
        .fast(fast), .div_rst(div_rst), .lock(lock), .lol(lol), .cal_fail(cal_fail)
    );
    // taps of the logic's own wires, for the bench
    wire [7:0] fine_int = u_logic.fine_int;
    wire       hold     = u_logic.hold;
    // loop: the sequencer has let the loop run since rst_n (set on the first edge with hold 0, the first
    // decision's), copied on ck200 like the rest and held one ck200 cycle more: it rises on the second
    // ck200 edge after the first decision's edge, when the crossing has put the load edge's word (the
    // presets) in the bank (on the first or second such edge) and at least one ck200 cycle before the
    // first decision's word arrives (on the third or fourth); it stays up through a relock's ALIGN, so
    // that the deck's lines stay the logic's
    reg        started;
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)    started <= 1'b0;
        else if (!hold) started <= 1'b1;
    end

    // ref_clk-domain outputs, copied on ck200 (see the header)
    reg [21:0] ref_out;
    reg        loop_q;
    always @(posedge ck200 or negedge rst_n) begin
        if (!rst_n) begin
            ref_out <= 22'd0; loop_q <= 1'b0;
        end else begin
            ref_out <= {started, fine_int, reg_rdata[3:0], cal_fail, lol, lock, coarse};
            loop_q  <= ref_out[21];
        end
    end

    wire [NO-1:0] word = {fast, loop_q, ref_out[20:9], ib, dco_en, bias_en, div_rst, ref_out[8:6], fd, fb,
                          ft, ref_out[5:0]};
    assign dout    = word[31:0];
    assign dout_hi = word[NO-1:32];
endmodule
