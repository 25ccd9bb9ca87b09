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

Results (schematic)
-------------------

All figures come from the schematic, from one run of
``signoff sim benches/mismatch.toml adc --corner tt -j 3 --out build/mismatch``
(``make mismatch``). The run without mismatch comes along because the
conversion rows of the same bench ask for tt. The amplitude and offset are
those of the sine fit, from each run's command.log.

==================  =====  ==============  ===============  ============  ======
Run                 Seed   code_error_lsb  Amplitude (LSB)  Offset (LSB)  Status
==================  =====  ==============  ===============  ============  ======
tt, no mismatch     none   0.5993          475.84           511.50        met
tt sample 1         1      0.4686          476.09           510.80        met
tt sample 2         2      0.6052          476.07           515.95        met
tt sample 3         3      0.6063          476.07           509.95        met
==================  =====  ==============  ===============  ============  ======

Every sample stays within the 2 LSB limit with more than 1.3 LSB to spare.
The worst code error moves by less than 0.14 LSB across the draws, while the
fitted offset moves by up to 4.5 LSB (10.4 mV). That is a DC offset, which
does not disturb a demodulated tone. Three samples show that
mismatch does not break the conversion. They are too few for a yield figure.

Each run took 549 s to 584 s of ngspice wall time on one thread. The four
runs on three cores took 18 min 45 s.

signoff sim exits 1 after this run, because the adc bench also carries the
model_agreement row, which reads a figure that only the model will print.
The row stands in signoff/pending.
