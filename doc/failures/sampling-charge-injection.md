# Sampling switch: charge injection set the third harmonic

The first cut of the bootstrap switch used a 4 um main device, which gave about 300 Ohm at ss_cold. Its pedestal (the held top plate less the source, 10 to 19 ns after the sampling instant) ran from -5.9 mV to -7.6 mV across the 0 to 1.2 V input at ff_hot, with a bow near the bottom of the range that comes from the body effect on the switch threshold. Fitting that curve and taking its odd part for a differential -1 dBFS sine gave a third harmonic of -63 dB at ff_hot and -69 dB at ss_cold, which uses more than the whole 70 dB distortion allowance. The runs were scratch pedestal scans of 13 DC levels each at reltol 1e-5, which are not kept.

The channel charge scales with the width, while the on-resistance only had to stay under 1 kOhm. Scans at 4, 2.4, 2 and 1.5 um gave -63, -71, -75 and -80 dB at ff_hot, and 1.5 um went over 1 kOhm at the top of the range. We took 2.2 um, which gives 835 Ohm at 1.2 V at ss_cold and a third harmonic near -71 dB at the worst corner. The ss_cold figure barely moves with the width, so a further gain there needs another cure (a dummy half switch or a bulk that follows the input), not a narrower device.
