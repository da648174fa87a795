`timescale 1ns / 1ps

// Self-checking bench: the sequencer drives the decision core of the real-number
// model, and every half cycle its outputs are compared with the frame table.
module seq_tb;

    localparam real FLOOR = 0.010;
    localparam time HALF = 250us;

    logic       clk = 1'b0, rstn = 1'b0, far = 1'b1, cmp;
    logic [3:0] b1 = 4'd9, b2 = 4'd0;
    logic [4:0] th = 5'd8;
    logic       pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst, sh1, sh2, hold1, hold2, lclk, flen, flag;
    logic [4:0] r2sh;
    logic [9:0] sel1, sel2;

    seq dut (.*);

    always #HALF clk = ~clk;

    int failures = 0, checks = 0;

    task automatic expect_bit(input string name, input logic got, input logic want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %0t: %s is %b, expected %b", $time, name, got, want);
        end
    endtask

    // decision core of the real-number model: E and NL in volts above VREF, a unit ratio
    // of 0.005/0.995 so that one unit shares exactly 0.005, no frame error or latch offset
    real energy[$];
    real e = 0.0, nl;
    int  index = 0;

    always @(posedge samp) begin
        e = index < energy.size() ? energy[index] : 0.0;
        index++;
    end

    rolvad_core core (
        .e, .samp, .nlinit, .sh1, .sh2, .sel1, .sel2, .r2sh, .lclk, .flen, .cmp, .nl,
        .share1_unit(0.005 / 0.995), .share1_offset(0.0), .share2_unit(0.005 / 0.995), .share2_offset(0.0),
        .nl_error1(0.0), .nl_error2(0.0), .ratio_unit(0.125), .latch_offset(0.0), .latch_floor(FLOOR)
    );

    // the range may change only while the PGA is in reset
    always @(far_q) begin
        #1us;
        expect_bit("pga_rst while far_q changes", pga_rst, 1'b1);
    end

    // no switch of the core moves while the latch decides
    always @(posedge lclk) begin : still
        logic [33:0] switches;
        switches = {freeze, samp, nlinit, cr2rst, r2sh, sel1, sel2, sh1, sh2, hold1, hold2, flen};
        #(HALF - 1us);
        checks++;
        if ({freeze, samp, nlinit, cr2rst, r2sh, sel1, sel2, sh1, sh2, hold1, hold2, flen} !== switches) begin
            failures++;
            $display("FAIL %0t: a core switch moved while lclk was high", $time);
        end
    end

    // frame table
    typedef enum {NORMAL, INIT, BLANK} kind_t;

    function automatic logic in_window(input int cycle, input bit high, input int first, input int last);
        // closed from the rise of first to the fall of last
        return cycle >= first && (cycle < last || cycle == last && high);
    endfunction

    task automatic check_outputs(input kind_t kind, input int cycle, input bit high, input bit chosen1,
                                 input int units1, input int units2, input logic [4:0] th_q);
        bit normal, share, released;
        normal   = kind == NORMAL;
        share    = normal && cycle == 30 && high;
        released = normal && (cycle == 29 && !high || cycle == 30 || cycle == 31 && high);
        expect_bit("int_rst", int_rst, cycle == 0 && high);
        expect_bit("pga_rst", pga_rst, kind != NORMAL && cycle == 0 && high);
        expect_bit("samp", samp, in_window(cycle, high, 0, 28));
        expect_bit("freeze", freeze, !in_window(cycle, high, 0, 28));
        expect_bit("nlinit", nlinit, kind == INIT && in_window(cycle, high, 0, 28));
        expect_bit("cr2rst", cr2rst, in_window(cycle, high, 0, 29));
        expect_bit("swap", swap, cycle >= 15 && cycle < 31 || cycle == 14 && !high || cycle == 31 && high);
        expect_bit("lclk", lclk, normal && (cycle == 29 || cycle == 31) && high);
        expect_bit("flen", flen, normal && (cycle == 30 && !high || cycle == 31));
        expect_bit("hold1", hold1, !(released && chosen1));
        expect_bit("hold2", hold2, !(released && !chosen1));
        expect_bit("sh1", sh1, share && chosen1);
        expect_bit("sh2", sh2, share && !chosen1);
        for (int j = 0; j < 10; j++) begin
            expect_bit($sformatf("sel1[%0d]", j), sel1[j], share && chosen1 && j < units1);
            expect_bit($sformatf("sel2[%0d]", j), sel2[j], share && !chosen1 && j < units2);
        end
        for (int b = 0; b < 5; b++) expect_bit($sformatf("r2sh[%0d]", b), r2sh[b], share && th_q[b]);
    endtask

    function automatic int units_of(input logic [3:0] code);
        return code > 9 ? 1 : 10 - code;
    endfunction

    // reference equations; flag_ref is what FLAG must show now, flag_next
    // what it must show once the next frame has begun
    real nl_ref;
    bit  flag_ref = 1'b0, flag_next = 1'b0;

    task automatic run_frame(input kind_t kind, input int frame);
        bit   chosen1;
        int   units1, units2;
        logic [4:0] th_q;

        units1 = units_of(b1);
        units2 = units_of(b2);
        th_q   = th;
        if (kind == INIT) nl_ref = energy[frame];
        for (int cycle = 0; cycle < 32; cycle++) begin
            if (cycle > 0) @(posedge clk);
            #2us;
            if (cycle == 0) begin
                expect_bit("far_q", far_q, far);
                flag_ref = flag_next;
            end
            if (cycle == 29) chosen1 = energy[frame] > nl_ref;
            check_outputs(kind, cycle, 1'b1, chosen1, units1, units2, th_q);
            expect_bit("flag", flag, flag_ref);
            @(negedge clk);
            #2us;
            check_outputs(kind, cycle, 1'b0, chosen1, units1, units2, th_q);
            expect_bit("flag", flag, flag_ref);

            // inputs move in mid frame, away from the sampling edge
            if (cycle == 16 && frame == 5) far = 1'b0;
            if (cycle == 16 && frame == 8) begin
                b1 = 4'd12;
                b2 = 4'd3;
                th = 5'd16;
            end
        end
        if (kind == NORMAL) begin : update
            real beta;
            beta = chosen1 ? 0.950 + 0.005 * (10 - units1) : 0.950 + 0.005 * (10 - units2);
            nl_ref    = beta * nl_ref + (1 - beta) * energy[frame];
            flag_next = 8.0 / (8 + th_q) * energy[frame] >= nl_ref + FLOOR;
            $display("frame %0d: E %.3f NL %.5f model NL %.5f flag %b", frame, energy[frame], nl_ref, nl, flag_next);
        end
    endtask

    initial begin
        kind_t kind;
        bit    first;
        int    frame;
        logic  far_last;

        energy = '{0.020, 0.020, 0.200, 0.200, 0.010, 0.020, 0.300, 0.015, 0.015, 0.400, 0.400, 0.030, 0.020};
        #(3 * HALF + 10us);
        rstn = 1'b1;

        // reset release takes two rising edges, the frame starts at the second
        @(posedge clk);
        first = 1'b1;
        for (frame = 0; frame < 12; frame++) begin
            @(posedge clk);
            if (first)                 kind = INIT;
            else if (far != far_last)  kind = BLANK;
            else if (kind == BLANK)    kind = INIT;
            else                       kind = NORMAL;
            first    = 1'b0;
            far_last = far;
            run_frame(kind, frame);
        end

        // the last flag is taken as the next frame begins
        @(posedge clk);
        #2us;
        expect_bit("flag of the last frame", flag, flag_next);

        // reset in mid frame closes every switch onto the integrator output
        #(5 * HALF);
        rstn = 1'b0;
        #1us;
        expect_bit("samp in reset", samp, 1'b1);
        expect_bit("nlinit in reset", nlinit, 1'b1);
        expect_bit("sh1 in reset", sh1, 1'b1);
        expect_bit("sel2[9] in reset", sel2[9], 1'b1);
        expect_bit("hold1 in reset", hold1, 1'b0);
        expect_bit("hold2 in reset", hold2, 1'b0);
        expect_bit("lclk in reset", lclk, 1'b0);
        expect_bit("flen in reset", flen, 1'b0);
        expect_bit("freeze in reset", freeze, 1'b0);
        expect_bit("flag in reset", flag, 1'b0);
        expect_bit("far_q in reset", far_q, 1'b0);

        // release in far-field: the INIT frame resets the PGA while far_q is loaded
        far = 1'b1;
        flag_next = 1'b0;
        #(3 * HALF);
        rstn = 1'b1;
        @(posedge clk);
        @(posedge clk);
        run_frame(INIT, 12);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
