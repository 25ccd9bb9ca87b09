# Layout: MIM rules met while drawing the bootstrap switch

Magic's full rules flagged these on the first cuts of the switch, each fixed in layout/bootstrap_switch.tcl. The kit's KLayout deck agreed once they were gone (`signoff run signoff/bootstrap_switch.toml --only drc,lvs`).

| Rule | What was drawn | Fix |
|---|---|---|
| capm.11 | CBOOST's metal3 plate (boost_bot) reaching under CBOT's capm | CBOOST's plate reaches out below its capm instead, and CBOT's metal4 comes round to it through via3 |
| via3.1 | a bare 0.32 um via3 square | via3 drawn with its metal3 and metal4 enclosure, 0.4 um in all |
| met4.3 | metal4 flush with the MIM contact | metal4 0.005 um past the contact on every side |
