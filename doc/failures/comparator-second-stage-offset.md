# Comparator: minimum-size second-stage inputs dominated the offset

With minimum-size second-stage input devices (MR1, MR2 at 0.42/0.15 um), the offset sigma at tt came out at 10.3 mV over 40 samples (`signoff sim signoff/kotrel.toml offset --corner tt --samples 40`), over the 10 mV row, although the lvt pair alone accounts for about 6 mV. Hand Monte Carlo runs with 12 seeds showed that enlarging MR1 and MR2 to four times the area brought the sigma to 5.4 mV, while a four times larger input pair only reached 8.1 mV and larger latch PMOS devices changed nothing.

The fix is MR1 and MR2 at 0.84/0.3 um. Their gate capacitance loads the first stage and cut the noise at ss_cold to 0.47 mV, so the pair was made narrower and longer (2/0.9 um, the same area) with minimum-width precharge devices, and the tail was lengthened to 0.8 um to keep the corner spread of the noise small.
