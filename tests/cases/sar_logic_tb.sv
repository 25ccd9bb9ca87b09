// Self-checking testbench for sar_logic with an ideal comparator and DAC
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD = 192.3;
    localparam real HALF = PERIOD / 2.0;
    localparam real LSB = 2.4 / 1024.0;
    localparam int CYCLES = 13;
    localparam int DECISIONS = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'b0;
    logic sample, cmp_clk, valid;
    logic [9:0] dac_p, dac_n, data;

    sar_logic dut (.*);

    always #(HALF) clk = ~clk;

    int errors = 0;
    int conversions = 0;

    task automatic fail(input string message);
        errors++;
        $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    // input stimulus and ideal track and hold
    real stimulus = 0.0;
    real held = 0.0;
    real held_queue[$];

    always @(negedge sample) begin
        held = stimulus;
        held_queue.push_back(held);
    end

    // Ideal comparator, latched like the SR latch. The DAC is read from dac_n
    // only, with the plan's residue, and the threshold sits half an LSB low so
    // that the ideal code is 512 + round(vin / LSB).
    always @(posedge cmp_clk) begin
        #2;
        cmp = (held - ($itor(dac_n) - 512.0) * LSB) > -LSB / 2.0;
    end

    // results
    always @(posedge valid) begin
        #1;
        if (held_queue.size() == 0) begin
            fail("valid without a sampled input");
        end else begin
            conversions++;
            $display("conversion %0d vin_uv %0.3f code %0d", conversions, held_queue.pop_front() * 1.0e6, data);
        end
    end

    // sequence checker: phase counts clock cycles from the first rising edge after reset
    int phase = -1;
    bit running = 1'b0;
    bit converted = 1'b0;
    int pulses = 0;
    realtime sample_rise = 0, valid_rise = 0, pulse_rise = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            converted <= 1'b0;
            phase <= -1;
        end else if (!running) begin
            running <= 1'b1;
            phase <= 0;
        end else begin
            if (phase == CYCLES - 1)
                converted <= 1'b1;
            phase <= (phase + 1) % CYCLES;
        end
    end

    function automatic bit unknown_outputs();
        // reduction XOR is X whenever any bit is X or Z
        return (^{sample, cmp_clk, dac_p, dac_n, data, valid}) === 1'bx;
    endfunction

    // mid-cycle checks, with the gated clock given time to rise
    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1 && running) begin
            if (unknown_outputs())
                fail("X or Z on an output");
            if (sample !== (phase <= 2))
                fail($sformatf("sample is %b in cycle %0d", sample, phase));
            if (cmp_clk !== (phase >= 3))
                fail($sformatf("cmp_clk is %b in the low half of cycle %0d", cmp_clk, phase));
            if (valid !== (phase == 0 && converted))
                fail($sformatf("valid is %b in cycle %0d", valid, phase));
            if (dac_p !== ~dac_n)
                fail($sformatf("dac_p %b is not the complement of dac_n %b", dac_p, dac_n));
            if (phase <= 3 && dac_n !== 10'd512)
                fail($sformatf("dac_n is %0d in cycle %0d, not the preset", dac_n, phase));
        end
    end

    always @(posedge clk) begin
        #1;
        if (cmp_clk !== 1'b0)
            fail("cmp_clk high while clk is high");
    end

    // pulse shapes
    always @(posedge cmp_clk) begin
        pulse_rise = $realtime;
        pulses++;
        if (clk !== 1'b0)
            fail("cmp_clk rose while clk is high");
        if (sample !== 1'b0)
            fail("cmp_clk rose while sampling");
    end

    always @(negedge cmp_clk) begin
        if (rst_n === 1'b1 && ($realtime - pulse_rise < HALF - 0.01 || $realtime - pulse_rise > HALF + 0.01))
            fail($sformatf("cmp_clk pulse of %0.3f ns", $realtime - pulse_rise));
    end

    always @(posedge sample) begin
        sample_rise = $realtime;
        if (converted && pulses != DECISIONS)
            fail($sformatf("%0d cmp_clk pulses in a conversion", pulses));
        pulses = 0;
    end

    always @(negedge sample) begin
        if (rst_n === 1'b1 && ($realtime - sample_rise < 3 * PERIOD - 0.01 || $realtime - sample_rise > 3 * PERIOD + 0.01))
            fail($sformatf("sample high for %0.3f ns", $realtime - sample_rise));
    end

    always @(posedge valid) valid_rise = $realtime;

    always @(negedge valid) begin
        if (rst_n === 1'b1 && ($realtime - valid_rise < PERIOD - 0.01 || $realtime - valid_rise > PERIOD + 0.01))
            fail($sformatf("valid high for %0.3f ns", $realtime - valid_rise));
    end

    // DAC and result change only on the rising edge
    always @(dac_n or dac_p) begin
        if (rst_n === 1'b1 && clk !== 1'b1)
            fail("DAC changed while clk is low");
    end

    always @(data) begin
        if (rst_n === 1'b1 && $realtime > 0 && !(clk === 1'b1 && valid === 1'b1))
            fail("data changed without valid");
    end

    task automatic check_reset_state(input string when);
        if (unknown_outputs())
            fail({"X or Z on an output ", when});
        if (sample !== 1'b0 || cmp_clk !== 1'b0 || valid !== 1'b0)
            fail($sformatf("sample %b, cmp_clk %b, valid %b %s", sample, cmp_clk, valid, when));
        if (dac_n !== 10'd512 || dac_p !== 10'd511)
            fail($sformatf("dac_n %0d, dac_p %0d %s", dac_n, dac_p, when));
    endtask

    // Hold reset for a few cycles with the clock running, then release it in a
    // low half. The first rising edge must start cycle 0 and flag nothing.
    task automatic reset_for(input int cycles);
        rst_n = 1'b0;
        #1;
        check_reset_state("just after reset");
        repeat (cycles) begin
            @(negedge clk);
            #2;
            check_reset_state("during reset");
        end
        held_queue.delete();
        #(HALF / 2);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        if (sample !== 1'b1 || valid !== 1'b0)
            fail($sformatf("first edge after reset gives sample %b, valid %b", sample, valid));
    endtask

    // one conversion per input, each set while sample is high
    task automatic convert(input real vin);
        stimulus = vin;
        @(negedge sample);
        @(posedge valid);
        #2;
    endtask

    initial begin
        #10;
        if (!unknown_outputs())
            $display("note: outputs were known before reset");
        reset_for(5);

        // known answers
        convert(0.0);
        convert(0.3);
        convert(-0.3);
        convert(1.19);
        convert(-1.19);
        convert(1.2);
        convert(-1.2);
        convert(1.5);
        convert(-1.5);

        // every code, approached from both sides
        for (int code = 0; code < 1024; code++) begin
            convert((code - 512 + 0.3) * LSB);
            convert((code - 512 - 0.3) * LSB);
        end

        // reset in the middle of a decision, then a full conversion
        stimulus = 0.3;
        @(negedge sample);
        repeat (4) @(posedge clk);
        @(negedge clk);
        #10;
        reset_for(3);
        convert(0.3);

        // reset while valid is high
        stimulus = -0.3;
        @(posedge valid);
        #20;
        reset_for(2);
        convert(-0.3);

        repeat (3) @(posedge clk);
        $display("summary conversions %0d errors %0d", conversions, errors);
        $finish;
    end

    initial begin
        #(3000 * CYCLES * PERIOD);
        $display("error: testbench timed out");
        $finish;
    end

endmodule
