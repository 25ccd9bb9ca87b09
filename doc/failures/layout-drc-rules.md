# Layout: contact and well rules met while drawing

Magic's full rules (`drc style drc(full)` in layout/comparator.tcl) flagged these on the first cut, each fixed in the helpers of the script. The kit's KLayout deck agreed once they were gone (`signoff run signoff/comparator.toml --only drc,lvs`).

| Rule | What was drawn | Fix |
|---|---|---|
| via.5a, met2.5 | via1 as a bare 0.26 um square | metal1 and metal2 0.32 um long in one direction |
| met3.4, via2.4a | via2 as a 0.28 um square | metal3 0.33 um square, metal2 0.37 um long |
| met3.2 | 0.3 um metal3 tracks with 0.33 um via pads on them | tracks as wide as the pads, on a 0.7 um pitch |
| licon.7 | tap contact 0.1 um inside the tap at its ends | 0.15 um, so one direction has the 0.12 um |
| diff/tap.10 | n tap ending at the edge of the n well | well 0.2 um beyond the tap |
| met2.1 | a horizontal metal2 ending at the centre of a vertical one | horizontal wires extended by half their width past each end |
