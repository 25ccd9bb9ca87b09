// Self-checking bench: sar_logic around the nominal real-number model
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 192.3;
    localparam real HALF = PERIOD / 2.0;
    localparam real CENTER = 0.6;
    localparam real LSB = 2.4 / 1024.0;
    localparam int CYCLES = 13;

    // Ramp from 10 mV below negative full scale to 10 mV above positive full
    // scale, a fifth of an LSB a conversion, started off the LSB grid
    localparam real RAMP_START = -1.21;
    localparam real RAMP_STEP = LSB / 5.0;
    localparam int RAMP_POINTS = 5164;
    localparam real RAMP_OFFSET = 0.37;

    // An input within 1 nV of a decision threshold may give either code. The
    // model and this bench sum the same reals in a different order, which can
    // move a threshold by a few 1e-16 V, and 1 nV covers that with room.
    localparam real GUARD = 1.0e-9;
    localparam real NEAR = 1.0e-7;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp, sample, cmp_clk, valid;
    logic [9:0] dac_p, dac_n, data;
    real inp = CENTER, inn = CENTER;
    real vdd = 1.8, vref = 1.2, vss = 0.0;

    sar_logic dut (.*);
    kotrel_model analog (.*);
    sar_sequence #(.PERIOD(PERIOD)) sequencing (.*);

    always #(HALF) clk = ~clk;

    int wrong_codes = 0;
    int unexpected = 0;
    int missing = 0;
    int unreached = 0;
    int guarded = 0;
    int conversions = 0;

    task automatic fail(inout int count, input string message);
        count++;
        $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    // Model step and threshold placement, from the model's own parameters.
    // With binary bits on each side, trial code R moves the residue by
    // -(R - 512) * step, so code c is reached once x - offset exceeds
    // (c - 512) * step.
    real step;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic model_step;
        real total_p, total_n;
        if (analog.sampling_noise != 0.0 || analog.comparator_noise != 0.0)
            $fatal(1, "logic_tb: the model's noise must be off");
        if (analog.mismatch_seed != 0 && analog.mim_sigma != 0.0)
            $fatal(1, "logic_tb: the model's mismatch must be off");
        if (analog.gain != 1.0 || analog.cubic != 0.0 || analog.quintic != 0.0)
            $fatal(1, "logic_tb: the model's track and hold must be ideal");
        total_p = analog.dummy_p + analog.parasitic_p;
        total_n = analog.dummy_n + analog.parasitic_n;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if (magnitude(analog.cap_p[bit_index] - analog.cap_p[0] * (1 << bit_index)) > 1e-9 * analog.cap_p[bit_index]
                || magnitude(analog.cap_n[bit_index] - analog.cap_n[0] * (1 << bit_index)) > 1e-9 * analog.cap_n[bit_index])
                $fatal(1, "logic_tb: bit %0d of the model is not binary", bit_index);
            total_p = total_p + analog.cap_p[bit_index];
            total_n = total_n + analog.cap_n[bit_index];
        end
        step = (vref - vss) * (analog.cap_p[0] / total_p + analog.cap_n[0] / total_n);
    endtask

    function automatic real threshold_of(input int code);
        return (code - 512) * step + analog.comparator_offset;
    endfunction

    // Exactly on a threshold the comparator sees zero and clears the bit,
    // hence the ceiling.
    function automatic int expected_code(input real x);
        int code;
        code = $rtoi($ceil((x - analog.comparator_offset) / step)) + 511;
        return code < 0 ? 0 : (code > 1023 ? 1023 : code);
    endfunction

    // the code just above the threshold within GUARD of x, or -1
    function automatic int near_threshold(input real x);
        real nearest;
        nearest = $floor((x - analog.comparator_offset) / step + 0.5);
        if (magnitude(x - threshold_of($rtoi(nearest) + 512)) < GUARD && nearest >= -511.0 && nearest <= 511.0)
            return $rtoi(nearest) + 512;
        return -1;
    endfunction

    // inputs of the conversions in flight
    real sampled [$];
    bit  ramp_sampled [$];
    bit  reached [1024];
    bit  in_ramp = 1'b0;

    bit recording = 1'b1;

    always @(negedge sample) begin
        if (rst_n === 1'b1 && recording) begin
            sampled.push_back(inp - inn);
            ramp_sampled.push_back(in_ramp);
        end
    end

    always @(posedge valid) begin
        real x;
        int expected, threshold;
        bit from_ramp;
        #1;
        if (sampled.size() == 0) begin
            fail(unexpected, $sformatf("valid with code %0d for no sampled conversion", data));
        end else begin
            x = sampled.pop_front();
            from_ramp = ramp_sampled.pop_front();
            conversions++;
            expected = expected_code(x);
            threshold = near_threshold(x);
            if (threshold >= 0 && (data === threshold || data === threshold - 1)) begin
                guarded++;
            end else if (data !== expected) begin
                fail(wrong_codes, $sformatf("input %0.9f V gives code %0d, not %0d", x, data, expected));
            end else if (from_ramp) begin
                reached[data] = 1'b1;
            end
            if ((x >= 1.2 && data !== 10'd1023) || (x <= -1.2 && data !== 10'd0))
                fail(wrong_codes, $sformatf("overrange input %0.3f V gives code %0d", x, data));
        end
    end

    // Each input is set while the top plates track, at the rising edge of sample.
    task automatic convert(input real x);
        @(posedge sample);
        #1;
        inp = CENTER + x / 2.0;
        inn = CENTER - x / 2.0;
    endtask

    // Hold reset with the clock running and release it in a low half.
    task automatic reset_for(input int cycles);
        rst_n = 1'b0;
        sampled.delete();
        ramp_sampled.delete();
        repeat (cycles) @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;
    endtask

    int thresholds [7] = '{1, 256, 511, 512, 513, 768, 1023};

    initial begin
        #1;
        model_step();
        repeat (4) @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;

        // full scale and overrange in both signs
        convert(1.2);
        convert(-1.2);
        convert(1.3);
        convert(-1.3);
        convert(2.0);
        convert(-2.0);

        // 0.1 uV either side of a few thresholds, and one right on a threshold
        foreach (thresholds[index]) begin
            convert(threshold_of(thresholds[index]) - NEAR);
            convert(threshold_of(thresholds[index]) + NEAR);
        end
        convert(threshold_of(700));

        in_ramp = 1'b1;
        for (int point = 0; point < RAMP_POINTS; point++)
            convert(RAMP_START + (point + RAMP_OFFSET) * RAMP_STEP);
        in_ramp = 1'b0;

        // Reset after the fifth decision of a conversion at +0.3 V. The aborted
        // conversion must flag nothing, and the next ones must be right.
        convert(0.3);
        @(negedge sample);
        repeat (5) @(negedge clk);
        #10;
        reset_for(3);
        convert(-0.45);
        convert(0.77);

        // reset while sampling
        convert(-0.6);
        @(negedge clk);
        reset_for(2);
        convert(0.151);
        convert(-1.0);

        // let the last conversion finish
        @(posedge sample);
        recording = 1'b0;
        repeat (3) @(posedge clk);
        foreach (sampled[index])
            fail(missing, $sformatf("no valid for the conversion of %0.6f V", sampled[index]));
        for (int code = 0; code < 1024; code++)
            if (!reached[code])
                fail(unreached, $sformatf("the ramp never gave code %0d", code));

        $display("model step_uv %0.4f gain %0.6f", step * 1.0e6, LSB / step);
        $display("summary conversions %0d wrong_codes %0d sequence_errors %0d missing %0d unreached %0d guarded %0d",
                 conversions, wrong_codes, sequencing.errors + unexpected, missing, unreached, guarded);
        $finish;
    end

    initial begin
        #((RAMP_POINTS + 100) * CYCLES * PERIOD);
        $fatal(1, "logic_tb: timed out");
    end

endmodule
