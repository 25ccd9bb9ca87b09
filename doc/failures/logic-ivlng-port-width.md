# d_cosim with Icarus hangs on a port wider than 32 bits

The first cosim wrapper put all 33 outputs of sar_logic in one vector (`out[32:0]`). ngspice then never left the first time point: a bare bridge deck (a scratch deck, not kept) ran ten minutes at "Reference value 0" and had to be killed. The Icarus shim (ivlng.so, ivlng.vpi) keeps each Verilog port in a single 32-bit value word, and its output loop never ends when a port has more bits than that. A sweep of one output vector of W bits hung for every W from 33 up, while 32 and less ran.

The fix is to split the outputs into two vectors of at most 32 bits, `drive[21:0]` and `result[10:0]` in benches/sar_cosim.sv. Icarus maps several ports in declaration order and the first node of each to the most significant bit, which a probe deck confirmed. Keep every port of a d_cosim module at 32 bits or less.
