`timescale 1ns / 1ps

// one input and one output vector, so the order of the bits in the A-device is fixed
module seq_cosim (
    input  logic [16:0] din,
    output logic [37:0] dout
);

    logic       pga_rst, far_q, int_rst, swap, samp, nlinit, cr2rst;
    logic [4:0] r2sh;
    logic [9:0] sel1, sel2;
    logic       sh1, sh2, hold, lclk, flen, flag;

    seq sequencer (
        .clk(din[16]), .rstn(din[15]), .far(din[14]), .b1(din[13:10]), .b2(din[9:6]), .th(din[5:1]), .cmp(din[0]),
        .pga_rst, .far_q, .int_rst, .swap, .samp, .nlinit, .cr2rst, .r2sh, .sel1, .sel2,
        .sh1, .sh2, .hold, .lclk, .flen, .flag
    );

    assign dout = {pga_rst, far_q, int_rst, swap, samp, nlinit, cr2rst, r2sh, sel1, sel2, sh1, sh2, hold, lclk, flen, flag};

endmodule
