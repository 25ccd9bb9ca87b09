#!/usr/bin/env python3
"""Kotrel SAR logic through the stock OpenROAD flow, then its timing at the slow and fast corners."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
STA_SCRIPT = ROOT / "flow/sta.tcl"
LIBRARIES = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v44.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DERATES = {"early": 0.95, "late": 1.05}
CORES = 2
FLOW_MINUTES = 20
STA_MINUTES = 5


class ReportError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text!r}, so no path was timed")
    return value


# Report readers

def route_violations(log, drc_report):
    """Violations left by the detailed router: its last count, which its DRC report must repeat."""
    if "Complete detail routing" not in log:
        raise ReportError("the route log does not say that detailed routing completed")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log)
    if not counts:
        raise ReportError("the route log holds no violation count")
    try:
        count = int(counts[-1])
    except ValueError:
        raise ReportError(f"the last violation count is {counts[-1]!r}, not a whole number") from None
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if listed != count:
        raise ReportError(f"the route log counts {count} violations but the DRC report lists {listed}")
    return count


def worst_slacks(log):
    """(setup, hold) worst slack in ns from one timing run's report_worst_slack lines."""
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", log)
        if len(found) != 1:
            raise ReportError(f"the timing report has {len(found)} worst {side} slacks, not one")
        slacks.append(number(found[0], f"the worst {side} slack"))
    return tuple(slacks)


def check_derates(sdc):
    """The 5% early and late derate must be among the constraints that the timer read."""
    for side, factor in DERATES.items():
        found = re.findall(rf"(?m)^set_timing_derate -{side} (\S+)\s*$", sdc)
        if not found or any(abs(number(value, f"the {side} derate") - factor) > 1e-6 for value in found):
            raise ReportError(f"the constraints as read carry no {side} derate of {factor}")


def worst_over_corners(slacks):
    """The least setup and the least hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise ReportError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


# Runs

def work_folder(folder):
    """The flow's work area: never in the flow's own tree, and in the project only under build/."""
    folder = pathlib.Path(folder).resolve()
    flow_home = pathlib.Path(os.environ["FLOW_HOME"]).resolve()
    if folder.is_relative_to(flow_home):
        sys.exit(f"flow: {folder} lies inside FLOW_HOME")
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        sys.exit(f"flow: {folder} lies in the source tree, outside build/")
    return folder


def tools():
    missing = [tool for tool in ("openroad", "yosys", "klayout", "make") if shutil.which(tool) is None]
    if "FLOW_HOME" not in os.environ or not (pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        missing.append("FLOW_HOME (the OpenROAD flow scripts)")
    if "PDK_ROOT" not in os.environ or not (pathlib.Path(os.environ["PDK_ROOT"]) / LIBRARIES).is_dir():
        missing.append("PDK_ROOT (the sky130A kit)")
    if missing:
        sys.exit("flow: missing " + ", ".join(missing))


def run_flow(folder):
    """Run the whole flow into folder/work; returns the folders of its results, logs and reports."""
    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # The stock flow's make breaks under a parallel job server, so a calling
    # make (make -j datasheet) must not hand its flags down.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    started = time.time()
    with open(folder / "flow.log", "w") as stream:
        try:
            done = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            sys.exit(f"flow: the flow ran past {FLOW_MINUTES} minutes; see {folder}/flow.log")
    if done.returncode != 0:
        sys.exit(f"flow: make exited with {done.returncode}; see {folder}/flow.log")
    print(f"the flow took {time.time() - started:.0f} s")
    tail = "sky130hd/sar_logic/base"
    return {kind: work / kind / tail for kind in ("results", "logs", "reports")}


def run_openroad(script, folder, name, variables, what):
    """Runs one OpenROAD script in folder with extra environment variables; returns its log.

    A time-out, a non-zero exit or an error line stops the bench, naming `what`.
    """
    log = folder / f"{name}.log"
    environment = dict(os.environ, **variables)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                  env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=STA_MINUTES * 60)
        except subprocess.TimeoutExpired:
            sys.exit(f"{what} ran past {STA_MINUTES} minutes; see {log}")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"(?i)\s*(\[)?error", line)]
    if done.returncode != 0 or errors:
        sys.exit(f"{what} failed ({errors[0] if errors else done.returncode}); see {log}")
    return text


def run_sta(folder, results, corner):
    """Time the final layout with one corner's library; returns the log."""
    variables = {"LIBERTY": f"{os.environ['PDK_ROOT']}/{LIBRARIES}/{CORNERS[corner]}",
                 "ODB": str(results / "6_final.odb"), "SPEF": str(results / "6_final.spef"), "SDC": str(SDC),
                 "OUTPUT_SDC": str(folder / f"sta_{corner}.sdc")}
    return run_openroad(STA_SCRIPT, folder, f"sta_{corner}", variables, f"flow: timing at {corner}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="where the flow works (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.folder:
        sys.exit("flow: give a folder, or run under signoff")
    tools()
    folder = work_folder(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = run_flow(folder)

    try:
        violations = route_violations((paths["logs"] / "5_2_route.log").read_text(errors="replace"),
                                      (paths["reports"] / "5_route_drc.rpt").read_text(errors="replace"))
        slacks = {}
        for corner in CORNERS:
            log = run_sta(folder, paths["results"], corner)
            check_derates((folder / f"sta_{corner}.sdc").read_text())
            slacks[corner] = worst_slacks(log)
            cells = re.search(r"(?m)^logic cells .*$", log)
            print(f"{corner}: setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns"
                  + (f", {cells.group(0)}" if cells else ""))
        setup, hold = worst_over_corners(slacks)
    except (OSError, ReportError) as error:
        sys.exit(f"flow: {error}")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
