`timescale 1ns / 1ps

// Reset test: with reset held, every output must be known whatever the other
// inputs are; after release, with known inputs, they must stay known.
module seq_reset_tb;

    localparam time HALF = 250us;

    logic       clk, rstn, far, cmp;
    logic [3:0] b1, b2;
    logic [4:0] th;
    logic       pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst, sh1, sh2, hold1, hold2, lclk, flen, flag;
    logic [4:0] r2sh;
    logic [9:0] sel1, sel2;

    seq dut (.*);

    int unknown = 0, samples = 0;

    function automatic int unknown_bits(input logic [39:0] bits);
        int count = 0;
        for (int k = 0; k < 40; k++) if ($isunknown(bits[k])) count++;
        return count;
    endfunction

    task automatic sample(input string when);
        logic [39:0] bits;
        bits = {pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst, r2sh, sel1, sel2, sh1, sh2, hold1, hold2, lclk, flen, flag};
        samples++;
        if (unknown_bits(bits) > 0) begin
            unknown += unknown_bits(bits);
            $display("unknown outputs %s at %0t: %b", when, $time, bits);
        end
    endtask

    initial begin
        {clk, far, cmp, b1, b2, th} = 'x;
        rstn = 1'b0;
        #1us sample("in reset, inputs unknown");

        clk = 1'b0;
        repeat (4) begin
            #HALF clk = ~clk;
            sample("in reset, clock running");
        end

        {far, cmp, b1, b2, th} = {1'b1, 1'b0, 4'd9, 4'd0, 5'd8};
        #(HALF / 2) rstn = 1'b1;
        repeat (2 * 32 * 2) begin
            #HALF clk = ~clk;
            #1us sample("after reset");
        end

        $display("%0d samples", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
