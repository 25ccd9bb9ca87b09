#!/usr/bin/env python3
"""Systematic bit errors and top-plate parasitic share of the DAC, from benches/dac_weights.sp."""

import os
import pathlib
import sys

import blocks

DATA = "dac_weights.txt"
SIDES = "pn"


def bit_errors(caps):
    """Each bit's error against its unit count, in LSB.

    Each bit is held against the mean unit of the other bits, so a common scale
    (the top-plate parasitic, a corner's capacitance) is no error, and the
    error of bit 9 is its step's DNL at mid-scale.
    """
    if len(caps) != blocks.BITS:
        raise ValueError(f"{len(caps)} bit capacitances, not {blocks.BITS}")
    units = 2 ** blocks.BITS - 1
    errors = []
    for bit, cap in enumerate(caps):
        unit = (sum(caps) - cap) / (units - 2 ** bit)
        if not unit > 0:
            raise ValueError("the bits hold no capacitance")
        errors.append(cap / unit - 2 ** bit)
    return errors


def report(text):
    weights = blocks.weights_from_log(text)
    figures = {}
    worst = (0.0, "")
    for side in SIDES:
        caps = [weights[f"cap_{side}{bit}"] for bit in range(blocks.BITS)]
        errors = bit_errors(caps)
        for bit, error in enumerate(errors):
            figures[f"error_{side}{bit}_lsb"] = error
            if abs(error) > abs(worst[0]) or not worst[1]:
                worst = (error, f"{side}{bit}")
        figures[f"parasitic_share_{side}_pct"] = 100 * weights[f"parasitic_{side}"] / weights[f"total_{side}"]
        figures[f"total_{side}_ff"] = weights[f"total_{side}"]
    figures["bit_error_lsb"] = abs(worst[0])
    figures["parasitic_share_pct"] = max(figures[f"parasitic_share_{side}_pct"] for side in SIDES)
    return figures, worst[1]


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / DATA
    figures, worst_bit = report(path.read_text())
    print(f"worst bit: {worst_bit}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        sys.exit(1)
