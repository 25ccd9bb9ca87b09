# Layout: the folded poly resistors extracted at the wrong length

The four edge-filter resistors (res_high_po_0p35, 84 um and 63 um in the schematic) are folded by the kit generator's snake option. The generator leaves the snake's end contacts without mcon or metal1, so the first extraction found the resistors open at one end. The script now adds the contacts and metal at both ends.

The length that Magic extracts from the GDS then differed from the one it extracts from its own cell, and it jumped at some finger lengths (a 10.905 um finger read 84.69 um in all). The finger lengths (10.9 um for the 84 um resistor in 8 fingers, 11.08 um for the others in 6) were chosen by scanning the extracted length, which now reads 83.95 um and 62.97 um. signoff's LVS does not compare resistor bodies, so this was checked on the extracted netlist by hand.
