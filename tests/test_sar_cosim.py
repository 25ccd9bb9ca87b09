"""SAR RTL in ngspice's d_cosim through sar_io, with real kit buffers and a fixed decision."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402

VDD = 1.8
PERIOD = 192.3e-9
FIRST_EDGE = 5 * PERIOD        # first rising clock edge after reset is released
CONVERSIONS = 3                # finished in the run, plus the start of a fourth
LEVELS = {"high": VDD, "low": 0.0}


def deck_text():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (ROOT / "tests/cases/sar_cosim_smoke.sp").read_text()
    return text.replace("$PDK_ROOT", pdk_root).replace("$ROOT", str(ROOT))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert shutil.which("iverilog"), "iverilog is not installed"
    subprocess.run(["make", "rtl"], cwd=ROOT, check=True, capture_output=True, text=True)
    compiled = ROOT / "build/rtl/sar_cosim.vvp"
    assert compiled.is_file()

    started = {}
    for name, level in LEVELS.items():
        folder = tmp_path_factory.mktemp(f"cosim_{name}")
        text = deck_text().replace(".param cmp_level=1.8", f".param cmp_level={level}")
        assert f"cmp_level={level}" in text
        (folder / "smoke.sp").write_text(text)
        (folder / "sar_cosim.vvp").symlink_to(compiled)
        process = subprocess.Popen(["ngspice", "-b", "smoke.sp"], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        started[name] = (folder, process)

    finished = {}
    for name, (folder, process) in started.items():
        log, _ = process.communicate(timeout=300)
        (folder / "smoke.log").write_text(log)
        assert process.returncode == 0, log[-2000:]
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        assert not errors, errors
        finished[name] = folder
    return finished


def waveforms(folder):
    lines = (folder / "levels.txt").read_text().splitlines()
    names = [name.strip('"') for name in lines[0].split()]
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    assert rows and all(len(row) == len(names) for row in rows), "garbled levels.txt"
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def rising(time, values, threshold=VDD / 2):
    return [time[index] for index in range(1, len(values))
            if values[index - 1] < threshold <= values[index]]


def falling(time, values, threshold=VDD / 2):
    return [time[index] for index in range(1, len(values))
            if values[index - 1] >= threshold > values[index]]


def at(wave, name, when):
    index = min(range(len(wave["time"])), key=lambda point: abs(wave["time"][point] - when))
    return wave[name][index]


@pytest.mark.parametrize("name, code", [("high", 1023), ("low", 0)])
def test_codes(runs, name, code):
    conversions = codes.read(runs[name] / "codes.vcd")
    assert [found for _, found in conversions] == [code] * CONVERSIONS
    for number, (when, _) in enumerate(conversions, 1):
        assert when == pytest.approx(FIRST_EDGE + 13 * number * PERIOD, abs=2e-9)


@pytest.mark.parametrize("name", LEVELS)
def test_sample_and_cmp_clk(runs, name):
    wave = waveforms(runs[name])
    time = wave["time"]

    sample_rises = rising(time, wave["sample"])
    sample_falls = falling(time, wave["sample"])
    assert len(sample_rises) == CONVERSIONS + 1
    for number, when in enumerate(sample_rises):
        assert when == pytest.approx(FIRST_EDGE + 13 * number * PERIOD, abs=2e-9)
    assert len(sample_falls) == CONVERSIONS
    for rise, fall in zip(sample_rises, sample_falls):
        assert fall - rise == pytest.approx(3 * PERIOD, abs=1e-9)

    pulses = rising(time, wave["cmp_clk"])
    assert len(pulses) == 10 * CONVERSIONS
    assert all(at(wave, "clk", when) < VDD / 2 for when in pulses)
    assert all(at(wave, "sample", when) < VDD / 2 for when in pulses)

    assert len(rising(time, wave["valid"])) == CONVERSIONS

    # full logic levels from the kit buffers once they are switching
    settled = [index for index, when in enumerate(time) if when > FIRST_EDGE]
    for signal in ("sample", "cmp_clk"):
        assert max(wave[signal][index] for index in settled) > 0.98 * VDD
        assert min(wave[signal][index] for index in settled) < 0.02 * VDD


@pytest.mark.parametrize("name", LEVELS)
def test_reset_state(runs, name):
    wave = waveforms(runs[name])
    for when in (0.2 * PERIOD, 2.5 * PERIOD, 4.5 * PERIOD):
        assert at(wave, "rst_n", when) < 0.1
        assert at(wave, "sample", when) < 0.02 * VDD
        assert at(wave, "cmp_clk", when) < 0.02 * VDD
        assert at(wave, "valid", when) < 0.02 * VDD
        assert at(wave, "dac_n[9]", when) > 0.98 * VDD
        assert at(wave, "dac_p[9]", when) < 0.02 * VDD
        assert at(wave, "dac_n[0]", when) < 0.02 * VDD
        assert at(wave, "dac_p[0]", when) > 0.98 * VDD


@pytest.mark.parametrize("name", LEVELS)
def test_dac_follows_decisions(runs, name):
    wave = waveforms(runs[name])
    kept = name == "high"

    # bit 9 after its decision, in the low half of cycle 8
    middle = FIRST_EDGE + 8.75 * PERIOD
    assert (at(wave, "dac_n[9]", middle) > VDD / 2) == kept
    assert (at(wave, "dac_p[9]", middle) > VDD / 2) != kept

    # bit 0 set as the last trial in cycle 12, then the preset in cycle 0
    assert at(wave, "dac_n[0]", FIRST_EDGE + 12.75 * PERIOD) > VDD / 2
    assert at(wave, "dac_p[0]", FIRST_EDGE + 12.75 * PERIOD) < VDD / 2
    assert at(wave, "dac_n[0]", FIRST_EDGE + 13.75 * PERIOD) < VDD / 2
    assert at(wave, "dac_n[9]", FIRST_EDGE + 13.75 * PERIOD) > VDD / 2
