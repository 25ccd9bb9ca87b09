"""Parsing of the logic bench's output, and the logic bench on the real RTL."""

import pathlib
import shutil
import subprocess
import sys

import pytest

import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LOGIC = (CASES / "logic_tb_failing.log").read_text()
RESET = (CASES / "reset_tb_failing.log").read_text()


def test_logic_failures_add_every_kind():
    assert logic.logic_failures(LOGIC) == 10


def test_reset_unknowns_add_unknowns_and_state_errors():
    assert logic.reset_unknowns(RESET) == 3


def test_clean_runs_count_zero():
    assert logic.logic_failures(
        "summary conversions 5189 wrong_codes 0 sequence_errors 0 missing 0 unreached 0 guarded 1\n") == 0
    assert logic.reset_unknowns("summary checks 219 unknown_outputs 0 state_errors 0\n") == 0


@pytest.mark.parametrize("output", [
    "",
    "\n".join(line for line in LOGIC.splitlines() if not line.startswith("summary")),
    LOGIC + "summary conversions 5188 wrong_codes 3 sequence_errors 3 missing 1 unreached 3 guarded 1\n",
    LOGIC.replace("wrong_codes 3", "wrong_codes three"),
    LOGIC.replace(" unreached 3", ""),
    LOGIC.replace("missing 1", "missing 2"),
    LOGIC.replace("error at 9000.000", "note at 9000.000"),
    LOGIC.replace("guarded 1", "guarded 40"),
    "summary conversions 0 wrong_codes 0 sequence_errors 0 missing 0 unreached 0 guarded 0\n",
    RESET,
])
def test_missing_or_garbled_logic_output_fails(output):
    with pytest.raises(ValueError):
        logic.logic_failures(output)


@pytest.mark.parametrize("output", [
    "",
    RESET.replace("summary", "sumary"),
    RESET.replace("state_errors 1", "state_errors 1.0"),
    RESET.replace("unknown_outputs 2", "unknown_outputs 1"),
    "summary checks 0 unknown_outputs 0 state_errors 0\n",
    LOGIC,
])
def test_missing_or_garbled_reset_output_fails(output):
    with pytest.raises(ValueError):
        logic.reset_unknowns(output)


def test_real_benches_pass_on_the_rtl(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert figures == ["failures = 0", "reset_unknowns = 0"]


@pytest.mark.parametrize("sources", [["tests/cases/fatal_tb.sv"], ["tests/cases/no_such_tb.sv"]])
def test_failed_run_or_compile_raises(tmp_path, monkeypatch, sources):
    monkeypatch.setitem(logic.SOURCES, "reset_tb", sources)
    with pytest.raises(RuntimeError):
        logic.simulate(tmp_path, "reset_tb")
