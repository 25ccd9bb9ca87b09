# Model testbench: a gate-level netlist gave every code one conversion late

The power bench simulates the routed netlist of the SAR logic around the model, and compares its codes with those of the RTL. The codes that benches/model_tb.sv wrote from the gate-level run started with 512, the reset value, and then followed the RTL's codes one conversion late.

The testbench wrote data at the rising edge of valid. In the RTL, data and valid take their new values in the same non-blocking update, so data is ready when the write runs. In the gate-level run every flop switches one unit delay after the clock, data and valid change in the same time step, and the write read data before its flops had switched.

The fix writes the code at the falling edge of clk while valid is high, in the middle of the valid cycle, where both the RTL and a netlist with delays have settled. The RTL's codes are unchanged by it.
