// Self-checking testbench for sar_logic with an ideal comparator and DAC
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD = 192.3;
    localparam real HALF = PERIOD / 2.0;
    localparam real LSB = 2.4 / 1024.0;
    localparam int CYCLES = 13;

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

    // sequence, pulse shapes and unknown outputs
    sar_sequence #(.PERIOD(PERIOD)) sequencing (.*);

    task automatic check_reset_state(input string when);
        if (sequencing.unknown_outputs())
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
        if (!sequencing.unknown_outputs())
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
        $display("summary conversions %0d errors %0d", conversions, errors + sequencing.errors);
        $finish;
    end

    initial begin
        #(3000 * CYCLES * PERIOD);
        $display("error: testbench timed out");
        $finish;
    end

endmodule
