`timescale 1ns/1ps
// fine_dec: registered decoder from the fine word's eight integer bits to the fine bank's lines
// (architecture, Logic: fine_dec; design review R3). The bank has 15 thermometer groups of 16 units
// (ft) and four binary units of 1, 2, 4 and 8 (fb), so code n switches exactly n units:
//   ft[k] = 1 for k < n[7:4],  fb = n[3:0],  units = 16 * (number of ft lines at 1) + fb = n.
// Registered so that every line switches one tcq after the same clock edge.
// Reset asserts asynchronously (all lines off = code 0); the caller releases rst_n synchronously to clk.
module fine_dec (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [7:0]  fine,
    output reg  [14:0] ft,
    output reg  [3:0]  fb
);
    // Thermometer of the upper nibble: line k is on when k < fine[7:4].
    wire [14:0] therm;
    genvar k;
    generate
        for (k = 0; k < 15; k = k + 1) begin : g_therm
            assign therm[k] = (fine[7:4] > k[3:0]);
        end
    endgenerate

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ft <= 15'd0;
            fb <= 4'd0;
        end else begin
            ft <= therm;
            fb <= fine[3:0];
        end
    end
endmodule
