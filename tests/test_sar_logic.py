"""SAR logic in Icarus against an ideal comparator and DAC."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LSB = 2.4 / 1024
NAMED = 9
SWEEP = 2 * 1024
AFTER_RESETS = 3

CONVERSION = re.compile(r"conversion (\d+) vin_uv (-?\d+\.\d+) code (\d+)")
SUMMARY = re.compile(r"summary conversions (\d+) errors (\d+)")


def ideal_code(vin):
    return min(1023, max(0, 512 + round(vin / LSB)))


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("sar_logic")
    compiled = folder / "sar_logic_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl/sar_logic.sv"), str(ROOT / "benches/sar_sequence.sv"),
         str(ROOT / "tests/cases/sar_logic_tb.sv")],
        check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def results(simulation):
    conversions = []
    for line in simulation.splitlines():
        if line.startswith("conversion"):
            found = CONVERSION.fullmatch(line.strip())
            assert found, f"garbled line: {line!r}"
            conversions.append((float(found.group(2)) * 1e-6, int(found.group(3))))
    return conversions


def test_no_errors(simulation):
    errors = [line for line in simulation.splitlines() if line.startswith("error")]
    assert not errors, "\n".join(errors[:20])
    summaries = SUMMARY.findall(simulation)
    assert len(summaries) == 1, "the testbench did not finish"
    assert int(summaries[0][1]) == 0


def test_conversion_count(simulation, results):
    expected = NAMED + SWEEP + AFTER_RESETS
    assert len(results) == expected
    assert int(SUMMARY.findall(simulation)[0][0]) == expected


@pytest.mark.parametrize("vin, code", [
    (0.0, 512), (0.3, 640), (-0.3, 384), (1.19, 1020), (-1.19, 4),
    (1.2, 1023), (-1.2, 0), (1.5, 1023), (-1.5, 0)])
def test_known_answers(results, vin, code):
    found = [result for measured, result in results[:NAMED] if abs(measured - vin) < 1e-9]
    assert found == [code]


def test_every_code(results):
    sweep = results[NAMED:NAMED + SWEEP]
    wrong = [(vin, code) for vin, code in sweep if code != ideal_code(vin)]
    assert not wrong, wrong[:10]
    assert sorted({code for _, code in sweep}) == list(range(1024))


def test_after_resets(results):
    assert [code for _, code in results[NAMED + SWEEP:]] == [640, 384, 384]
