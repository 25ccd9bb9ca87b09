// Conversion sequence checker for sar_logic, shared by the Icarus testbenches
`timescale 1ns / 1ps

module sar_sequence #(
    parameter real PERIOD = 192.3
) (
    input logic       clk,
    input logic       rst_n,
    input logic       sample,
    input logic       cmp_clk,
    input logic [9:0] dac_p,
    input logic [9:0] dac_n,
    input logic [9:0] data,
    input logic       valid
);

    localparam real HALF = PERIOD / 2.0;
    localparam real SLACK = 0.01;
    localparam int CYCLES = 13;
    localparam int DECISIONS = 10;

    int errors = 0;

    task automatic fail(input string message);
        errors++;
        $display("error at %0.3f ns: sequence: %s", $realtime, message);
    endtask

    // phase counts clock cycles from the first rising edge after reset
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

    // Reduction XOR is X whenever any bit is X or Z. Icarus's $isunknown is
    // wrong on concatenations wider than 32 bits.
    function automatic bit unknown_outputs();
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
        if (rst_n === 1'b1 && ($realtime - pulse_rise < HALF - SLACK || $realtime - pulse_rise > HALF + SLACK))
            fail($sformatf("cmp_clk pulse of %0.3f ns", $realtime - pulse_rise));
    end

    always @(posedge sample) begin
        sample_rise = $realtime;
        if (converted && pulses != DECISIONS)
            fail($sformatf("%0d cmp_clk pulses in a conversion", pulses));
        pulses = 0;
    end

    always @(negedge sample) begin
        if (rst_n === 1'b1 && ($realtime - sample_rise < 3 * PERIOD - SLACK || $realtime - sample_rise > 3 * PERIOD + SLACK))
            fail($sformatf("sample high for %0.3f ns", $realtime - sample_rise));
    end

    always @(posedge valid) valid_rise = $realtime;

    always @(negedge valid) begin
        if (rst_n === 1'b1 && ($realtime - valid_rise < PERIOD - SLACK || $realtime - valid_rise > PERIOD + SLACK))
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

endmodule
