# Comparator and SR latch

The comparator is a double-tail dynamic comparator after Schinkel et al. (ISSCC 2007). While clk is low, MP1 and MP2 precharge the first-stage nodes first_p and first_n to vdd. Those nodes hold MR1 and MR2 on, so both latch nodes and both outputs rest low, and the NOR latch that follows holds its state. When clk rises, the tail MT turns on and the lvt pair M1 and M2 discharge the first-stage nodes at rates set by the input. An inverter inside the block makes clk_b, which turns on the PMOS tail MT2 of the second stage. As the first-stage nodes fall, MR1 and MR2 let go of the latch nodes, and the side whose node fell faster (first_p when inp is above inn) rises first and regenerates. Two inverters on each latch node drive outp and outn. They were added because the NOR latch loads its set and reset inputs differently depending on q, and that gave several mV of systematic offset at ff_hot (doc/failures/comparator-latch-load-offset.md).

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | top plates of the DAC, 0.6 V common mode |
| clk | in | cmp_clk, high to evaluate |
| outp, outn | out | low in reset, outp rises when inp is above inn |
| vdd, vss | supply | |

## Sizing

The comparator's noise is what dithers the quantizer, so it must sit between 0.5 and 0.7 mV rms at every corner. The first stage is an integrator: for an integration time T its input-referred variance is S/(2T), where S is the white density of the pair. In weak to moderate inversion that is about 4kT·γ·(I/gm)/(C·ΔV), with C the first-stage node capacitance and ΔV the fall before the second stage fires, so the noise is set by C and not by the current. The first-stage node is therefore kept small: minimum-width precharge devices, a narrow pair (2/0.9 um, lvt) and no added capacitor, with an estimated 0.5 fF of wiring (Cw1, Cw2). The largest share of the node is the gate of MR1 and MR2. These are 0.84/0.3 um because at minimum size their mismatch set most of the offset (doc/failures/comparator-second-stage-offset.md).

With a tail switch the pair's gate drive is 0.6 V less a threshold, which is weak inversion at ss_cold and strong at ff_hot. A wide tail let the noise rise by 1.33 times from ss_cold to ff_hot, too much for the 0.5 to 0.7 mV window. The tail MT is narrow and long (0.42/0.8 um): it drops 32 mV at ss_cold (under the 50 mV allowed) but 60 mV at ff_hot, where it holds back the current and the pair's inversion. That brings the ratio down to 1.18.

The pair's area (1.8 um2) gives about 4 mV of threshold mismatch per device. The second-stage mismatch is divided by the first stage's gain at the firing point.

## Noise estimate

benches/comparator_noise.sp runs one transient decision at +1 mV to get T, from cmp_clk at 50 % to the leading latch node at vdd/2, and the first-stage node voltage at that instant. A second copy of the comparator is biased with clk high and its first-stage nodes held at the midpoint of vdd and that voltage by 1 MH inductors, which are open at the noise frequencies. .noise gives the input-referred density between 90 and 110 MHz (above the flicker corner, below the parasitic roll-off), and the bench prints density/sqrt(2T). ngspice has no periodic noise analysis, so this is an estimate.

## Results (schematic)

The noise rows come from `signoff sim signoff/kotrel.toml comparator_noise --corner C`, the offset and power rows from `signoff sim signoff/kotrel.toml offset --corner tt --samples 40`, and the delay from `signoff sim signoff/kotrel.toml decision --corner ss_cold --samples 40`.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Noise, mV rms (.noise estimate) | 0.537 | 0.567 | 0.636 |
| Integration time T, ns | 2.83 | 2.12 | 1.69 |
| Tail drop at mid-integration, mV | 32 | 43 | 60 |
| Offset sigma, 40 samples, mV | | 5.76 | |
| Worst decision delay, 40 samples, ns | 3.55 | | |
| Comparator power at 4 MHz decisions, uW | | 2.2 to 2.5 | |
| Latch power, one toggle in the measured cycle, uW | | 0.14 to 0.16 | |

The delay runs from cmp_clk at 50 % to q at 50 %, 1 mV beyond each sample's own offset in both signs. Kickback on the 2.7 pF inputs, read from a scratch copy of the decision deck at ss_cold (sample 5), is 0.36 mV common mode and 24 uV differential during a decision, far below the 1 mV that the decision bench resolves.

## SR latch

The latch is two cross-coupled NOR gates (PMOS 1/0.15 um in series, NMOS 0.42/0.15 um). outp drives s and sets q, outn drives r and clears it, and with both low in reset the latch holds the last decision for the logic.
