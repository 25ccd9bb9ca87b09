Noise budget
============

The pickup coil (7.7 uH, 1276 Ohm) has a thermal noise density of 4.6 nV/rtHz.
In the 100 Hz tracking band that is 46 nV rms, and the 60 dB amplifier puts
46 uV rms of it at the ADC input. The coil is meant to stay the channel's
floor, so the ADC's own noise in that band must be well below 46 uV. We aim at
22 uV, which raises the floor by 0.9 dB (46 uV and 22 uV add to 51 uV). The
specification's noise row allows 30 uV.

The table is tabled from the specification's figures before any sizing. Every
entry is differential and referred to the input. White noise spread over the
200 kHz Nyquist band of a 400 kS/s converter puts 100/200000 of its power, or
2.24 % of its rms, into a 100 Hz band, which gives the right-hand column.

=============================================  ====================  =================
Source                                         Per sample (mV rms)   In 100 Hz (uV rms)
=============================================  ====================  =================
Quantization, LSB/sqrt(12) with 2.34 mV LSB    0.677                 15.1
Comparator, .noise estimate                    0.700                 15.7
Sampling, sqrt(2kT/C), 2.0 pF a side at 70 C   0.069                 1.5
Reference, drivers and switch                  0.100                 2.2
Total (root sum of squares)                    0.98                  21.9
=============================================  ====================  =================

The comparator line is what sizes the comparator. Its input pair and the
first-stage load capacitance are chosen so that the .noise estimate stays at or
below 0.7 mV at every corner. The estimate must also stay at 0.5 mV or more at
the quietest corner, because the comparator's noise is the only dither the
quantizer gets, and a tone close to a submultiple of the sample rate then
folds quantizer harmonics into the band (see the design review table, R5).

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. The comparator figure is therefore an estimate. The first stage
is biased at its mid-integration operating point, .noise gives the
input-referred white density there, and the density is integrated over the
integrator's noise bandwidth 1/(2 T), where T is the integration time read from
a short transient (benches/comparator_noise.sp).

With a -1 dBFS sine (0.757 V rms) the total of 0.98 mV gives an SNR of
57.7 dB. Distortion must then stay 70 dB below the tone to keep SNDR above
57 dB, so the 56 dB row keeps about 1 dB of margin. The 58 dB stretch row needs
the comparator at 0.6 mV.
