# Comparator and latch: the wire to the logic was lost with the estimated loads

The schematic of the SR latch carried 5 fF on q (Cw1), which stood for the wire from the latch to the logic's input cell. When the comparator and latch were drawn, their estimated wire loads left both schematics, since the extracted layout now gives each cell's own wiring. The wires between the cells and out of the macro are not in either layout, so from then on nothing modelled them, and the decision delay read a little fast.

Estimates of those wires now sit at the level above. xschem/kotrel_analog.sch carries 1 fF on outp and on outn (the short links to the latch, which is placed beside the comparator) and 5 fF on cmp. The decision, offset and comparator_noise decks carry the same three loads. With them, the worst decision at ss_cold with no mismatch went from 5.99 ns to 6.13 ns (`signoff sim signoff/kotrel.toml decision --corner ss_cold --samples 0`, extracted, before the floorplan change of the first stage).
