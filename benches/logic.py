#!/usr/bin/env python3
"""SAR logic in Icarus: the self-checking bench around the nominal model, and the reset test."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model/nominal.params"
TIMEOUT_S = 300

SOURCES = {
    "logic_tb": ["rtl/sar_logic.sv", "model/kotrel_model.sv", "benches/sar_sequence.sv", "benches/logic_tb.sv"],
    "reset_tb": ["rtl/sar_logic.sv", "benches/reset_tb.sv"],
}
PLUSARGS = {
    "logic_tb": [f"+model_params={PARAMS}"],
    "reset_tb": [],
}

LOGIC_SUMMARY = re.compile(r"summary conversions (\d+) wrong_codes (\d+) sequence_errors (\d+) "
                           r"missing (\d+) unreached (\d+) guarded (\d+)")
RESET_SUMMARY = re.compile(r"summary checks (\d+) unknown_outputs (\d+) state_errors (\d+)")

# Only the conversion placed right on a threshold should land in the guard band.
GUARDED_MOST = 5


def summary(output, pattern):
    """The counts of the one summary line, and the number of error lines."""
    lines = output.splitlines()
    found = [line for line in lines if line.startswith("summary")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} summary lines, not one")
    match = pattern.fullmatch(found[0].strip())
    if not match:
        raise ValueError(f"garbled summary line: {found[0]!r}")
    errors = sum(1 for line in lines if line.startswith("error"))
    return [int(group) for group in match.groups()], errors


def logic_failures(output):
    """Wrong codes, sequence errors, missing conversions and unreached codes of logic_tb."""
    (conversions, wrong, sequence, missing, unreached, guarded), errors = summary(output, LOGIC_SUMMARY)
    failures = wrong + sequence + missing + unreached
    if errors != failures:
        raise ValueError(f"{errors} error lines against {failures} failures in the summary")
    if conversions + missing == 0:
        raise ValueError("the bench sampled no conversion")
    if guarded > GUARDED_MOST:
        raise ValueError(f"{guarded} conversions within the guard band, more than {GUARDED_MOST}")
    return failures


def reset_unknowns(output):
    """Unknown outputs and reset-state errors of reset_tb."""
    (checks, unknowns, state_errors), errors = summary(output, RESET_SUMMARY)
    if errors != unknowns + state_errors:
        raise ValueError(f"{errors} error lines against {unknowns + state_errors} errors in the summary")
    if checks == 0:
        raise ValueError("the reset test checked no output")
    return unknowns + state_errors


def simulate(folder, name):
    """Compile and run one testbench; its output, with the log kept in the folder."""
    compiled = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(ROOT / path) for path in SOURCES[name]],
                           capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise RuntimeError(f"iverilog failed on {name}; see {log}")
    done = subprocess.run(["vvp", "-n", str(compiled)] + PLUSARGS[name], cwd=folder,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)", done.stdout + done.stderr, re.MULTILINE):
        raise RuntimeError(f"vvp failed on {name} (exit code {done.returncode}); see {log}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    try:
        logic_output = simulate(arguments.out, "logic_tb")
        reset_output = simulate(arguments.out, "reset_tb")
        failures = logic_failures(logic_output)
        unknowns = reset_unknowns(reset_output)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")

    # the first few errors of each bench, then its summary
    for output in (logic_output, reset_output):
        lines = output.splitlines()
        errors = [line for line in lines if line.startswith("error")]
        for line in errors[:10]:
            print(line)
        if len(errors) > 10:
            print(f"({len(errors) - 10} more errors)")
        for line in lines:
            if line.startswith(("model", "summary")):
                print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
