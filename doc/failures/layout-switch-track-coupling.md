# Layout: Miller coupling between the switch's logic tracks raised the device stress

In the first routed switch each logic inverter's input and output tracks ran side by side on metal3. The extracted netlist showed 1.5 fF to 2.2 fF between them, more than the devices' own gate-drain capacitance, and the sampler bench read 5 mV to 10 mV more peak device voltage than the schematic (`signoff sim signoff/bootstrap_switch.toml sampler --corner tt,ss_cold,ff_hot -j 2`, against the same with `--schematic`). The edge filters exist to keep those Miller kicks small (doc/failures/sampling-overstress.md).

The upper tracks now have a vss shield between every two, which about halves the coupling and takes back about half of the extra stress. The drawn switch still reads 2 mV to 4.5 mV more than the schematic, 7 mV to 11 mV over vdd at the sign-off corners, and the overstress item stays open.
