`timescale 1ns / 1ps

// Switches close on a rising edge of clk and open on a falling edge. A window
// that closes at the rise of cycle first and opens at the fall of cycle last is
// rise & ~fall: rise marks the cycle as inside the window, fall marks the
// falling edge of the last cycle as passed.
module seq (
    input  logic       clk,
    input  logic       rstn,
    input  logic       far,
    input  logic [3:0] b1,
    input  logic [3:0] b2,
    input  logic [4:0] th,
    input  logic       cmp,
    output logic       pga_rst,
    output logic       far_q,
    output logic       int_rst,
    output logic       freeze,
    output logic       swap,
    output logic       samp,
    output logic       nlinit,
    output logic       cr2rst,
    output logic [4:0] r2sh,
    output logic [9:0] sel1,
    output logic [9:0] sel2,
    output logic       sh1,
    output logic       sh2,
    output logic       hold1,
    output logic       hold2,
    output logic       lclk,
    output logic       flen,
    output logic       flag
);

    typedef enum logic [1:0] {NORMAL, INIT, BLANK} kind_t;

    // reset release
    logic [1:0] sync;
    logic       run, go;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};

    assign go  = sync[0];
    assign run = sync[1];

    // frame counter and the settings sampled at the frame start
    logic [4:0] cycle, next;
    logic       started, start;
    kind_t      kind, kind_new, kind_at;
    logic [3:0] units1, units2;
    logic [4:0] th_q;

    function automatic logic [3:0] units(input logic [3:0] code);
        units = code > 4'd9 ? 4'd1 : 4'd10 - code;
    endfunction

    assign next  = cycle + 5'd1;
    assign start = next == 5'd0;

    // a range change blanks its frame, and the frame after it presets NL
    always_comb begin
        if (!started)           kind_new = INIT;
        else if (far != far_q)  kind_new = BLANK;
        else if (kind == BLANK) kind_new = INIT;
        else                    kind_new = NORMAL;
        if (start) kind_at = kind_new;
        else       kind_at = kind;
    end

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            cycle   <= 5'd31;
            started <= 1'b0;
            kind    <= INIT;
            far_q   <= 1'b0;
            units1  <= 4'd10;
            units2  <= 4'd10;
            th_q    <= 5'd0;
        end else if (go) begin
            cycle <= next;
            if (start) begin
                started <= 1'b1;
                kind    <= kind_new;
                far_q   <= far;
                units1  <= units(b1);
                units2  <= units(b2);
                th_q    <= th;
            end
        end

    // window marks at the rising edge, for the cycle that begins
    logic int_rise, pga_rise, samp_rise, nlinit_rise, cr2_rise, share_rise, cmp_rise, late_rise;
    logic int_fall, pga_fall, samp_fall, nlinit_fall, cr2_fall, share_fall, cmp_fall, rel_fall, late_fall;

    // The INIT frame resets the PGA in cycle 0 too, because far_q leaves its
    // reset value on the edge that starts the frame and moves three input
    // units per side; with the inputs apart that charge must not reach E(0).
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            {int_rise, pga_rise, samp_rise, nlinit_rise, cr2_rise} <= '0;
            {share_rise, cmp_rise, late_rise} <= '0;
        end else if (go) begin
            int_rise    <= start;
            pga_rise    <= start && kind_new != NORMAL;
            samp_rise   <= next <= 5'd28;
            nlinit_rise <= next <= 5'd28 && kind_at == INIT;
            cr2_rise    <= next <= 5'd29;
            share_rise  <= next == 5'd30 && kind_at == NORMAL;
            cmp_rise    <= next == 5'd29 && kind_at == NORMAL;
            late_rise   <= next == 5'd31 && kind_at == NORMAL;
        end

    // window ends at the falling edge
    always_ff @(negedge clk or negedge rstn)
        if (!rstn) begin
            {int_fall, pga_fall, samp_fall, nlinit_fall, cr2_fall} <= '0;
            {share_fall, cmp_fall, rel_fall, late_fall} <= '0;
        end else begin
            int_fall    <= int_rise;
            pga_fall    <= pga_rise;
            samp_fall   <= samp_rise && cycle == 5'd28;
            nlinit_fall <= nlinit_rise && cycle == 5'd28;
            cr2_fall    <= cr2_rise && cycle == 5'd29;
            share_fall  <= share_rise;
            cmp_fall    <= cmp_rise;
            rel_fall    <= run && kind == NORMAL && (cycle == 5'd29 || cycle == 5'd30);
            late_fall   <= late_rise;
        end

    // decisions: array at the fall of cycle 29, flag at the rise of the next cycle 0
    logic sel;

    always_ff @(negedge clk or negedge rstn)
        if (!rstn)                           sel <= 1'b0;
        else if (cmp_rise && cycle == 5'd29) sel <= cmp;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn)          flag <= 1'b0;
        else if (late_fall) flag <= cmp;

    // squarer pair and replica exchanged at mid integration, back after it
    always_ff @(negedge clk or negedge rstn)
        if (!rstn)                      swap <= 1'b0;
        else if (run && cycle == 5'd14) swap <= 1'b1;
        else if (cycle == 5'd31)        swap <= 1'b0;

    // outputs; in reset every switch ties C_NL and the arrays to the integrator output
    logic share, sampling;

    always_comb begin
        share    = share_rise & ~share_fall;
        sampling = samp_rise & ~samp_fall;
        int_rst = !run | (int_rise & ~int_fall);
        pga_rst = !run | (pga_rise & ~pga_fall);
        samp    = !run | sampling;
        // the squarer current is steered away from the integrator from the
        // sampling edge to the reset, so e holds E for S, the C_r2 t-switch
        // middles and the INIT middle, which all sit at e beside C_r1
        freeze  = run & ~sampling;
        nlinit  = !run | (nlinit_rise & ~nlinit_fall);
        cr2rst  = !run | (cr2_rise & ~cr2_fall);
        sh1     = !run | (share & sel);
        sh2     = !run | (share & ~sel);
        // Compare 2 takes the high half of cycle 31 while the selected common
        // node still floats, and its hold closes as lclk falls, so the node's
        // charge reaches nlh only after the decision. flen rises as the share
        // opens, a half cycle before compare 2.
        hold1   = run & ~(rel_fall & sel);
        hold2   = run & ~(rel_fall & ~sel);
        lclk    = run & (cmp_rise & ~cmp_fall | late_rise & ~late_fall);
        flen    = run & (share_fall | late_rise);
        for (int b = 0; b < 5; b++)
            r2sh[b] = run & share & th_q[b];
        for (int j = 0; j < 10; j++) begin
            sel1[j] = !run | (share & sel & (4'(j) < units1));
            sel2[j] = !run | (share & ~sel & (4'(j) < units2));
        end
    end

endmodule
