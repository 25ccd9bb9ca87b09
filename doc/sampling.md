# Sampling switch, DAC and drivers

Each side samples the input onto the top plate of its DAC through a bootstrapped NMOS switch in the style of Abo and Gray. While sample is low, MCHGTOP and MCHGBOT hold the boost capacitor CBOOST (a 12 um by 12 um kit MIM, about 300 fF) across vdd, so it is charged by a static path and the first conversion after reset finds it full. MSW itself is 2.2/0.15 um, a trade between on-resistance and charge injection (doc/failures/sampling-charge-injection.md).

When sample rises, MKICK pulls gate_ctl to boost_bot, MTOP connects the gate to the top of CBOOST, and the gate rises to about vdd over a few nanoseconds while MCHGBOT still holds boost_bot at vss. The hold inverter is skewed (MPH 2 um, MNH 0.42/0.5 um) and hold sits behind its own RC, so MCHGBOT lets go about when the gate has charged, and MBOT (0.42/4 um, weak on purpose) charges boost_bot and the 350 fF MIM CBOT on it up to vin. The gate follows at boost_bot plus the boost voltage. This ramp takes tens of nanoseconds, so the top plate keeps up with the input and MSW never sees more than vdd from gate to drain. For example, closing from a held 0 V onto 1.2 V with the tt models at 1.98 V, the gate first rises to about 1.9 V with MSW already conducting, and reaches 3.0 V some 60 ns later, when the plate is within 1 mV of 1.2 V.

When sample falls, MLIFT lifts gate_ctl, which turns MTOP off and MDIS on, and MDIS discharges the gate into boost_bot rather than into vss. MCHGBOT then grounds boost_bot, and the gate follows it down. No device stands between the bootstrapped gate and vss, so no cascode is needed. With a high input gate_ctl at vdd cannot turn MTOP off, so the switch opens only as boost_bot falls. MDIS is 10 um and MCTLDN 0.42/4 um, so that gate_ctl reaches vdd and the gate keeps within vdd of boost_bot on the way down, even at ss_cold.

Every logic edge inside the switch is slowed to a few nanoseconds, because a fast edge kicks the node that the next inverter holds past the rail by its slope times the device's gate-drain capacitance and on-resistance. The sample pin reaches the input inverter through RIN (a 84 um kit high-resistance poly resistor, about 78 kOhm) with CPIN behind it, and each inverter drives its own node (sample_b0, sample_i0, hold0), which reaches the gates through a 59 kOhm resistor with a 4 um by 4 um MIM. MKICK and MLIFT are driven from the switch's own buffer (sample_i). The price is turn-off time: the gate comes within 0.3 V of vin 5 ns to 18 ns after the logic's edge, depending on corner and input, against 1 ns to 3 ns without the filters (see the overstress note).

The DAC is 1024 units of sky130_fd_pr__cap_mim_m3_1 (1 um by 1 um, about 2.65 fF) a side. Bit k has 2^k units, and one dummy unit has its bottom plate on vss. It never switches, so its level does not enter the residue. xschem/cdac.py types out the array with every unit as its own instance, so each unit takes its own mismatch draw. It used to add estimated wire loads (110 fF on the top plate, 5 fF plus 0.25 fF a unit on each bottom plate). The array, the drivers and the switch are now drawn, and the benches take their wiring from the extracted layout instead (doc/layout.md).

Each bit of cdac_driver is an inverter from vdd followed by an output inverter from vref, so a high in[k] puts bot[k] at vref. Bit 9 has a 4 um PMOS and a 1.5 um NMOS, and the widths halve bit by bit down to the 0.42 um minimum at bit 5.

## Results (schematic)

Every figure below is from the schematic as it stood before the blocks were drawn, with the wire estimates, and from the sampler bench before it timed bit 9's rise and read the pedestal at 35 ns. doc/layout.md has the extracted figures. Each row names its run, in which C is the corner.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Boost voltage at the first sampling edge after power-up, V | 1.80 | 1.50 | 1.98 | `signoff sim signoff/kotrel.toml sampler --corner tt,ss_cold,ff_hot -j 2` |
| Track error at the sampling instant, LSB | 0.00002 | 0.00002 | 0.0003 | the same |
| Hold droop over 1.8 us, LSB | 0.0004 | 0.0004 | 0.012 | the same |
| Bit 9 settling to 1/4 LSB from the logic edge, ns | 5.4 | 9.8 | 3.6 | the same |
| Peak device voltage (max_stress_v), V | 1.805 | 1.510 | 1.983 | the same |
| Third harmonic of the held pedestal (hd3_db), -1 dBFS, dB | -89.1 | -83.8 | -81.2 | `signoff sim signoff/kotrel.toml track_hold --corner tt,ss_cold,ff_hot -j 2` |
| Fifth harmonic (hd5_db), dB | -82.8 | -84.4 | -92.2 | the same |
| Off leakage at 0 V or 1.2 V, pA | | | 31 | from the ff_hot droop on 2.0 pF |

The crossings of the ranges give the following, from `signoff sim benches/crossings.toml sampler --corner ff_hot_low,ss_hot,ff_cold,ss_cold_clow,ff_hot_chigh,sf_cold,fs_cold --samples 0 -j 2` and the same command with track_hold (schematic). The boost voltage equals vdd at every crossing.

| Crossing | vdd, V | Track error, LSB | Droop, LSB | Settling, ns | max_stress_v, V | hd3_db | hd5_db |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 1.50 | 0.0012 | 0.012 | 3.4 | 1.503 | -79.6 | -86.1 |
| ss_hot | 1.50 | 0.0002 | 0.0004 | 11.2 | 1.505 | -83.5 | -86.4 |
| ff_cold | 1.98 | 0.00001 | 0.0009 | 3.3 | 1.985 | -80.9 | -92.7 |
| ss_cold_clow | 1.50 | 0.00001 | 0.0009 | 6.4 | 1.529 | -86.6 | -84.0 |
| ff_hot_chigh | 1.98 | 0.0002 | 0.0073 | 5.6 | 1.983 | -92.4 | -100.4 |
| sf_cold | 1.50 | 0.00001 | 0.0004 | 5.3 | 1.506 | -78.9 | -82.2 |
| fs_cold | 1.50 | 0.00003 | 0.0004 | 7.4 | 1.514 | -82.4 | -83.3 |

The whole ADC at ff_hot (`signoff sim signoff/kotrel.toml adc --corner ff_hot`) reads code_error_lsb = 0.526 LSB with this switch. The switch resistance (598 Ohm to 835 Ohm at ss_cold over the range) comes from sizing runs of the first switch with the same MSW and boost capacitor, and is not measured again.

The sampler bench tracks a 1.2 V input, the top of the range where the switch is weakest, then holds for 1.8 us while the source steps to 0 V. Two short tracks follow for the stress peak: the switch closes from a held 1.2 V onto 0 V, and from a held 0 V onto 1.2 V. max_stress_v is the largest drain-source, gate-source or gate-drain voltage of any device of the switch over the run, and stress_headroom_v is vdd less that peak.

The track-and-hold bench holds 15 DC levels over 0.6 V +- 0.535 V, each after 577 ns of tracking, and benches/track_hold.py fits the held curve of one side with a fifth-order polynomial. Each side holds y(0.6 + u) and the other y(0.6 - u), so the differential output for a differential input x = 2u is d(x) = gain x + c3 x^3 + c5 x^5. The bench prints gain, c3_per_v2 and c5_per_v4 (x in volts) for the model, the harmonic amplitudes h1_v, h3_v and h5_v of d for a -1 dBFS sine, hd3_db and hd5_db, and the pedestal range.

The first switch read -74.4 dB at tt, -78.6 dB at ss_cold and -72.1 dB at ff_hot on the same bench. The cure was the weak MBOT, which no longer draws vin down while the switch turns off (doc/failures/sampling-track-hold-distortion.md).

The peak device voltage is still above vdd, by 3 mV to 10 mV at most corners and by 29 mV at ss_cold_clow, from Miller kicks on the logic nodes and on gate_ctl and from a dip of boost_bot below vss at the turn-on. It was 40 mV to 98 mV over before the edge filters, and 0.36 V to 0.59 V over with the first switch (see the overstress note). This is open. The sampler bench read its pedestal 10 ns after the sampling instant in these runs, which is before the switch has opened at the slow corners, so pedestal_lsb there partly read the track error. It now reads it 35 ns after the instant, with the input step moved to 40 ns. The track-and-hold bench reads the held level 35 ns after the instant, just before its next level starts.

Both benches need `.option reltol=1e-5`, because at the default tolerance ngspice moved the pedestal by 2 mV with the time step (doc/failures/sampling-injection-tolerance.md).
