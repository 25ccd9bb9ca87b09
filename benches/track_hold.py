#!/usr/bin/env python3
"""Fit of the held transfer curve from benches/track_hold.sp: odd terms and harmonics of a differential sine."""

import math
import os
import pathlib
import sys

import numpy

CENTER = 0.6              # input common mode, V
AMPLITUDE = 0.535         # each side's peak at -1 dBFS, V
LEVELS = 15
DEGREE = 5
DATA = "track_hold.txt"


def read_levels(path):
    """Source levels and held top-plate voltages, in volts, from the deck's table."""
    lines = pathlib.Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["level_v", "held_v"]:
        raise ValueError(f"{path}: no 'level_v held_v' header")
    levels, held = [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected two numbers, got {line!r}")
        level, value = (float(field) for field in fields)
        if not (math.isfinite(level) and math.isfinite(value)):
            raise ValueError(f"{path}:{number}: not a number")
        # a held value far from its level is a failed measure (the deck writes 1e9)
        if abs(value - level) > 0.1:
            raise ValueError(f"{path}:{number}: held {value} V is not near its level {level} V")
        levels.append(level)
        held.append(value)
    if len(levels) < DEGREE + 3:
        raise ValueError(f"{path}: {len(levels)} levels, too few for a degree {DEGREE} fit")
    return numpy.array(levels), numpy.array(held)


def odd_terms(levels, held, center=CENTER):
    """Differential odd terms of one side's held curve.

    Each side holds y(center + u), the other y(center - u), so the differential
    output is y(c + u) - y(c - u) for a differential input x = 2u. The fit in u
    gives d(x) = gain x + c3 x^3 + c5 x^5, with x in volts.
    """
    u = numpy.asarray(levels) - center
    if numpy.ptp(u) <= 0:
        raise ValueError("the levels do not span a range")
    coefficients = numpy.polynomial.polynomial.polyfit(u, numpy.asarray(held), DEGREE)
    gain = coefficients[1]
    c3 = coefficients[3] / 4
    c5 = coefficients[5] / 16
    return gain, c3, c5


def harmonics(gain, c3, c5, amplitude=AMPLITUDE):
    """Amplitudes (V) of the 1st, 3rd and 5th harmonic of d(x) for x = 2 A sin(wt)."""
    peak = 2 * amplitude
    first = gain * peak + 0.75 * c3 * peak**3 + 0.625 * c5 * peak**5
    third = -0.25 * c3 * peak**3 - 0.3125 * c5 * peak**5
    fifth = 0.0625 * c5 * peak**5
    return first, third, fifth


def decibels(ratio):
    if ratio == 0:
        return -math.inf
    return 20 * math.log10(abs(ratio))


def report(path):
    levels, held = read_levels(path)
    gain, c3, c5 = odd_terms(levels, held)
    first, third, fifth = harmonics(gain, c3, c5)
    if first <= 0:
        raise ValueError(f"the fundamental is {first} V, the fit is wrong")
    pedestal = held - levels
    return {
        "gain": gain,
        "c3_per_v2": c3,
        "c5_per_v4": c5,
        "h1_v": first,
        "h3_v": third,
        "h5_v": fifth,
        "hd3_db": decibels(third / first),
        "hd5_db": decibels(fifth / first),
        "pedestal_min_mv": 1e3 * pedestal.min(),
        "pedestal_max_mv": 1e3 * pedestal.max(),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in report(pathlib.Path(folder) / DATA).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"track_hold: {error}", file=sys.stderr)
        sys.exit(1)
