`timescale 1ns / 1ps

// Real-number model of rolvad. E, NL and every voltage are in volts above VREF,
// currents in amperes. Every value comes from the file named by +params=FILE.
module rolvad_model (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       rstn,
    input  logic       far,
    input  logic [3:0] b1,
    input  logic [3:0] b2,
    input  logic [4:0] th,
    output logic       flag,
    output real        e,
    output real        nl
);

    localparam real STEP = 15625.0;     // ns
    localparam real PI = 3.14159265358979;

    // parameters
    real range_far, pga_gain, pga_f_hp, pga_f_lp;
    real sq_i0, sq_n_ut, sq_residue;
    real int_c, int_leak, int_reset_step;
    real share1_unit, share1_offset, share2_unit, share2_offset, nl_error1, nl_error2;
    real ratio_unit, latch_offset, latch_floor;
    logic ready = 1'b0;

    rolvad_params params ();

    initial begin
        params.load();
        range_far      = params.get("far");
        pga_gain       = params.get("pga_gain");
        pga_f_hp       = params.get("pga_f_hp");
        pga_f_lp       = params.get("pga_f_lp");
        sq_i0          = params.get("sq_i0");
        sq_n_ut        = params.get("sq_n_ut");
        sq_residue     = params.get("sq_residue");
        int_c          = params.get("int_c");
        int_leak       = params.get("int_leak");
        int_reset_step = params.get("int_reset_step");
        share1_unit    = params.get("share1_unit");
        share1_offset  = params.get("share1_offset");
        share2_unit    = params.get("share2_unit");
        share2_offset  = params.get("share2_offset");
        nl_error1      = params.get("nl_error1");
        nl_error2      = params.get("nl_error2");
        ratio_unit     = params.get("ratio_unit");
        latch_offset   = params.get("latch_offset");
        latch_floor    = params.get("latch_floor");
        ready = 1'b1;
    end

    // sequencer
    logic       pga_rst, far_q, int_rst, freeze, swap, samp, nlinit, cr2rst, sh1, sh2, hold1, hold2, lclk, flen, cmp;
    logic [4:0] r2sh;
    logic [9:0] sel1, sel2;

    seq sequencer (.*);

    // the parameters hold for one range only
    always @(negedge int_rst)
        if (ready && far_q !== (range_far > 0.5))
            $fatal(1, "rolvad_model: FAR is %b, the parameters are for far = %0g", far_q, range_far);

    // PGA: first-order high-pass and low-pass edges around the mid-band gain, bilinear with
    // prewarping so both edges fall exactly at their frequencies
    real a_hp, a_lp, x, x_last = 0.0, hp = 0.0, hp_last = 0.0, lp = 0.0, vd = 0.0;

    initial begin
        wait (ready);
        a_hp = $tan(PI * pga_f_hp * STEP * 1e-9);
        a_lp = $tan(PI * pga_f_lp * STEP * 1e-9);
    end

    task automatic pga_step();
        x = inp - inn;
        if (pga_rst) begin
            hp = 0.0;
            lp = 0.0;
        end else begin
            hp = (x - x_last + (1.0 - a_hp) * hp) / (1.0 + a_hp);
            lp = (a_lp * (hp + hp_last) + (1.0 - a_lp) * lp) / (1.0 + a_lp);
        end
        hp_last = hp;
        x_last = x;
        vd = pga_gain * lp;
    endtask

    // squarer: weak-inversion pair less its replica, plus the zero-input residue
    real isq;

    function automatic real squarer(input real v);
        return 2.0 * sq_i0 * ($cosh(v / (2.0 * sq_n_ut)) - 1.0) + sq_residue;
    endfunction

    // integrator: current drawn from the summing node raises E; held at VREF in reset,
    // released with the reset switch's charge step, and held at E while frozen
    real e_int = 0.0, i_int = 0.0, t_last = 0.0;

    task automatic advance();
        if (!int_rst && !freeze) e_int += i_int * ($realtime - t_last) * 1e-9 / int_c;
        t_last = $realtime;
        e = e_int;
    endtask

    always @(posedge freeze) advance();

    always @(posedge int_rst) begin
        advance();
        e_int = 0.0;
        e = 0.0;
    end

    always @(negedge int_rst) begin
        advance();
        e_int = int_reset_step;
        e = e_int;
    end

    // steps lie half a step off the clock edges, so no switch moves at a step
    initial begin
        wait (ready);
        #(STEP / 2);
        forever begin
            advance();
            pga_step();
            isq = squarer(vd);
            i_int = isq + int_leak;
            #(STEP);
        end
    end

    // decision core
    rolvad_core core (
        .e, .samp, .nlinit, .sh1, .sh2, .sel1, .sel2, .r2sh, .lclk, .flen, .cmp, .nl,
        .share1_unit, .share1_offset, .share2_unit, .share2_offset, .nl_error1, .nl_error2,
        .ratio_unit, .latch_offset, .latch_floor
    );

endmodule

// parameter file: lines of name and value, '#' starts a comment line
module rolvad_params;

    localparam int COUNT = 19;

    string names[COUNT] = '{
        "far", "pga_gain", "pga_f_hp", "pga_f_lp", "sq_i0", "sq_n_ut", "sq_residue",
        "int_c", "int_leak", "int_reset_step", "share1_unit", "share1_offset", "share2_unit",
        "share2_offset", "nl_error1", "nl_error2", "ratio_unit", "latch_offset", "latch_floor"
    };
    real values[COUNT];
    bit  found[COUNT];
    string file;

    function automatic int index_of(input string name);
        for (int k = 0; k < COUNT; k++) if (names[k] == name) return k;
        return -1;
    endfunction

    task automatic load();
        int    fd, count, k, number;
        string line, name, rest;
        real   value;

        if (!$value$plusargs("params=%s", file)) $fatal(1, "rolvad_model: no +params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "rolvad_model: cannot read %s", file);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "rolvad_model: %s line %0d is not 'name value'", file, number);
            k = index_of(name);
            if (k < 0) $fatal(1, "rolvad_model: %s line %0d: unknown parameter %s", file, number, name);
            if (found[k]) $fatal(1, "rolvad_model: %s gives %s twice", file, name);
            values[k] = value;
            found[k] = 1'b1;
        end
        $fclose(fd);
        for (k = 0; k < COUNT; k++)
            if (!found[k]) $fatal(1, "rolvad_model: %s has no %s", file, names[k]);
    endtask

    function automatic real get(input string name);
        int k;
        k = index_of(name);
        if (k < 0 || !found[k]) $fatal(1, "rolvad_model: parameter %s was not read", name);
        return values[k];
    endfunction

endmodule
