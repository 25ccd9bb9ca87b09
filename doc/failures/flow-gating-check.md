# Flow: no clock gating check on cmp_clk's gate

The first sign-off timing of the routed logic (flow/sta.tcl on the flow's final layout at ss_n40C_1v44) reported no path at all to the enable pin of the gate that makes cmp_clk (a nor2 of clk and ~enable), and `report_checks -through` that pin found only an unconstrained path to the cmp_clk port. The enable that keeps cmp_clk free of glitches was therefore not timed, in the flow or at sign-off.

OpenSTA on this machine infers no clock gating check, with sta_gated_clock_checks_enabled at 1 and with or without set_clock_gating_check on the design, the clock or the instance. A five-cell netlist with an and2 and a nor2 behind a register gave the same: no gating path on either gate.

The fix writes the check out as two data checks from the gate's clock pin to its enable pin: setup against clk falling (the gate opens) and hold against clk rising (the gate closes). OpenSTA takes a data check as a zero-cycle check, so the first version compared a launch at one rising edge with the falling edge before it and read -98.3 ns of setup slack. `set_multicycle_path -setup 1` and `-hold -1` to the enable pin move the two checks to the falling edge after the launch and to the launching edge itself. The routed block then reads 94.1 ns of gating setup slack and 1.54 ns of gating hold slack at the slow corner, and 0.33 ns of gating hold slack at the fast one. The SDC finds the two pins by tracing each input of the gate back through buffers, since the resizer may swap a nor2's inputs.
