# Whole-ADC bench: wrong decisions from a coarse time step

The first runs of the adc bench at tt (`signoff sim signoff/kotrel.toml adc --corner tt`, with `tran 0.2n` and then `tran 1n`) converted, but read code_error_lsb = 2.61 and 2.71. Saving the top plates and the decisions showed the comparator deciding + with top_p 5.6 mV below top_n, in a conversion where every other decision was right, so the codes were off by up to 3 LSB with no noise in the run.

The comparator was not at fault. The cmp_clk edge reaches the macro from an XSPICE bridge through a kit buffer, and an event-driven edge gives ngspice no breakpoint. Its first step after the edge was 440 ps long and crossed the start of regeneration. On its own bench with a pulse clock, the same comparator decided right with 0.1 ns and 0.5 ns maximum steps and wrongly with 1 ns, and a 20 us run of the ADC with a 0.1 ns maximum step decided right every time, with the few misses within the comparator's own +0.6 mV offset. That run took 7 minutes for 8 conversions.

The fix keeps the 1 ns maximum step and adds a bench-only PWL source, on a node of its own, whose corners put time points 47 ps apart through the first 6 ns of every decision and 19 ps apart through every sampling edge. The codes then equal those of the 0.1 ns run, and 20 us take under 3 minutes.

The first grid used round spacings (50 ps and 20 ps, printed to 10 ps). ngspice stopped at 20.29 us with "Timestep too small, timestep = 1.25e-21, trouble with node vlogic#branch", because a grid corner met a bridge event 0.2 ns after a clock crossing. `.option minbreak=1e-13` did not help. Spacings of 47 ps and 19 ps, 3 ps off the clock edges and printed to 1 fs, share no multiple with the bridges' 0.1 ns delays, and the run went through.
