# Comparator benches: timestep too small at the cmp_clk edges under mismatch

The first offset and decision runs at 40 samples (`signoff sim signoff/kotrel.toml offset --corner tt --samples 40`, and decision at ss_cold) lost 31 and 30 of their runs to "Timestep too small ... trouble with node vclk#branch" at an edge of the clock pulse, in the transients that cross a falling or second rising edge of cmp_clk. The short bisection transients, which end before the falling edge, never failed, and a nominal run passed.

The circuit was not at fault. ngspice took its maximum step from the 20 ps print step, and the clock source through 50 Ohm into the kit buffer could not find a step at the edge. Giving those transients a 100 ps maximum step (`tran 20p 210n 0 100p`) let every run finish. The offsets from the failed runs had already printed and gave the same 5.8 mV sigma.
