// sar_logic for ngspice's d_cosim with Icarus (simulation="ivlng")
`timescale 1ns / 1ps

// The Icarus shim keeps each port in one 32-bit word and hangs on a wider
// one, so the 33 outputs go out as two vectors in declaration order. Nodes
// map first node to the most significant bit.
module sar_cosim (
    input  logic [2:0]  in,      // clk rst_n cmp
    output logic [21:0] drive,   // sample cmp_clk dac_p[9:0] dac_n[9:0]
    output logic [10:0] result   // data[9:0] valid
);

    sar_logic logic_core (
        .clk(in[2]),
        .rst_n(in[1]),
        .cmp(in[0]),
        .sample(drive[21]),
        .cmp_clk(drive[20]),
        .dac_p(drive[19:10]),
        .dac_n(drive[9:0]),
        .data(result[10:1]),
        .valid(result[0])
    );

endmodule
