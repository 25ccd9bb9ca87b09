# Sampling switch, DAC and drivers

Each side samples the input onto the top plate of its DAC through a bootstrapped NMOS switch in the style of Abo and Gray. While sample is low, MCHGTOP and MCHGBOT hold the boost capacitor CBOOST (a 12 um by 12 um kit MIM, about 300 fF) across vdd, so it is charged by a static path and the first conversion after reset finds it full. When sample rises, MKICK starts the turn-on, MCTLUP and MTOP lift the switch gate to vin plus the boost voltage, and MBOT ties the capacitor's bottom plate to vin. When sample falls, MDIS2 and its cascode MDIS1 pull the gate to vss. MSW itself is 2.2/0.15 um, a trade between on-resistance and charge injection (doc/failures/sampling-charge-injection.md).

The DAC is 1024 units of sky130_fd_pr__cap_mim_m3_1 (1 um by 1 um, about 2.65 fF) a side. Bit k has 2^k units, and one dummy unit has its bottom plate on vss. It never switches, so its level does not enter the residue. xschem/cdac.py types out the array with every unit as its own instance, so each unit takes its own mismatch draw, and adds estimated wire loads of 110 fF on the top plate (about 4 % of the array) and 5 fF plus 0.25 fF a unit on each bottom plate.

Each bit of cdac_driver is an inverter from vdd followed by an output inverter from vref, so a high in[k] puts bot[k] at vref. Bit 9 has a 4 um PMOS and a 1.5 um NMOS, and the widths halve bit by bit down to the 0.42 um minimum at bit 5.

## Results (schematic)

The first three rows come from `signoff sim signoff/kotrel.toml sampler --corner C` (benches/sampler.sp, one side tracking a 1.2 V input, the top of the range where the switch is weakest). The others come from scratch decks run while sizing, which are not kept.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Boost voltage at the first sampling edge after power-up, V | 1.80 | 1.50 | 1.98 |
| Track error at the sampling instant, LSB | 0.00015 | 0.00008 | 0.0013 |
| Hold droop over 1.8 us, LSB | 0.0009 | 0.0004 | 0.012 |
| Bit 9 settling to 1/4 LSB from the logic edge, ns | 5.4 | 9.8 | 3.6 |
| Switch resistance, 0 V to 1.2 V input, Ohm | | 598 to 835 | |
| Off leakage at 0 V or 1.2 V, pA | | | 34 or less |
| Third harmonic of the held pedestal, -1 dBFS sine, dB | -80 | -70.7 | -72.5 |

The third harmonic is fitted from the held pedestal at 13 DC input levels, taking the differential odd part for a -1 dBFS sine. At ss_cold it uses the whole 70 dB distortion allowance of the plan, and it barely moves with the switch width. A dummy half-size switch for charge cancellation is the next step if the model bench's hd3_db confirms it.

Note that the plan asks that no device see more than vdd at 1.98 V. In steady state none does, but at the sample edges the switch, the charge PMOS and the discharge cascode see peaks of 2.005 V with the ff_hot models and up to 2.065 V with the tt and ss models at 1.98 V, each for less than a nanosecond. This is open and is listed in signoff/pending.

The pedestal needs `.option reltol=1e-5` in benches/sampler.sp, because at the default tolerance ngspice moved it by 2 mV with the time step (doc/failures/sampling-injection-tolerance.md).
