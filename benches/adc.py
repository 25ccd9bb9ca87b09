#!/usr/bin/env python3
"""Whole Kotrel ADC on transistors with the SAR RTL in d_cosim: 20 conversions of a 20 kHz sine at -1 dBFS."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
import sinefit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CLOCK_HZ = 5.2e6
CYCLES = 13
CONVERSIONS = 20
TONE_HZ = 20e3
FULL_SCALE = 2.4          # differential peak to peak
LEVEL_DBFS = -1.0
RESET_CYCLES = 10         # supply ramp and reset before the first conversion
BITS = range(9, -1, -1)

DECK = """\
* Kotrel whole ADC at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/build/xschem/kotrel_analog.top.spice"
.include "{root}/benches/sar_io.spice"

* supplies: vdd and the logic ramp together, the reference comes through 10 Ohm
Vdd vdd 0 PWL(0 0 1u {vdd})
Vref vref_source 0 PWL(0 0 1u {vref})
Rref vref_source vref 10
Vlogic vlogic 0 PWL(0 0 1u {vdd})

* clock high in the first half of each period, reset released in a low half
Vclk clk_source 0 PULSE(0 {vdd} 0 1n 1n {high} {period})
Rclk clk_source clk 50
Vrst rst_source 0 PWL(0 0 {release} 0 {release_end} {vdd})
Rrst rst_source rst_n 50

* differential sine through 1 kOhm a side
Vinp inp_source 0 SIN(0.6 {half_amplitude} {tone} 0 0 {phase})
Rinp inp_source inp 1k
Vinn inn_source 0 SIN(0.6 {minus_half_amplitude} {tone} 0 0 {phase})
Rinn inn_source inn 1k

* The clock edges that reach the comparator come from event bridges, which give
* ngspice no breakpoint, and a coarse first step across the start of
* regeneration flipped decisions several mV from threshold. This source only
* sets time points through each decision and sampling window.
Vsteps steps 0 PWL({steps})
Rsteps steps 0 1k

Xadc inp inn sample cmp_clk {dac_p} {dac_n} cmp vdd vref 0 kotrel_analog
Xlogic clk rst_n cmp sample cmp_clk {dac_p} {dac_n} {data} valid vlogic 0 sar_io

.option reltol=1e-4

.control
set num_threads=1
save {saved}
tran 1n {stop}
{readout}
{power}
.endc
.end
"""

POWER = """\
meas tran vdd_current avg i(vdd) from={start} to={end}
meas tran vref_current avg i(vref) from={start} to={end}"""


def time_points(first, period):
    """Corners for Vsteps through every sampling edge and every decision.

    The spacings (19 ps and 47 ps, 3 ps off the clock edges) share no multiple
    with the bridges' 0.1 ns delays. A grid that did put a corner within 1e-21 s
    of a bridge event, and ngspice stopped with a time step too small.
    """
    points = []
    for conversion in range(CONVERSIONS + 1):
        start = first + conversion * CYCLES * period
        sampling = start + 3 * period
        points += [sampling - 0.5e-9 + 3e-12 + step * 19e-12 for step in range(158)]
        for cycle in range(3, CYCLES):
            decision = start + (cycle + 0.5) * period
            points += [decision - 0.5e-9 + 3e-12 + step * 47e-12 for step in range(138)]
    corners = ["0 0"] + [f"{time:.9e} {1e-3 * (index % 2)}" for index, time in enumerate(sorted(points), 1)]
    return "\n+ ".join(corners)


def deck(environment, power):
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    period = 1 / CLOCK_HZ
    half_amplitude = FULL_SCALE / 4 * 10 ** (LEVEL_DBFS / 20)
    release = (RESET_CYCLES + 0.75) * period
    first = (RESET_CYCLES + 1) * period
    stop = first + (CONVERSIONS * CYCLES + 1.5) * period
    data = " ".join(f"data[{bit}]" for bit in BITS)
    readout = codes.readout_commands("codes.txt")
    return DECK.format(
        corner=environment["SIGNOFF_CORNER"], header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
        root=ROOT, vdd=vdd, vref=vref, high=f"{period / 2 - 1e-9:.6e}", period=f"{period:.6e}",
        release=f"{release:.6e}", release_end=f"{release + 1e-9:.6e}", half_amplitude=f"{half_amplitude:.6f}",
        minus_half_amplitude=f"{-half_amplitude:.6f}", tone=TONE_HZ, phase=17.0,
        dac_p=" ".join(f"dac_p[{bit}]" for bit in BITS), dac_n=" ".join(f"dac_n[{bit}]" for bit in BITS), data=data,
        saved=codes.saved_nodes() + (" i(vdd) i(vref)" if power else ""), stop=f"{stop:.6e}", readout=readout,
        steps=time_points(first, period),
        power=POWER.format(start=f"{first:.6e}", end=f"{first + CONVERSIONS * CYCLES * period:.6e}") if power else "")


def run(folder, text):
    (folder / "adc.sp").write_text(text)
    (folder / "sar_cosim.vvp").unlink(missing_ok=True)
    (folder / "sar_cosim.vvp").symlink_to(ROOT / "build/rtl/sar_cosim.vvp")
    started = time.time()
    with open(folder / "adc.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    log = (folder / "adc.log").read_text(errors="replace")
    bad = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|aborted|timestep too small|singular matrix", line)]
    if done.returncode != 0 or bad:
        sys.exit(f"adc: ngspice failed ({bad[0] if bad else 'exit code %d' % done.returncode}); see {folder}/adc.log")
    print(f"ngspice took {time.time() - started:.0f} s")
    return log


def measured(log, name):
    """The one value that a meas line of this name printed in the log."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ValueError(f"the log has {len(found)} values of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{name} is {found[0]!r}, not a number") from None


def supply_power(log, vdd, vref):
    """(vdd, vref) power in uW from the sources' mean currents, which are negative while they deliver."""
    powers = (-measured(log, "vdd_current") * vdd * 1e6, -measured(log, "vref_current") * vref * 1e6)
    if min(powers) < 0:
        raise ValueError(f"a supply absorbs power ({powers[0]:.4g} uW, {powers[1]:.4g} uW), so a source is reversed")
    return powers


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", action="store_true", help="print the analog supply and reference power")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    log = run(folder, deck(os.environ, arguments.power))

    if arguments.power:
        try:
            vdd_power, vref_power = supply_power(log, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))
        except ValueError as error:
            sys.exit(f"adc: {error}")
        print(f"vdd_power_uw = {vdd_power:.4g}")
        print(f"vref_power_uw = {vref_power:.4g}")
        print(f"analog_power_uw = {vdd_power + vref_power:.4g}")
        return

    conversions = codes.read(folder / "codes.txt")
    if len(conversions) < CONVERSIONS:
        sys.exit(f"adc: {len(conversions)} conversions finished, not {CONVERSIONS}")
    conversions = conversions[:CONVERSIONS]
    for number, (when, code) in enumerate(conversions, 1):
        print(f"conversion {number} at {when * 1e6:.4f} us: code {code}")
    times, values = zip(*conversions)
    amplitude, _, offset, residuals = sinefit.fit(times, values, TONE_HZ)
    print(f"fit: amplitude {amplitude:.2f} LSB, offset {offset:.2f} LSB")
    print(f"code_error_lsb = {max(abs(value) for value in residuals):.4f}")


if __name__ == "__main__":
    main()
