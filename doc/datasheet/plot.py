#!/usr/bin/env python3
"""Curves of the datasheet, drawn from the runs of `make datasheet` (build/datasheet)."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402
import sinefit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TONE_HZ = 20e3
SIZE = (6.0, 3.6)
DPI = 110


def run_folder(runs, bench, corner):
    folder = runs / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no run of {bench} at {corner}")
    return folder


def read_table(path, columns):
    """Rows of numbers under a header line that names the columns."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise ValueError(f"{path}: the header is not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: expected {len(columns)} numbers, got {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no rows")
    return numpy.array(rows)


def decision_plot(runs, output):
    """Decision delay against the input beyond the offset, schematic-level benches on the extracted comparator."""
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(run_folder(runs, "decision_curve", corner) / "decision_curve.txt",
                           ["level_mv", "delay_rise_ns", "delay_fall_ns"])
        level, rise, fall = table.T
        if numpy.any(rise <= 0) or numpy.any(fall <= 0):
            raise ValueError(f"decision_curve at {corner}: a level decided wrong or too late")
        axes.semilogx(level, numpy.maximum(rise, fall), marker="o", label=corner)
    axes.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    axes.text(0.12, 19.2, "comparator_decision limit (ss_cold, 1 mV)", fontsize=7, color="grey", va="top")
    axes.set_xlabel("input beyond the offset (mV)")
    axes.set_ylabel("cmp_clk to q, slower sign (ns)")
    axes.set_ylim(0, 21)
    axes.set_title("Comparator and latch, extracted: decision_curve bench", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    pyplot.close(figure)


def codes_plot(runs, output):
    """Transistor codes of the adc bench at tt against their best-fit sine."""
    conversions = codes.read(run_folder(runs, "adc", "tt") / "codes.txt")[:20]
    if len(conversions) < 20:
        raise ValueError(f"adc at tt: {len(conversions)} conversions, not 20")
    times, values = (numpy.array(column) for column in zip(*conversions))
    amplitude, phase, offset, residuals = sinefit.fit(times, values, TONE_HZ)
    fine = numpy.linspace(times[0], times[-1], 400)
    fitted = offset + amplitude * numpy.sin(2 * numpy.pi * TONE_HZ * fine + phase)

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True,
                                            gridspec_kw={"height_ratios": [2, 1]})
    top.plot(fine * 1e6, fitted, color="grey", linewidth=0.8, label="best-fit sine")
    top.plot(times * 1e6, values, "o", markersize=4, label="codes")
    top.set_ylabel("code")
    top.set_title("Whole ADC on transistors at tt (comparator and latch extracted): adc bench", fontsize=9)
    top.legend(fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.stem(times * 1e6, residuals, basefmt=" ")
    bottom.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("code - fit (LSB)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-2.5, 2.5)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=pathlib.Path, help="folder of the datasheet's signoff sim runs")
    parser.add_argument("output", type=pathlib.Path, help="folder for the PNG files")
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    decision_plot(arguments.runs, arguments.output / "decision.png")
    codes_plot(arguments.runs, arguments.output / "codes.png")


if __name__ == "__main__":
    main()
