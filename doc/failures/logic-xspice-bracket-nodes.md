# XSPICE bridges refuse bus node names such as data[9]

The first sar_io drove its ports straight from the bridges, as in `[... data[9] ...]`. ngspice stopped with "Unexpected [ - Arrays of arrays not allowed" on a probe deck, because square brackets delimit XSPICE vectors. Naming the formal ports without brackets does not help, since the bench's actual node names are substituted into the a-device line when the subcircuit is expanded.

So every bridge in benches/sar_io.spice works on plain internal nodes (dac_p_a9, data_a9 and so on). The kit buffers then connect those to the bracketed ports, and data and valid, which have no buffer, go through a 1 Ohm resistor each.
