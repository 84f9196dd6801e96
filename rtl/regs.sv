`timescale 1ns/1ps
// regs: the register block (architecture, Logic: regs), 16 registers of 8 bits on a port synchronous
// to ref_clk: on a rising edge with reg_we = 1 the register at reg_addr takes reg_wdata (the status
// registers 0xD-0xF ignore writes); on every rising edge reg_rdata takes the register at reg_addr.
//
//   0x0 CTRL    [0] enable (1)  [1] auto_relock (1)  [2] manual (0)  [3] preset_start (0)
//               [6:4] DCO current code ib (0)
//   0x1 SEARCH  [1:0] band-search window of the last two trials (bits 1 and 0), of the extra
//                     code-0 measurement and of the final pair's second count of an early trial:
//                     0 64, 1 128, 2 and 3 256 reference cycles (1: 128)
//               [3:2] band-search window of the first four trials (bits 5 to 2), the same
//                     encoding (0: 64)
//               [7:4] settle count, reference cycles before each count (4)
//               (band_search's header gives why: the count's error is +-2 counts whatever the
//               window, so the early steps take the short window and the last steps and the final
//               pair keep 128)
//   0x2 GEAR0   [2:0] kp0 (7: Kp 32 LSB)   [3] half step (0)   [7:4] ki0 (10: Ki 4 LSB)
//   0x3 GEAR1   [2:0] kp1 (5: 8 LSB)       [3] half step (0)   [7:4] ki1 (6: 1/4 LSB)
//   0x4 GEAR2   [2:0] kp2 (0: 1/4 LSB)     [3] half step (1)   [7:4] ki2 (3: 1/32 LSB)
//               (Kp = 2^kp / 4 LSB, times 3/2 with the half step: GEAR2's default is Kp 3/8 LSB;
//               Ki = 2^ki / 256 LSB. GEAR0, T0 and T1 are the model's pick (python3 -m model.gears,
//               model/lock.py) on the band tables, noise and detector measured by the loop bench at
//               tt, ss and ff in the CI run of 4ed07fc, with ALIGN's error over -1.0 to +2.5 ns and the
//               margin runs. GEAR1 and GEAR2 are issue 33's: the last gear's bandwidth under the
//               specification's 10 MHz at every corner with the lock time held, chosen on the loop
//               bench's model from the corners' measured blocks (the project's failure notes, 121).
//               The loop bench's lock_time and loop_bandwidth rows are the product's figures, and
//               signoff/pending gives what the latest runs showed)
//   0x5 T0      gear 0 time, reference cycles (255)
//   0x6 T1      gear 1 time (160)
//   0x7 WIN     lock window, decisions; 0 is 256 (128)
//   0x8 LTHR    [6:0] lock threshold on |sum e| (24)
//   0x9 LOLTHR  lol threshold on |sum e| (96: lock_detect's drift rule for a window of 128)
//   0xA CSTEP   coarse step in fine codes (72)
//   0xB MCOARSE [5:0] manual (and preset) coarse code (32)
//   0xC MFINE   manual (and preset) fine code (128)
//   0xD STATUS0 read only: [3:0] state, [4] lock, [5] lol, [6] cal_fail, [7] ref lost
//   0xE STATUS1 read only: [5:0] coarse code, [7:6] cal_fail's cause (0 none, 1 no DCO, 2 range)
//   0xF STATUS2 read only: the integer fine code
// lol and ref lost are sticky until STATUS0 is read: a read is the first cycle in which reg_addr
// is 0xD (the address was another on the edge before) with reg_we = 0; that edge loads reg_rdata
// with the flags as they stood and clears them (a loss on the same edge wins). rst_n resets every
// register to the defaults above.
module regs (
    input  wire        clk,            // ref_clk
    input  wire        rst_n,          // ref_clk-domain reset, released synchronously
    input  wire [3:0]  reg_addr,
    input  wire [7:0]  reg_wdata,
    input  wire        reg_we,
    output reg  [7:0]  reg_rdata,
    // status in
    input  wire [3:0]  state,
    input  wire        lock,
    input  wire        lol,
    input  wire        cal_fail,
    input  wire [1:0]  cause,
    input  wire        ref_lost_set,   // the reference monitor's loss (ref_clk domain)
    input  wire [5:0]  coarse,
    input  wire [7:0]  fine,
    // fields out
    output wire        enable,
    output wire        auto_relock,
    output wire        manual,
    output wire        preset_start,
    output wire [2:0]  ib,
    output wire [1:0]  w_sel,          // the window of the last two trials and the extra measurement
    output wire [1:0]  w_early_sel,    // the window of the first four trials
    output wire [3:0]  settle,
    output wire [3:0]  kp0, kp1, kp2,
    output wire [3:0]  ki0, ki1, ki2,
    output wire [9:0]  gear0_cycles, gear1_cycles,
    output wire [8:0]  lock_window,
    output wire [6:0]  lock_thr,
    output wire [7:0]  lol_thr,
    output wire [7:0]  coarse_step,
    output wire [5:0]  man_coarse,
    output wire [7:0]  man_fine,
    output wire        status_read,    // one cycle: STATUS0 read (clears lol)
    output reg         ref_lost        // sticky
);
    reg [7:0] r [0:12];
    reg [3:0] addr_q;

    localparam [7:0] D_CTRL = 8'h03, D_SEARCH = 8'h41, D_GEAR0 = 8'hA7, D_GEAR1 = 8'h65,
                     D_GEAR2 = 8'h38, D_T0 = 8'd255, D_T1 = 8'd160, D_WIN = 8'd128, D_LTHR = 8'd24,
                     D_LOLTHR = 8'd96, D_CSTEP = 8'd72, D_MCOARSE = 8'd32, D_MFINE = 8'd128;

    logic       rd;
    logic [7:0] status0, status1, rdata_n;
    always_comb begin
        rd      = (reg_addr == 4'hD) && (addr_q != 4'hD) && !reg_we;
        status0 = {ref_lost, cal_fail, lol, lock, state};
        status1 = {cause, coarse};
        case (reg_addr)
            4'hD:    rdata_n = status0;
            4'hE:    rdata_n = status1;
            4'hF:    rdata_n = fine;
            default: rdata_n = r[reg_addr];
        endcase
    end
    assign status_read = rd;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r[0] <= D_CTRL;  r[1] <= D_SEARCH; r[2] <= D_GEAR0; r[3] <= D_GEAR1; r[4] <= D_GEAR2;
            r[5] <= D_T0;    r[6] <= D_T1;     r[7] <= D_WIN;   r[8] <= D_LTHR;  r[9] <= D_LOLTHR;
            r[10] <= D_CSTEP; r[11] <= D_MCOARSE; r[12] <= D_MFINE;
            addr_q <= 4'hF; reg_rdata <= 8'd0; ref_lost <= 1'b0;
        end else begin
            if (reg_we && reg_addr <= 4'hC) r[reg_addr] <= reg_wdata;
            addr_q    <= reg_addr;
            reg_rdata <= rdata_n;
            if (ref_lost_set) ref_lost <= 1'b1;
            else if (rd)      ref_lost <= 1'b0;
        end
    end

    assign enable       = r[0][0];
    assign auto_relock  = r[0][1];
    assign manual       = r[0][2];
    assign preset_start = r[0][3];
    assign ib           = r[0][6:4];
    assign w_sel        = r[1][1:0];
    assign w_early_sel  = r[1][3:2];
    assign settle       = r[1][7:4];
    assign kp0 = r[2][3:0];  assign ki0 = r[2][7:4];
    assign kp1 = r[3][3:0];  assign ki1 = r[3][7:4];
    assign kp2 = r[4][3:0];  assign ki2 = r[4][7:4];
    assign gear0_cycles = {2'd0, r[5]};
    assign gear1_cycles = {2'd0, r[6]};
    assign lock_window  = (r[7] == 8'd0) ? 9'd256 : {1'b0, r[7]};
    assign lock_thr     = r[8][6:0];
    assign lol_thr      = r[9];
    assign coarse_step  = r[10];
    assign man_coarse   = r[11][5:0];
    assign man_fine     = r[12];
endmodule
