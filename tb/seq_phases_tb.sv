`timescale 1ns / 1ps

// Phase table for the core benches: the sequencer's outputs in every half cycle of
// a reset, an INIT frame and one normal frame for each array, unit count and TH.
// The latch decision that picks the array is driven here.
module seq_phases_tb;

    localparam time HALF = 250us;

    logic       clk = 1'b0, rstn, far = 1'b1, cmp = 1'b0;
    logic [3:0] b1 = 4'd9, b2 = 4'd9;
    logic [4:0] th = 5'd0;
    logic       pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst, sh1, sh2, hold1, hold2, lclk, flen, flag;
    logic [4:0] r2sh;
    logic [9:0] sel1, sel2;

    seq dut (.*);

    always #HALF clk = ~clk;

    int fd;

    function automatic string bits();
        logic [39:0] word;
        string text = "";
        word = {pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst, r2sh, sel1, sel2,
                sh1, sh2, hold1, hold2, lclk, flen, flag};
        for (int k = 39; k >= 0; k--) begin
            if ($isunknown(word[k])) $fatal(1, "seq_phases_tb: unknown output at %0t", $time);
            text = {text, word[k] ? "1" : "0"};
        end
        return text;
    endfunction

    // one row a half cycle, taken in its middle
    task automatic record(input string label);
        for (int cycle = 0; cycle < 32; cycle++) begin
            if (cycle > 0) @(posedge clk);
            #(HALF / 2);
            $fdisplay(fd, "%s %0d 1 %s", label, cycle, bits());
            @(negedge clk);
            #(HALF / 2);
            $fdisplay(fd, "%s %0d 0 %s", label, cycle, bits());
        end
    endtask

    initial begin
        string path;
        rstn = 1'b0;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "seq_phases_tb: no +table=FILE");
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "seq_phases_tb: cannot write %s", path);
        $fdisplay(fd, "# written by tb/seq_phases_tb.sv from rtl/seq.sv: kind array units th cycle high outputs");
        $fdisplay(fd, "half_ns %0d", HALF / 1ns);
        $fdisplay(fd, "outputs pga_rst far_q int_rst freeze swap samp nlinit cr2rst r2sh4 r2sh3 r2sh2 r2sh1 r2sh0 %s %s %s",
                  "sel1_9 sel1_8 sel1_7 sel1_6 sel1_5 sel1_4 sel1_3 sel1_2 sel1_1 sel1_0",
                  "sel2_9 sel2_8 sel2_7 sel2_6 sel2_5 sel2_4 sel2_3 sel2_2 sel2_1 sel2_0",
                  "sh1 sh2 hold1 hold2 lclk flen flag");

        #(HALF / 2);
        $fdisplay(fd, "reset 0 0 0 0 1 %s", bits());
        @(negedge clk);
        rstn = 1'b1;

        // reset release takes two rising edges, the INIT frame starts at the second
        @(posedge clk);
        @(posedge clk);
        record("init 0 0 0");

        // codes for the next frame are set in mid frame; compare 1 picks the array
        for (int th_code = 0; th_code <= 8; th_code += 8)
            for (int units = 1; units <= 10; units += 9)
                for (int array = 1; array <= 2; array++) begin
                    b1 = 4'(10 - units);
                    b2 = 4'(10 - units);
                    th = 5'(th_code);
                    cmp = array == 1;
                    @(posedge clk);
                    record($sformatf("normal %0d %0d %0d", array, units, th_code));
                end

        $fclose(fd);
        $finish;
    end

endmodule
