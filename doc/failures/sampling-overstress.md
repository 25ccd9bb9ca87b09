# Sampling switch: device voltages above vdd at the sample edges

The first bootstrap switch kept every device within vdd in steady state, but not across the edges. Once the sampler bench printed the peak drain-source, gate-source and gate-drain voltage of every device over the whole run, and closed the switch from a held 1.2 V onto a 0 V input and from a held 0 V onto 1.2 V, the peaks were 2.366 V at tt with vdd at 1.98 V, 2.342 V at ff_hot and 2.086 V at ss_cold, where vdd is 1.5 V (scratch runs of the sampler deck of this change with the first switch, not kept). Four mechanisms were behind them.

- The gate is lifted to vin plus the boost voltage within a nanosecond, while the top plate still lags the input by the drop across the switch. MSW then saw vdd plus that drop from gate to drain (2.26 V).
- MCHGBOT let go of boost_bot before MBOT took it, so the gate's charge pulled the floating plate down to -0.4 V, where the junctions clamp it. MKICK saw 2.37 V from gate to source.
- At the fall MCHGBOT grounded boost_bot while MBOT was still on, and the discharge cascode MDIS1 met the full gate voltage when MDIS2 pulled its source down (2.17 V). The same yank also drew vin down while the switch was on.
- The fast logic edges kicked the small logic nodes 30 mV to 75 mV past the rails.

The fix changes the gate drive. A 250 fF kit MIM (CBOT) sits on boost_bot and MBOT is 0.42/4 um, so boost_bot and the gate rise to their final level over tens of nanoseconds and the top plate keeps up. MCHGBOT now lets go one inverter after MKICK starts the turn-on, so boost_bot dips by 20 mV to 50 mV instead of 0.4 V. The gate now discharges through MDIS into boost_bot, driven by gate_ctl, so no device sits between the bootstrapped gate and vss and the cascode is gone. MLIFT lifts gate_ctl to vdd when sample falls, which turns MTOP off and MDIS on, and the sample logic drives MKICK and MLIFT from its own buffer (sample_i), with small MIM loads to slow its edges.

With the fix (`signoff sim signoff/kotrel.toml sampler --corner C`, schematic) the peaks are 2.033 V at ff_hot, 2.028 V at tt and 2.021 V at ss_cold with vdd at 1.98 V (`--at vdd=1.98`), 1.846 V at tt, 1.545 V at ff_hot with vdd at 1.5 V (`--at vdd=1.5`) and 1.598 V at ss_cold. MSW and MBOT now stay within vdd at every corner. What remains is 40 mV to 55 mV of edge coupling on gate_ctl and on the logic nodes, and at ss_cold with a 1.2 V input 98 mV between the gate and boost_bot, because MCHGBOT pulls boost_bot down faster than MDIS can bring the gate after it. The logic's own buffer overshoots the sample pin by about 17 mV at tt, so the input inverter cannot be held within vdd by the switch alone. The item stays open.
