`timescale 1ns/1ps
// fine_dec_table: clocks every fine code 0..255 through the RTL's fine_dec and prints the lines it
// registers, one line a code: "FINE <code> <ft[14:0] as bits> <fb[3:0] as bits>". The DCO bench drives
// the fine bank from this table (architecture, Logic: fine_dec; design review R3), so the bank sees
// exactly the logic's mapping.
module fine_dec_table;
    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg  [7:0] fine = 8'd0;
    wire [14:0] ft;
    wire [3:0]  fb;
    integer n;

    fine_dec dut (.clk(clk), .rst_n(rst_n), .fine(fine), .ft(ft), .fb(fb));

    always #5 clk = ~clk;

    initial begin
        // reset asserted, then released away from the clock edge
        #12 rst_n = 1'b1;
        for (n = 0; n < 256; n = n + 1) begin
            @(negedge clk) fine = n[7:0];
            @(posedge clk) #1 $display("FINE %0d %b %b", n, ft, fb);
        end
        $display("END");
        $finish;
    end
endmodule
