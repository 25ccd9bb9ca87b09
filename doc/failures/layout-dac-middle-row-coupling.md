# Layout: the middle rows' leads and plate ends gave bits 5 to 0 systematic errors

The first drawn array ran the leads of the split middle rows (bits 5 to 0) on metal2 in the gaps between rows. Each crossing under a top-plate metal4 line added about 6 aF to that bit, which the full rows never get, and the small bits read 0.18 LSB heavy in the dac_weights bench on the extracted array (`signoff sim signoff/cdac.toml dac_weights --corner tt`). The leads now run on metal1 under the middle rows' own metal3 plates, which shield them from the top-plate lines, and the metal2 stubs that join a bit's two halves cross them there.

A second, opposite error remained at the plate ends. A unit's metal4 fringes onto the metal3 in the gaps beside it, and a plate that stopped 0.14 um past its last capm gave each unit beside a split 24 to 35 aF less than a unit inside a run, up to 0.41 LSB in all. Every unit's metal3 now reaches 0.445 um into the gap on both sides, joined along the row by a 1 um neck with notches at its edges, and the top-plate line is a narrow 0.4 um strip over a mimcc strip. The units beside a split are now within 10 aF of those inside a run.

The last error is bit 9's. The top-plate lines step 0.7 um below the north dummies to get past their vss contacts, and Magic's fringe from that step reaches rows 32 and 31 (about 7 aF a step after the step was moved up and shortened, against 1 fF on row 32 at first). It leaves the worst bit error at 0.071 LSB at tt and 0.092 LSB at ff_hot, against the 0.25 LSB row (`signoff run signoff/cdac.toml`).
