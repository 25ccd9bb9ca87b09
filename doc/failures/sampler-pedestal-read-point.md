# Bench: the sampler read its pedestal before the drawn switch had opened

The sampler bench read the held pedestal 10 ns after the sampling instant and stepped its input away 20 ns after it. The drawn switch's filter nodes carry about a quarter more capacitance than their MIMs alone, so its gate comes within 0.3 V of a 1.2 V input only 12.4 ns after the logic's edge at tt and 21.7 ns at ss_cold (a scratch copy of the deck with one more measure). At tt the bench then read a pedestal of +0.07 LSB against about -1 LSB on the schematic, which was the track error and not the charge injection, and at ss_cold the input step began before the switch had opened.

The bench now steps the input 40 ns after the instant and reads the pedestal at 35 ns, as the track-and-hold bench does: -0.67, -0.41 and -0.86 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/kotrel.toml sampler --corner tt,ss_cold,ff_hot -j 1`, extracted). The droop is read from 60 ns.
