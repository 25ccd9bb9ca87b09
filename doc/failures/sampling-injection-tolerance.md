# Sampler bench: pedestal depends on the time step

In the first pedestal scans (tran 0.1n, then 0.05n, default tolerances) the held error at ff_hot with a 1.2 V input read -12.5 mV and then -8.6 mV, and the curve against input level was jagged, which made any third-harmonic fit meaningless. ngspice does not conserve charge closely at the default reltol across the fast gate edge of the switch.

With `.option reltol=1e-5` the pedestal reads -6.71 mV both at 0.05 ns and at 0.01 ns steps, and the scans come out smooth. benches/sampler.sp and the scratch scans now set reltol=1e-5. The full bench then takes about 23 s a corner.

A second trap in the same bench: the first track error (3.2 LSB at tt, `signoff sim signoff/kotrel.toml sampler --corner tt`) was taken at the 50 % point of the buffered sample, by which time the switch's own inverter has already started to pull the gate down. The sampling instant is now the 50 % point of the logic's edge, ahead of the buffer, and the pedestal is reported on its own.
