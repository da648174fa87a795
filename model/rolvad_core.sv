`timescale 1ns / 1ps

// tracker, ratio and latch
module rolvad_core (
    input  real        e,
    input  logic       samp,
    input  logic       nlinit,
    input  logic       sh1,
    input  logic       sh2,
    input  logic [9:0] sel1,
    input  logic [9:0] sel2,
    input  logic [4:0] r2sh,
    input  logic       lclk,
    input  logic       flen,
    output logic       cmp,
    output real        nl,
    input  real        share1_unit,
    input  real        share1_offset,
    input  real        share2_unit,
    input  real        share2_offset,
    input  real        nl_error1,
    input  real        nl_error2,
    input  real        ratio_unit,
    input  real        latch_offset,
    input  real        latch_floor
);

    real sampled = 0.0, vf = 0.0;

    initial begin
        nl = 0.0;
        cmp = 1'b0;
    end

    // sampling bus: C_r1 and, in the INIT frame, C_NL follow E
    always @(e or samp or nlinit) begin
        if (samp === 1'b1) begin
            sampled = e;
            vf = e;
        end
        if (nlinit === 1'b1) nl = e;
    end

    // realized 1 - beta of n units on C_NL, with the charge that the share adds per volt
    function automatic real one_minus_beta(input real unit, input real offset, input int units);
        return units * unit / (1.0 + units * unit) + offset;
    endfunction

    function automatic int count(input logic [9:0] select);
        count = 0;
        for (int j = 0; j < 10; j++) count += select[j];
    endfunction

    // share: NL(i) = beta NL(i-1) + (1 - beta) E(i) plus the frame's own error, and
    // C_r2 of th units onto C_r1
    always @(posedge sh1 or posedge sh2) begin : share
        int t;
        if (nlinit !== 1'b0) disable share;
        if (sh1)
            nl += one_minus_beta(share1_unit, share1_offset, count(sel1)) * (sampled - nl) + nl_error1;
        else
            nl += one_minus_beta(share2_unit, share2_offset, count(sel2)) * (sampled - nl) + nl_error2;
        t = 0;
        for (int b = 0; b < 5; b++) if (r2sh[b]) t += 1 << b;
        vf = sampled / (1.0 + ratio_unit * t);
    end

    // compare 1 against the latch offset, compare 2 against the designed floor
    always @(posedge lclk)
        if (flen) cmp <= vf - nl >= latch_floor;
        else      cmp <= sampled - nl > latch_offset;

endmodule
