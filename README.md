# Kotrel

Kotrel is a 10-bit, 400 kS/s differential SAR ADC macro on SKY130 for the
receive channel of an electromagnetic tracking sensor in a bronchoscope tip.
A planar pickup coil and a 60 dB amplifier feed it a 20 kHz tone, and the
tracking loop looks at that tone through a 100 Hz band. In that band the
coil's thermal noise is 46 uV rms at the ADC input, and the ADC is designed to
stay well below it (21.9 uV in the noise budget, 30 uV allowed).

The macro holds five analog blocks, drawn in xschem on the sky130A kit, and
the SAR logic in SystemVerilog. A bootstrapped switch on each side samples the
input onto the top plates of a binary MIM capacitor DAC of 1024 units a side.
Inverters supplied from the reference drive the bottom plates. A double-tail
dynamic comparator, sized for 1.5 V at the slow corner and for an input noise
near 0.7 mV, compares the two top plates, and a NOR latch holds each decision
for the logic. One conversion takes 13 cycles of a 5.2 MHz clock.

```
 inp --[bootstrap_switch]--+-- top_p ---+---[comparator]--outp--[sr_latch]--q--> sar_logic
                           |            |        ^    --outn-->                     |
                     [cdac, p side]     |     cmp_clk <-----------------------------+
                           |            |                                           |
                 [cdac_driver, p side] <------------------------ dac_p[9:0] --------+
                                        |                                           |
 inn --[bootstrap_switch]--+-- top_n ---+   (the n side mirrors the p side)         |
                           |                                                        |
                 [cdac_driver, n side] <------------------------ dac_n[9:0] --------+
                                                 sample, data[9:0], valid <---------+
```

## Results

Every figure below is from the schematic (no block is drawn yet) and names
the run that made it. The figures of the comparator noise are estimates from
.noise, since ngspice has no periodic noise analysis.

| Row (specification's limit) | Figure | Source and run | Status |
|---|---|---|---|
| conversion_typical: whole ADC at tt, every code within 2 LSB of the best-fit sine | 0.60 LSB | schematic, `signoff sim signoff/kotrel.toml adc --corner tt,ss_cold,ff_hot -j 3` | met |
| conversion: the same at every corner | 0.60 LSB worst (tt), 0.47 LSB at ss_cold, 0.49 LSB at ff_hot | schematic, the same run | met |
| comparator_decision: 1 mV beyond offset, both signs, ss_cold, 40 samples, 20 ns or less | 3.55 ns worst of 80 decisions | schematic, `signoff sim signoff/kotrel.toml decision --corner ss_cold --samples 40` | met on the schematic, the extracted layout is pending |
| comparator_offset: sigma of 40 samples at tt, 10 mV or less | 5.76 mV | schematic, `signoff sim signoff/kotrel.toml offset --corner tt --samples 40` | met |
| noise: input-referred in 100 Hz around 20 kHz, model, 30 uV or less | not measured | the model bench is not written | pending |
| sndr: 20 kHz at -1 dBFS, model, worst corner, 56 dB or more | not measured | the model bench is not written | pending |
| power: analog on transistors plus routed logic at tt, 80 uW or less | 4.47 uW analog (vdd 2.14 uW, vref 2.33 uW), logic not yet reported | schematic, `signoff sim signoff/kotrel.toml power --corner tt` | pending, the flow is not run |
| model_agreement: model codes within 1 LSB of transistor codes | not measured | the model is not written | pending |
| logic_bench, logic_reset, logic_routed, logic_setup_slack, logic_hold_slack | not measured | the model bench and the flow are not written | pending |

The comparator's noise estimate (benches/comparator_noise.sp, `signoff sim
signoff/kotrel.toml comparator_noise --corner C` at each corner) reads
0.537 mV at ss_cold, 0.567 mV at tt and 0.636 mV at ff_hot, inside the 0.5 mV
to 0.7 mV window of the noise budget (doc/noise_budget.rst). No row judges it
directly; the model's noise row will.

## Pins

The analog macro is `kotrel_analog` (xschem/kotrel_analog.sch). The SAR logic
(rtl/sar_logic.sv) sits beside it and drives it through its output cells.

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | differential input, 2.4 Vpp full scale around 0.6 V |
| sample | in | high while the top plates track the input, from the logic |
| cmp_clk | in | comparator clock, high to evaluate, from the logic |
| dac_p[9:0] | in | p-side bottom-plate controls, the complement of the SAR register |
| dac_n[9:0] | in | n-side bottom-plate controls, the SAR register |
| cmp | out | latched decision, high when top_p is above top_n |
| vdd | supply | 1.5 V to 1.98 V |
| vref | supply | 1.2 V reference for the bottom plates |
| vss | supply | ground |

| Logic pin | Direction | Description |
|---|---|---|
| clk | in | 5.2 MHz conversion clock |
| rst_n | in | asynchronous reset, active low |
| cmp | in | decision from the macro |
| sample, cmp_clk, dac_p[9:0], dac_n[9:0] | out | controls of the macro |
| data[9:0] | out | result in offset binary, 512 at zero input |
| valid | out | high for one clock cycle after each conversion |

## Build and test

Two commands do all the work on a fresh machine:

```
make          # build the netlists and the RTL, then run one conversion run at typical and print its codes
make check    # the measurement tests, then signoff run on each configuration in signoff/, then the open items
```

`.ci/run` installs the Python packages, checks the tools and calls
`make check`. The project needs these tools on the machine: ngspice 45 with
its Icarus d_cosim plug-in, Icarus Verilog, xschem, the sky130A kit under
$PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`.

`signoff` is the project's sign-off command. It runs every bench at the
typical, slow and fast corners with fixed-seed mismatch where a row asks for
it, and holds each figure to the specification's locked limits. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items in signoff/pending, which
CI prints. While designing, `signoff sim signoff/kotrel.toml BENCH --corner tt`
runs one bench at one corner.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol per block, and the generator of the DAC array (cdac.py, which writes cdac.spice) |
| rtl/ | the SAR logic |
| benches/ | ngspice decks, the whole-ADC bench script and its measurement code |
| tests/ | pytest tests of the measurement code and the logic, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open items |
| doc/ | the noise budget, the design review table, design notes and the notes on design failures |

Build products go to build/ and are never committed. The model, the OpenROAD
flow, the layout of the comparator and latch, and the datasheet are not built
yet, and stand in signoff/pending.
