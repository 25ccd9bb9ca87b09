# Layout: ABBA pair with its drains outwards gave 1.7 mV of systematic offset

The first routed comparator had the A fingers (M1) drain outwards, next to the vss dummies, and the B fingers (M2) drain outwards, next to the sources of the A fingers. Every track of the first stage was the same length, but the extracted offset at tt with no mismatch read 1.68 mV (`signoff sim signoff/kotrel.toml offset --corner tt --samples 0`), against -0.024 mV on the schematic (the same with `--schematic`).

The extracted netlist (`signoff extract signoff/comparator.toml`) showed why. first_p carried 6.04 fF of wiring and first_n 5.92 fF. first_p had 2.70 fF to vss from the dummies beside its drains, first_n 2.30 fF, and the tail1 stubs, which stopped below the first_n track, coupled 0.26 fF more into first_n than into first_p. With about 10 fF on each node and the pair working at an I/gm near 70 mV, a 1 % difference is already close to a millivolt. The latch tracks had the same fault on a smaller scale, since the tail2 stubs reached latch_n's track and not latch_p's, and the clock tracks ran further on the side of the clock inverter.

The fix puts every first_p drain across the gap from a first_n drain (A drains inwards, B drains outwards), runs the tail1 and tail2 stubs past both tracks of their stage, puts each first-stage and latch track between a vss shield and the common tail track, and extends the clock tracks to the same length on both sides. The nodes now carry 5.55 and 5.54 fF (latch nodes 7.79 and 7.82 fF), and the offset with no mismatch reads 0.024 mV at tt, -0.024 mV at ss_cold and 0.024 mV at ff_hot, the resolution of the bisection (`signoff sim signoff/kotrel.toml offset --corner tt,ss_cold,ff_hot --samples 0 -j 3`).
