# Layout: the drawn first stage carries ten times its estimated wiring

The schematic carried 0.5 fF of estimated wiring on each first-stage node and on each latch node. The first drawn comparator carried 5.55 fF on first_p, 5.54 fF on first_n, 7.79 fF on latch_p and 7.82 fF on latch_n (wiring only, summed from `signoff extract signoff/comparator.toml` by `python3 layout/node_cap.py build/extracted/comparator.spice first_p first_n latch_p latch_n`). The precharge devices MP1 and MP2 sat in the p row at the top of the cell, so each first-stage node ran from the pair at the bottom through the second stage to the top, about 9 um of metal2 riser and 4 um of drain stub on top of its 7 um track.

The noise estimate falls with the square root of the first-stage capacitance, from 0.558, 0.590 and 0.662 mV on the schematic to 0.417, 0.441 and 0.495 mV extracted at ss_cold, tt and ff_hot (`signoff sim signoff/kotrel.toml comparator_noise --corner tt,ss_cold,ff_hot -j 3`, with `--schematic` for the schematic). That is below the 0.5 mV floor of the noise budget (Noise budget) at every corner, so the comparator no longer gives the quantizer the dither it was sized for. The worst decision at ss_cold over 40 samples grew from 3.20 ns to 6.41 ns, still far inside the 20 ns row, and the comparator's power at tt from 2.13 to 4.42 uW.

## What was tried

The noise has to sit between 0.5 and 0.7 mV at the three corners and at the seven crossings of Crossings. Every noise figure below comes from the extracted layout and the ten-case run

    signoff sim benches/crossings.toml comparator_noise --corner tt,ss_cold,ff_hot,ff_hot_low,ss_hot,ff_cold,ss_cold_clow,ff_hot_chigh,sf_cold,fs_cold --samples 0 -j 3 --out build/noise10

unless the row says otherwise. The first drawn layout read 0.391 mV (ff_cold) to 0.548 mV (ff_hot_low), a ratio of 1.40 between the noisiest and the quietest case, which is already the ratio of the window itself.

| Attempt | Change | first_p, fF | Noise, lowest to highest, mV | Other figures |
|---|---|---|---|---|
| Drawn as first merged | | 5.55 | 0.391 (ff_cold) to 0.548 (ff_hot_low) | offset sigma 6.71 mV, worst decision 6.41 ns |
| 1, floorplan | MP1 and MP2 in an n-well island just above the pair, on the risers, so first_p and first_n end at the MR gates | 4.83 | 0.414 (ff_cold) to 0.576 (ff_hot_low) | see Comparator, Results |
| 2, sizing | on top of 1: MR1 and MR2 0.42/0.3 um, pair 1.8/0.9 um, MT2 4 um | 4.76 | 0.499 (sf_cold) to 0.704 (ss_hot) | offset sigma 19.0 mV at tt over 40 samples |
| 3, sizing | as 2 with MT2 3 um, hand runs at six cases | | 0.489 (sf_cold) to 0.690 (ss_hot) | |

The floorplan saved only 0.7 fF, because most of the node is in the pair's own row and not in the path to the top: 1.85 fF to vss (shields, dummies and substrate), 1.00 fF to tail1, 0.73 fF to first_n and 0.66 fF to inp, nearly all on the 7 um tracks and the four 3.5 um drain stubs of the ABBA row. A cross-coupled quad, which would shorten those tracks, was not drawn.

The sizing was chosen from hand runs of the noise deck on copies of the extracted netlist with the device sizes edited (scratch decks under /tmp, not kept), at ff_cold, ff_hot_low and ss_cold. A smaller MR gate raises the noise at every corner, since it takes first-stage capacitance away and lets the latch fire after a smaller fall. A stronger second-stage tail MT2 narrows the spread over supply, because the latch then fires sooner at high vdd, where the fall before firing would otherwise be largest. At those three cases attempt 2 read 0.516 to 0.675 mV. Over all ten cases, though, the spread moved to the process skews and temperature (sf_cold quietest, ss_hot noisiest) and stayed at a ratio of 1.41. Attempt 3 (MT2 at 3 um, same hand runs at sf_cold, ss_hot, ff_cold, ff_hot_low, fs_cold and ss_cold) kept the same ratio.

Attempt 2 also broke the offset. The earlier firing leaves the first stage little gain, and the smaller MR devices carry more mismatch, so the sigma at tt over 40 samples rose from 6.71 to 19.0 mV, with samples at both ends of the bisection's 50 mV range (`signoff sim signoff/kotrel.toml offset --corner tt --samples 40 -j 3`). That is the trade-off of this topology: whatever raises the noise by making the latch fire after a smaller fall also lowers the gain that divides the second stage's mismatch. Attempt 3 shares the small MR devices and was not taken further.

## Where it stands

The comparator keeps the floorplan of attempt 1 with the sizes it had before, the best design that meets the offset, decision, symmetry and sign-off rows. Its noise is still below the 0.5 mV floor at six of the ten cases (tt, ss_cold, ff_cold, ss_cold_clow, sf_cold and fs_cold), so this stays open. Every sizing tried so far gives a spread of about 1.4 over the ten cases, which fills the window before any margin. The next step is to cut that spread before the level, for example with a tail or a firing threshold that tracks supply and temperature, and to cut the pair row's wiring with the quad.
