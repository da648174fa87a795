`timescale 1ns / 1ps

module rolvad_run;

    localparam real STEP = 15625.0;     // ns, the model's own step
    localparam time HALF = 250us;

    real        inp = 0.0, inn = 0.0, e, nl;
    logic       clk = 1'b0, rstn = 1'b0, far = 1'b0, flag;
    logic [3:0] b1 = 4'd9, b2 = 4'd0;
    logic [4:0] th = 5'd8;

    rolvad_model dut (.*);

    always #HALF clk = ~clk;

    // input samples, one differential voltage a line
    real   samples[$];
    real   fs = 16000.0;
    int    frames;

    task automatic read_input();
        string file, line, token, rest;
        int    fd, count, number;
        real   value;

        if (!$value$plusargs("input=%s", file)) $fatal(1, "rolvad_run: no +input=FILE");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "rolvad_run: cannot read %s", file);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            token = "";
            rest = "";
            if ($sscanf(line, "%s", token) <= 0 || token.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%f %s", value, rest);
            if (count != 1) $fatal(1, "rolvad_run: %s line %0d is not one voltage", file, number);
            samples.push_back(value);
        end
        $fclose(fd);
        if (samples.size() < 2) $fatal(1, "rolvad_run: %s holds fewer than two samples", file);
    endtask

    // settings
    initial begin
        int value;
        read_input();
        if ($value$plusargs("fs=%f", fs) && fs <= 0.0) $fatal(1, "rolvad_run: +fs must be positive");
        if ($value$plusargs("far=%d", value)) far = value != 0;
        else if ($test$plusargs("far")) far = 1'b1;
        if ($value$plusargs("b1=%d", value)) b1 = value;
        if ($value$plusargs("b2=%d", value)) b2 = value;
        if ($value$plusargs("th=%d", value)) th = value;
        if (!$value$plusargs("frames=%d", frames) || frames < 1) $fatal(1, "rolvad_run: no +frames=N");
    end

    // input linearly interpolated onto the model's step, held at the last sample after the end
    real last_time;

    initial begin
        int  index;
        real position, fraction;
        #1;
        last_time = (samples.size() - 1) / fs;
        forever begin
            position = $realtime * 1e-9 * fs;
            index = $rtoi(position);
            if (index >= samples.size() - 1) begin
                inp = samples[samples.size() - 1] / 2.0;
            end else begin
                fraction = position - index;
                inp = (samples[index] + fraction * (samples[index + 1] - samples[index])) / 2.0;
            end
            inn = -inp;
            #(STEP);
        end
    end

    // reset, then one line a frame; a frame's flag shows once the next frame has begun
    initial begin
        real energy;
        #600us;
        rstn = 1'b1;
        for (int k = 0; k < frames; k++) begin
            @(negedge dut.samp);
            #1us;
            if ($realtime * 1e-9 > last_time)
                $fatal(1, "rolvad_run: the input ends at %.6f s, before E of frame %0d is taken", last_time, k);
            energy = dut.core.sampled;
            @(posedge dut.int_rst);
            #10us;
            $display("frame %0d e=%.6e nl=%.6e flag=%b", k, energy, nl, flag);
        end
        $finish;
    end

endmodule
