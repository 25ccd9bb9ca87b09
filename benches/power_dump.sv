// Switching activity and codes of the logic in model_tb, for the power bench
`timescale 1ns / 1ps

module power_dump;

    string vcd_path, codes_path;
    integer codes_file;

    initial begin
        if (!$value$plusargs("logic_codes=%s", codes_path))
            $fatal(1, "power_dump: needs +logic_codes");
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "power_dump: cannot write %s", codes_path);
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, model_tb.logic_core);
        end
    end

    // Read valid and data as the next rising edge finds them. The RTL and the
    // routed netlist, whose flops switch 1 ns after the edge, then agree, where
    // a read on valid's own edge can see data from the previous conversion.
    always @(posedge model_tb.clk)
        if (model_tb.valid === 1'b1) begin
            $fdisplay(codes_file, "%0d", model_tb.data);
            $fflush(codes_file);
        end

endmodule
