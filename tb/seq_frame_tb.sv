`timescale 1ns / 1ps

// Activity of one normal frame for the power report: the frame after the INIT
// frame is recorded, from its first rising edge to the first of the next frame.
module seq_frame_tb;

    localparam time HALF = 250us;

    logic       clk = 1'b0, rstn = 1'b0, far = 1'b1, cmp = 1'b0;
    logic [3:0] b1 = 4'd9, b2 = 4'd0;
    logic [4:0] th = 5'd8;
    logic       pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst, sh1, sh2, hold1, hold2, lclk, flen, flag;
    logic [4:0] r2sh;
    logic [9:0] sel1, sel2;

    seq dut (.*);

    always #HALF clk = ~clk;

    // the latch decides high at compare 1 and low at compare 2
    always @(posedge lclk) cmp <= ~cmp;

    initial begin
        string path;
        if (!$value$plusargs("vcd=%s", path)) path = "seq_frame.vcd";

        // two synchroniser edges, then the INIT frame
        repeat (2) @(negedge clk);
        rstn = 1'b1;
        repeat (2 + 32) @(posedge clk);

        $dumpfile(path);
        $dumpvars(0, dut);
        repeat (32) @(posedge clk);
        $finish;
    end

endmodule
