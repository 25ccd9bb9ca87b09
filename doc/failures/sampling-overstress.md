# Sampling switch: device voltages above vdd at the sample edges

The first bootstrap switch kept every device within vdd in steady state, but not across the edges. Once the sampler bench printed the peak drain-source, gate-source and gate-drain voltage of every device over the whole run, and closed the switch from a held 1.2 V onto a 0 V input and from a held 0 V onto 1.2 V, the peaks were 2.366 V at tt with vdd at 1.98 V, 2.342 V at ff_hot and 2.086 V at ss_cold, where vdd is 1.5 V (scratch runs of the sampler deck of this change with the first switch, not kept). Four mechanisms were behind them.

- The gate is lifted to vin plus the boost voltage within a nanosecond, while the top plate still lags the input by the drop across the switch. MSW then saw vdd plus that drop from gate to drain (2.26 V).
- MCHGBOT let go of boost_bot before MBOT took it, so the gate's charge pulled the floating plate down to -0.4 V, where the junctions clamp it. MKICK saw 2.37 V from gate to source.
- At the fall MCHGBOT grounded boost_bot while MBOT was still on, and the discharge cascode MDIS1 met the full gate voltage when MDIS2 pulled its source down (2.17 V). The same yank also drew vin down while the switch was on.
- The fast logic edges kicked the small logic nodes 30 mV to 75 mV past the rails.

The first fix changed the gate drive. A 250 fF kit MIM (CBOT) sits on boost_bot and MBOT is 0.42/4 um, so boost_bot and the gate rise to their final level over tens of nanoseconds and the top plate keeps up. The gate discharges through MDIS into boost_bot, driven by gate_ctl, so no device sits between the bootstrapped gate and vss. MLIFT lifts gate_ctl to vdd when sample falls. With it (`signoff sim signoff/kotrel.toml sampler --corner C`, schematic) the peaks were 2.033 V at ff_hot, 1.846 V at tt and 1.598 V at ss_cold. Three things were left: Miller kicks of 15 mV to 20 mV on every logic node and on the sample pin, a dip of boost_bot (and gate_ctl with it) 40 mV to 50 mV below vss at the turn-on, because MCHGBOT let go while the gate was still charging, and 98 mV between the gate and boost_bot at ss_cold at the fall, because MCHGBOT pulled boost_bot down faster than MDIS brought the gate after it.

## Remaining edges

A Miller kick on an inverter's output is roughly the input slope times the gate-drain capacitance times the resistance of the device that holds the output. That product is about 1 ps to 3 ps a device whatever its width, so the only cure is a slower input edge, about 0.5 V/ns for 2 mV. A weak driver with a long channel does not help, because its gate-channel capacitance couples the input into the node it drives (scratch runs with MPBUF and MNBUF at 0.42/1 um kicked sample_i 36 mV over vdd at tt).

Attempt 1 gives each logic gate its own RC. The pin reaches the input inverter through RIN, a kit high-resistance poly resistor (res_high_po_0p35, 84 um, about 78 kOhm) with CPIN on the far side, and sample_b, sample_i and hold each sit behind a 63 um resistor (about 59 kOhm) with a 4 um by 4 um MIM. The inverters drive their own nodes (sample_b0, sample_i0, hold0). MCTLDN is 0.42/4 um so that MLIFT lifts gate_ctl to vdd, MDIS is 10 um so that the gate follows boost_bot down at ss_cold, MTOP is 1 um and MKICK 0.42/0.5 um so that the gate charges over a few nanoseconds, the hold inverter is skewed (MPH 2 um, MNH 0.42/0.5 um) and CBOT is 13 um by 13 um (about 350 fF). The sampler bench follows the inverters' drains and gates.

Attempt 2 starves the hold inverter's pull-down through MNHS (0.42/2 um, gate at vdd), so hold0 falls slowly and MCHGBOT holds boost_bot until the gate has charged, with MPH back at 1 um and a 4 um by 4 um MIM on hold0. This cures the dip at ss_cold_clow, but hold0 and the source of MNH now sit behind a weak device and take 5 mV to 14 mV kicks of their own.

| max_stress_v, V | vdd | First fix | Attempt 1 | Attempt 2 |
|---|---|---|---|---|
| tt | 1.80 | 1.846 | 1.805 | 1.811 |
| ss_cold | 1.50 | 1.598 | 1.510 | 1.510 |
| ff_hot | 1.98 | 2.033 | 1.983 | 1.987 |
| ff_hot_low | 1.50 | | 1.503 | 1.509 |
| ss_hot | 1.50 | | 1.505 | 1.509 |
| ff_cold | 1.98 | | 1.985 | 1.991 |
| ss_cold_clow | 1.50 | | 1.529 | 1.514 |
| ff_hot_chigh | 1.98 | | 1.983 | 1.984 |
| sf_cold | 1.50 | | 1.506 | 1.511 |
| fs_cold | 1.50 | | 1.514 | 1.510 |

The three main corners come from `signoff sim signoff/kotrel.toml sampler --corner tt,ss_cold,ff_hot -j 2`, the others from `signoff sim benches/crossings.toml sampler --corner ff_hot_low,ss_hot,ff_cold,ss_cold_clow,ff_hot_chigh,sf_cold,fs_cold --samples 0 -j 2`, all on the schematic.

Attempt 2 halves the worst excess (14 mV against 29 mV), but it breaks the third harmonic. With the track-and-hold bench reading 35 ns after the instant, sf_cold reads hd3_db = -74.7 dB with attempt 2, against -78.9 dB with attempt 1 and -94.1 dB with the first fix (`signoff sim benches/crossings.toml track_hold --corner sf_cold --samples 0 -j 1`, schematic). Attempt 1 is kept, since it meets every other figure at every corner and crossing, and the ADC at ff_hot reads code_error_lsb = 0.526 LSB with it (`signoff sim signoff/kotrel.toml adc --corner ff_hot`).

What is left in attempt 1 is 2 mV to 7 mV of Miller kick on the inverter drains and on gate_ctl, and the turn-on dip of boost_bot, which reaches 29 mV at ss_cold_clow, where the low capacitance corner makes CBOT small and the filters fast. Slower filters would take these down further, but they delay the turn-off. A scratch run with 78 kOhm in every filter and a 6 um by 6 um CPIN read 1.804 V at tt, 1.508 V at ss_cold and 1.983 V at ff_hot, but at ss_cold the gate came within 0.3 V of vin only 24 ns after the sample edge, later than the input step of the sampler bench at 20 ns. The filters already cost turn-off time. With the first fix the gate came within 0.3 V of vin 1.0 ns to 1.5 ns after the sample edge at tt and 1.9 ns to 3.0 ns at ss_cold. With attempt 1 it takes 7.7 ns to 9.9 ns at tt, 13.3 ns to 17.7 ns at ss_cold and 5.4 ns to 6.5 ns at ff_hot, and with attempt 2 8.3 ns to 12.3 ns at ss_cold_clow (scratch runs of the sampler deck with the same netlists, not kept). The longer time is for a high input, which waits for boost_bot to fall, so the input-dependent part of the sampling instant grew from about 1 ns to about 4 ns. The sampler and track-and-hold benches hold DC levels and cannot see that. The item stays open.
