# Sampling switch: third harmonic of the held pedestal

The design note gave -70.7 dB at ss_cold for the first switch, from scratch scans that are not kept. The track-and-hold bench (benches/track_hold.sp, 15 DC levels over 0.6 V +- 0.535 V, each tracked for 577 ns as in a conversion) reads -74.4 dB at tt, -78.6 dB at ss_cold and -72.1 dB at ff_hot for that switch, so ff_hot, not ss_cold, was the worst corner (`signoff sim signoff/kotrel.toml track_hold --corner C` with the first switch's netlist, schematic). The pedestal bent near the top of the range, where MCHGBOT grounded boost_bot while MBOT and the switch were still on and drew vin down through the 1 kOhm source.

Attempt 1 came with the overstress fix: the gate discharges into boost_bot, a 1 pF MIM sits on boost_bot and MBOT is 0.42/1 um. A first version of the bench with 200 ns of tracking read -68.8 dB at tt, -76.2 dB at ss_cold and -78.9 dB at ff_hot (scratch runs, not kept). Above about 0.8 V at tt, MLIFT can lift gate_ctl only to vdd, which leaves MTOP on, so the switch is turned off by boost_bot falling, and MBOT still draws vin down while it does. The pedestal steps by 1 mV there.

Attempt 2 made MBOT 0.42/4 um, so the pull on vin during that fall is four times smaller, and cut the MIM to 250 fF to keep the same ramp. The 200 ns bench read -84.4 dB, -80.9 dB and -125 dB. The bench then took the macro's 577 ns of tracking, because 200 ns left boost_bot short of vin at the sampling instant, which made the injected charge depend on the level.

| Corner | hd3_db | hd5_db | Pedestal, mV |
|---|---|---|---|
| tt | -87.0 | -97.7 | -1.94 to -1.78 |
| ss_cold | -104.8 | -106.4 | -0.99 to -0.88 |
| ff_hot | -99.5 | -93.3 | -3.10 to -2.90 |

These are from `signoff sim signoff/kotrel.toml track_hold --corner C` on the schematic. All three corners are within -76 dB, so the half-size dummy and the bulk that follows the input were not needed. Note that the bench scans DC levels, so an input-dependent sampling instant does not show up in it. Above about 0.8 V the switch is turned off by boost_bot falling rather than by MDIS, so the instant may move with the level, and a 20 kHz run should check it.

The edge filters of the overstress fix open the switch up to about 18 ns after the sampling instant at ss_cold, so the bench now reads the held level 35 ns after the instant, just before the next level starts at 40 ns. Read at 20 ns, ss_cold gave -76.7 dB with a switch that was still partly on. With the filters the bench reads -89.1 dB at tt, -83.8 dB at ss_cold and -81.2 dB at ff_hot (`signoff sim signoff/kotrel.toml track_hold --corner tt,ss_cold,ff_hot -j 2`, schematic), and -78.9 dB at sf_cold, the worst crossing (`signoff sim benches/crossings.toml track_hold --corner ff_hot_low,ss_hot,ff_cold,ss_cold_clow,ff_hot_chigh,sf_cold,fs_cold --samples 0 -j 2`). The filters cost 15 dB at sf_cold against the first fix (-94.1 dB), so the margin to -76 dB is now 2.9 dB.
