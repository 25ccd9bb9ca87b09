# Layout: the switch's GDS lost the resistor implant when written after Magic's DRC

The first bootstrap switch script ran Magic's full-rule check and then wrote the GDS, as layout/comparator.tcl does. The GDS then had no rpm implant (86/20) on the generated high-resistance poly resistors, so the kit's KLayout deck flagged rpm.1a and LVS saw sky130_fd_pr__res_generic_po instead of the schematic's res_high_po_0p35 (`signoff run signoff/bootstrap_switch.toml --only drc,lvs`).

layout/bootstrap_switch.tcl now writes the GDS first and runs the DRC check after it. The comparator's cells have no resistor, so their order was left as it was.
