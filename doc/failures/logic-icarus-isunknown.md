# Icarus $isunknown is wrong on a concatenation wider than 32 bits

The first run of tests/cases/sar_logic_tb.sv reported "X or Z on an output" at every check, although every output was known. Icarus 13 returns 1 from `$isunknown({...})` when the concatenation is wider than 32 bits, even with no X or Z in it: a small probe gave 0 for 31 and 32 bits and 1 for 33. The outputs of sar_logic add up to 33 bits.

The testbench now uses a reduction XOR instead, `(^{sample, cmp_clk, dac_p, dac_n, data, valid}) === 1'bx`, which is X whenever any bit is X or Z.
