# Layout: the drawn first stage carries ten times its estimated wiring

The schematic carried 0.5 fF of estimated wiring on each first-stage node and on each latch node. The drawn comparator carries 5.55 fF on first_p, 5.54 fF on first_n, 7.79 fF on latch_p and 7.82 fF on latch_n (wiring only, summed from `signoff extract signoff/comparator.toml` by `python3 layout/node_cap.py build/extracted/comparator.spice first_p first_n latch_p latch_n`). The precharge devices MP1 and MP2 sit in the p row at the top of the cell, so each first-stage node runs from the pair at the bottom through the second stage to the top, about 9 um of metal2 riser and 4 um of drain stub on top of its 7 um track.

The noise estimate falls with the square root of the first-stage capacitance, from 0.558, 0.590 and 0.662 mV on the schematic to 0.417, 0.441 and 0.495 mV extracted at ss_cold, tt and ff_hot (`signoff sim signoff/kotrel.toml comparator_noise --corner tt,ss_cold,ff_hot -j 3`, with `--schematic` for the schematic). That is below the 0.5 mV floor of the noise budget (Noise budget) at every corner, so the comparator no longer gives the quantizer the dither it was sized for. The worst decision at ss_cold over 40 samples grows from 3.20 ns to 6.41 ns, still far inside the 20 ns row, and the comparator's power at tt from 2.13 to 4.42 uW.

This is open. The sizes were left as they are, because the load comes from the floorplan and not from the devices. The next layout should put MP1 and MP2 in an n well beside the pair and MR1 and MR2 directly above it, so that first_p and first_n stay inside the first stage, and draw the pair as a cross-coupled quad, which shortens its drain tracks from 7 um to about 3 um. If the nodes still carry more than about 2 fF, the noise budget has to be met by sizing (a smaller MR gate or a narrower pair), which changes the offset and needs the offset rows rerun.
