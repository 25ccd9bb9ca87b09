# wrdata needs bus node names in quotes

The first smoke run of tests/cases/sar_cosim_smoke.sp ended with "Error: no such vector dac_n" and wrote no levels.txt. In the .control language `dac_n[9]` reads as element 9 of a vector named dac_n, so a node whose name holds brackets must be quoted, as `wrdata levels.txt "dac_n[9]"` (or `v("dac_n[9]")` in an expression). `save dac_n[9]` on its own is accepted unquoted.
