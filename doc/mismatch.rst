Mismatch of the whole ADC
=========================

The conversion rows of the specification run the whole ADC at each corner
with no mismatch. This page records the same adc bench (20 conversions of a
20 kHz sine at -1 dBFS, worst code distance from the best-fit sine) at tt with
mismatch on. Every device then draws its own deviation from the kit's
mismatch models: each of the 1024 DAC units a side, the devices of both
bootstrap switches, the drivers, the comparator and the latch, and the kit
buffers that stand for the logic's output cells. Process variation stays off.

The samples come from a design-only row in benches/mismatch.toml
(conversion_mismatch, three samples at tt, limit 2 LSB as in the conversion
rows). signoff numbers the samples 1 to 3 and gives each its own number as
the ngspice seed, so every run repeats exactly. ``--seed N`` draws another set.

Results
-------

The figures come from one run of
``signoff sim benches/mismatch.toml adc --corner tt -j 4 --out build/mismatch``
(``make mismatch``) on the design as it stands: the bootstrap switch with its
filtered edges, and the comparator and latch as extracted from their layout
(parasitics "c"). The other blocks are schematics, and so were the kit
buffers that stand for the logic's output cells, which the benches have since
taken from the kit's own layout. The run without mismatch
comes along because the conversion rows of the same bench ask for tt. The
amplitude and offset are those of the sine fit, from each run's command.log.

==================  =====  ==============  ===============  ============  ======
Run                 Seed   code_error_lsb  Amplitude (LSB)  Offset (LSB)  Status
==================  =====  ==============  ===============  ============  ======
tt, no mismatch     none   0.2977          476.65           511.50        met
tt sample 1         1      0.6311          476.76           508.65        met
tt sample 2         2      0.5177          476.84           514.00        met
tt sample 3         3      0.4571          476.68           510.60        met
==================  =====  ==============  ===============  ============  ======

Every sample stays within the 2 LSB limit with more than 1.3 LSB to spare.
The fitted offset moves by up to 2.9 LSB (6.7 mV) between the draws, mostly
from the comparator's offset. That is a DC offset, which does not disturb a
demodulated tone. Three samples show that mismatch does not break the
conversion. They are too few for a yield figure.

Each run took 828 s to 878 s of ngspice wall time on one thread, with seven
ngspice runs sharing the 8 cores.

An earlier run of the same command, with the first switch and the schematic
comparator, read 0.4686, 0.6052 and 0.6063 LSB for the three samples and
0.5993 LSB without mismatch.

signoff sim exits 1 after this run, because the adc bench also carries the
model_agreement row, which reads a figure that only the model will print.
The row stands in signoff/pending.
