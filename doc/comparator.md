# Comparator and SR latch

The comparator is a double-tail dynamic comparator after Schinkel et al. (ISSCC 2007). While clk is low, MP1 and MP2 precharge the first-stage nodes first_p and first_n to vdd. Those nodes hold MR1 and MR2 on, so both latch nodes and both outputs rest low, and the NOR latch that follows holds its state. When clk rises, the tail MT turns on and the lvt pair M1 and M2 discharge the first-stage nodes at rates set by the input. An inverter inside the block makes clk_b, which turns on the PMOS tail MT2 of the second stage. As the first-stage nodes fall, MR1 and MR2 let go of the latch nodes, and the side whose node fell faster (first_p when inp is above inn) rises first and regenerates. Two inverters on each latch node drive outp and outn. They were added because the NOR latch loads its set and reset inputs differently depending on q, and that gave several mV of systematic offset at ff_hot (doc/failures/comparator-latch-load-offset.md).

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | top plates of the DAC, 0.6 V common mode |
| clk | in | cmp_clk, high to evaluate |
| outp, outn | out | low in reset, outp rises when inp is above inn |
| vdd, vss | supply | |

## Sizing

The comparator's noise is what dithers the quantizer, so it must sit between 0.5 and 0.7 mV rms at every corner. The first stage is an integrator: for an integration time T its input-referred variance is S/(2T), where S is the white density of the pair. In weak to moderate inversion that is about 4kT·γ·(I/gm)/(C·ΔV), with C the first-stage node capacitance and ΔV the fall before the second stage fires, so the noise is set by C and not by the current. The first-stage node is therefore kept small: minimum-width precharge devices, a narrow pair (2/0.9 um, lvt) and no added capacitor. The schematic holds no wiring, and the benches simulate the extracted layout, whose wiring is described below. The largest share of the node is the gate of MR1 and MR2. These are 0.84/0.3 um because at minimum size their mismatch set most of the offset (doc/failures/comparator-second-stage-offset.md).

With a tail switch the pair's gate drive is 0.6 V less a threshold, which is weak inversion at ss_cold and strong at ff_hot. A wide tail let the noise rise by 1.33 times from ss_cold to ff_hot, too much for the 0.5 to 0.7 mV window. The tail MT is narrow and long (0.42/0.8 um): it drops 32 mV at ss_cold (under the 50 mV allowed) but 60 mV at ff_hot, where it holds back the current and the pair's inversion. That brings the ratio down to 1.18.

The pair's area (1.8 um2) gives about 4 mV of threshold mismatch per device. The second-stage mismatch is divided by the first stage's gain at the firing point.

## Noise estimate

benches/comparator_noise.sp runs one transient decision at +1 mV to get T, from cmp_clk at 50 % to the leading latch node at vdd/2, and the first-stage node voltage at that instant. A second copy of the comparator is biased with clk high and its first-stage nodes held at the midpoint of vdd and that voltage by 1 MH inductors, which are open at the noise frequencies. .noise gives the input-referred density between 90 and 110 MHz (above the flicker corner, below the parasitic roll-off), and the bench prints density/sqrt(2T). ngspice has no periodic noise analysis, so this is an estimate.

## Layout

Both cells are drawn by layout/comparator.tcl, which places the kit's generated devices (nf 1, no guard ring) and wires them. `make layout` writes build/layout/comparator.gds and build/layout/sr_latch.gds and prints Magic's full-rule error count for each. Gates connect on metal1, drains and sources on metal2 stubs, and tracks run on metal3.

![comparator](layout/comparator.png)

The comparator has three rows. The bottom row holds the input pair as four lvt fingers of 1/0.9 um in the order A B B A (A is M1, B is M2), with an lvt dummy tied to vss at each end and the tail MT on the axis. Every first_p drain faces a first_n drain across the gap between an A and a B finger, and the sources face outwards. Just above the pair's tracks, MP1 and MP2 sit in a small n-well island with its own tap, their drains on the risers that carry first_p and first_n up to the MR gates, so the first-stage nodes go no higher than the middle row. vdd reaches the island on metal2 at both edges of the cell and across on metal3. The middle row holds the second-stage n devices and the buffers, and the top row, in the n well, the other p devices, with MT2 split into two 1 um halves. Every stage is drawn by one procedure for the p side and again with x negated for the n side, so the two halves are mirror images. first_p and first_n run on tracks of equal length on either side of the tail1 track, with a vss shield on their outer side, and their risers to the second stage are the same length. latch_p and latch_n are arranged the same way around tail2. The clock inverter MI1/MI2 is the only device without a mirror image and sits at the left end. Substrate taps run under both vss rails and the n-well tap under the vdd rail. All ports and the nets that the benches probe (first_p, first_n, tail1, latch_p, latch_n, tail2, clk_b, latch_pb, latch_nb) are labelled in the top cell.

![SR latch](layout/sr_latch.png)

The SR latch is drawn the same way as its own cell, one NOR gate a half, with the s and r inputs on the gate links of its inner columns. It is meant to sit to the right of the comparator, with outp and outn running to s and r.

The pictures are drawn from the GDS by doc/layout/plot.py (`make layout-png`). signoff/comparator.toml judges both cells on their own: DRC in the kit's KLayout deck and in Magic's full rules, LVS, and one row on the decision at tt, ss_cold and ff_hot with no mismatch.

## Results, schematic and extracted

Every figure below comes from the command named in its row, run once with `--schematic` (the xschem netlist, which carries no wiring) and once without (the netlist that signoff extracts from the layout). The noise figures are .noise estimates. The extracted noise, T and tail drop come from the ten-case run `signoff sim benches/crossings.toml comparator_noise --corner tt,ss_cold,ff_hot,ff_hot_low,ss_hot,ff_cold,ss_cold_clow,ff_hot_chigh,sf_cold,fs_cold --samples 0 -j 3`, whose three corners are those of signoff/kotrel.toml.

| Figure | Command | ss_cold schematic | ss_cold extracted | tt schematic | tt extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|
| Worst decision delay, 40 samples, ns | `signoff sim signoff/kotrel.toml decision --corner ss_cold --samples 40 -j 3` | 3.20 | 6.14 | | | | |
| Worst decision delay, no mismatch, ns | `signoff sim signoff/kotrel.toml decision --corner tt,ss_cold,ff_hot --samples 0 -j 3` | 2.98 | 5.44 | 2.11 | 3.72 | 1.66 | 2.79 |
| Offset sigma, 40 samples, mV | `signoff sim signoff/kotrel.toml offset --corner tt --samples 40 -j 3` | | | 5.74 | 6.43 | | |
| Offset with no mismatch, mV | `signoff sim signoff/kotrel.toml offset --corner tt,ss_cold,ff_hot --samples 0 -j 3` | -0.024 | -0.024 | -0.024 | -0.024 | -0.024 | -0.024 |
| Noise, mV rms | `signoff sim signoff/kotrel.toml comparator_noise --corner tt,ss_cold,ff_hot -j 3` | 0.558 | 0.442 | 0.590 | 0.466 | 0.662 | 0.522 |
| Integration time T, ns | the same | 2.62 | 4.69 | 1.96 | 3.32 | 1.56 | 2.54 |
| Tail drop at mid-integration, mV | the same | 32 | 28 | 43 | 39 | 60 | 57 |
| Comparator power at 4 MHz decisions, uW | the offset run with no mismatch | 1.13 | 2.10 | 2.13 | 3.95 | 2.96 | 4.92 |
| Latch power, one toggle in the measured cycle, uW | the same | 0.045 | 0.078 | 0.080 | 0.117 | 0.113 | 0.181 |

The benches now load the comparator and latch with the estimated wire loads of the top level (1 fF on outp and outn for the link to the latch beside the comparator, 5 fF on q for the wire to the logic's input cell). The kit buffers that drive cmp_clk and load q now come from the kit's own layout, extracted, as well. The extracted 40-sample decision (6.14 ns) and offset sigma (6.43 mV) were run again with both changes. The other figures predate them. The loads and buffers sit around the comparator and latch, not in them, so they move the delays by a few tenths of a nanosecond and leave the offset and the noise alone.

`signoff run signoff/comparator.toml` judges the same decision on the extracted cells with its own row and reads 5.49 ns at ss_cold, its worst, and 2.67 ns at its best (SIGNOFF PASS). The offset with no mismatch is found by bisection to 0.05 mV, so 0.024 mV either way is the resolution, and the layout adds no systematic offset that the bench can see. The 40-sample sigma differs by more than the two netlists explain, because each finger of the drawn pair draws its own mismatch and the draws are not those of the schematic. With 40 samples a sigma is known to about 11 %.

The extracted wiring capacitance, the same netlist at every corner, is summed from build/extracted/comparator.spice (`signoff extract signoff/comparator.toml`, then `python3 layout/node_cap.py build/extracted/comparator.spice first_p first_n latch_p latch_n`). It counts every capacitor on the net, to ground and to other nets, and leaves out the junctions, which the device models add.

| Net | Extracted wiring, fF |
|---|---|
| first_p | 4.83 |
| first_n | 4.81 |
| latch_p | 7.67 |
| latch_n | 7.70 |

That is about ten times the 0.5 fF that the schematic used to carry as an estimate, and it is why the extracted comparator is slower, uses nearly twice the power and is quieter. Moving MP1 and MP2 next to the pair took only 0.7 fF off the first-stage nodes, because most of their wiring is in the pair's own row. The noise is below the 0.5 mV floor of the noise budget at tt and ss_cold, and at six of the ten cases of the crossings run, which is an open item (doc/failures/layout-first-stage-load.md). The delay stays far inside the 20 ns row. The delay runs from cmp_clk at 50 % to q at 50 %, 1 mV beyond each sample's own offset in both signs. Kickback on the 2.7 pF inputs, read from a scratch copy of the decision deck on the schematic at ss_cold (sample 5), is 0.36 mV common mode and 24 uV differential during a decision, far below the 1 mV that the decision bench resolves.

## SR latch

The latch is two cross-coupled NOR gates (PMOS 1/0.15 um in series, NMOS 0.42/0.15 um). outp drives s and sets q, outn drives r and clears it, and with both low in reset the latch holds the last decision for the logic.
