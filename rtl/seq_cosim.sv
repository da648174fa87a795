`timescale 1ns / 1ps

// d_cosim maps the A-device's bits onto vector ports in order, MSB first. The
// outputs are split in two because an Icarus port wider than 32 bits hangs
// the co-simulation.
module seq_cosim (
    input  logic [16:0] din,
    output logic [19:0] dout_high,
    output logic [19:0] dout_low
);

    logic       pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst;
    logic [4:0] r2sh;
    logic [9:0] sel1, sel2;
    logic       sh1, sh2, hold1, hold2, lclk, flen, flag;

    seq sequencer (
        .clk(din[16]), .rstn(din[15]), .far(din[14]), .b1(din[13:10]), .b2(din[9:6]), .th(din[5:1]), .cmp(din[0]),
        .pga_rst, .far_q, .int_rst, .freeze, .swap, .samp, .nlinit, .cr2rst, .r2sh, .sel1, .sel2,
        .sh1, .sh2, .hold1, .hold2, .lclk, .flen, .flag
    );

    assign {dout_high, dout_low} = {pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst, r2sh, sel1, sel2, sh1, sh2, hold1, hold2, lclk, flen, flag};

endmodule
