// Reset test: sar_logic from unknown flops through reset and the first conversions
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 192.3;
    localparam real HALF = PERIOD / 2.0;
    localparam int CYCLES = 13;
    localparam realtime DECISION_DELAY = 5.0;

    // rst_n starts unknown as at power-up, and no flop of sar_logic has an
    // initializer, so every one of them starts at X
    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic cmp = 1'bx;
    logic sample, cmp_clk, valid;
    logic [9:0] dac_p, dac_n, data;

    sar_logic dut (.*);

    always #(HALF) clk = ~clk;

    int checks = 0;
    int unknowns = 0;
    int state_errors = 0;

    task automatic fail(inout int count, input string message);
        count++;
        $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    // reduction XOR is X whenever any bit is X or Z
    function automatic bit unknown_outputs();
        return (^{sample, cmp_clk, dac_p, dac_n, data, valid}) === 1'bx;
    endfunction

    // every output 1 ns after each clock edge, from just after the first reset on
    bit watching = 1'b0;

    always @(clk) begin
        #1;
        if (watching) begin
            checks++;
            if (unknown_outputs())
                fail(unknowns, $sformatf("unknown output: sample %b cmp_clk %b dac_p %b dac_n %b data %b valid %b",
                                         sample, cmp_clk, dac_p, dac_n, data, valid));
        end
    end

    task automatic check_reset_state(input string when);
        if (sample !== 1'b0 || cmp_clk !== 1'b0 || valid !== 1'b0)
            fail(state_errors, $sformatf("sample %b, cmp_clk %b, valid %b %s", sample, cmp_clk, valid, when));
        if (dac_n !== 10'd512 || dac_p !== 10'd511)
            fail(state_errors, $sformatf("dac_n %b, dac_p %b %s", dac_n, dac_p, when));
        if (dut.cycle !== 4'd12)
            fail(state_errors, $sformatf("cycle counter %b %s", dut.cycle, when));
    endtask

    // Hold reset for some cycles while cmp runs through X, 0, 1 and Z, then
    // release it in a low half with cmp unknown, as the latch is until its
    // first decision.
    task automatic reset_for(input int cycles);
        logic [3:0] levels = 4'bx01z;
        rst_n = 1'b0;
        watching = 1'b1;
        #1;
        check_reset_state("just after reset");
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            cmp = levels[cycle % 4];
            #2;
            check_reset_state("during reset");
            @(posedge clk);
            #2;
            check_reset_state("during reset");
        end
        @(negedge clk);
        cmp = 1'bx;
        #(HALF / 2.0);
        rst_n = 1'b1;
    endtask

    // Decisions from a fixed-seed stream. With q = 1 keeping the trial bit,
    // the code is the ten decisions read most significant first.
    integer seed = 7;
    logic [9:0] decided = 10'd0;

    always @(posedge cmp_clk) begin
        #(DECISION_DELAY);
        cmp = $random(seed) & 1;
        decided = {decided[8:0], cmp};
    end

    // The first rising edge after release must start cycle 0, and valid
    // may only rise at the end of a conversion that sampled after release:
    // edge 14, 27 and so on, counting that first edge as 1.
    int edges = 0;
    int conversions = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges = 0;
        end else if (rst_n === 1'b1) begin
            edges++;
            #1;
            if (edges == 1 && sample !== 1'b1)
                fail(state_errors, $sformatf("sample %b at the first edge after release", sample));
            if (valid !== (edges >= 14 && (edges - 1) % CYCLES == 0))
                fail(state_errors, $sformatf("valid %b at edge %0d after release", valid, edges));
            if (valid === 1'b1) begin
                conversions++;
                if (data !== decided)
                    fail(state_errors, $sformatf("data %0d after decisions %b", data, decided));
            end
        end
    end

    initial begin
        repeat (3) @(posedge clk);
        #2;
        if (sample !== 1'bx || dac_n !== 10'bx || dac_p !== 10'bx || data !== 10'bx || dut.cycle !== 4'bx)
            $fatal(1, "reset_tb: state is known before reset, so the test cannot show that reset sets it");

        // first reset from unknown flops, asserted in a high half
        #(HALF / 3.0);
        reset_for(6);
        repeat (4 * CYCLES + 2) @(posedge clk);

        // second reset in the middle of a conversion, after its fourth decision
        @(negedge sample);
        repeat (4) @(posedge clk);
        #(HALF / 2.0);
        reset_for(3);
        repeat (3 * CYCLES + 2) @(posedge clk);

        if (conversions != 7)
            fail(state_errors, $sformatf("%0d conversions after the two releases, not 7", conversions));
        $display("summary checks %0d unknown_outputs %0d state_errors %0d", checks, unknowns, state_errors);
        $finish;
    end

    initial begin
        #(200 * CYCLES * PERIOD);
        $fatal(1, "reset_tb: timed out");
    end

endmodule
