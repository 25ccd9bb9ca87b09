import math
import re

import pytest

import adc

PERIOD = 1 / adc.CLOCK_HZ
FIRST = (adc.RESET_CYCLES + 1) * PERIOD
LOG = """\
vdd_current         =  -1.151630e-06 from=  2.115385e-06 to=  5.211539e-05
vref_current        =  -1.945263e-06 from=  2.115385e-06 to=  5.211539e-05
"""
ENVIRONMENT = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2", "SIGNOFF_CORNER": "tt",
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_power_of_known_currents():
    vdd_power, vref_power = adc.supply_power(LOG, 1.8, 1.2)
    assert vdd_power == pytest.approx(2.0729, rel=1e-4)
    assert vref_power == pytest.approx(2.3343, rel=1e-4)


def test_power_keeps_the_supplies_apart():
    vdd_power, vref_power = adc.supply_power(LOG, 1.2, 1.8)
    assert vdd_power == pytest.approx(1.3820, rel=1e-4)
    assert vref_power == pytest.approx(3.5015, rel=1e-4)


def test_reversed_source_fails():
    with pytest.raises(ValueError, match="reversed"):
        adc.supply_power(LOG.replace("-1.945263e-06", "1.945263e-06"), 1.8, 1.2)


@pytest.mark.parametrize("log", [
    "",
    LOG.split("\n")[0],
    LOG + LOG,
    LOG.replace("-1.151630e-06", "failed"),
])
def test_missing_twice_or_garbled_measure_fails(log):
    with pytest.raises(ValueError):
        adc.supply_power(log, 1.8, 1.2)


def test_time_points_cover_every_decision_and_sampling_edge():
    corners = adc.time_points(FIRST, PERIOD).split("\n+ ")
    times = [float(corner.split()[0]) for corner in corners]
    assert times[0] == 0 and all(later > earlier for earlier, later in zip(times, times[1:]))
    for conversion in range(adc.CONVERSIONS + 1):
        start = FIRST + conversion * adc.CYCLES * PERIOD
        edges = [(start + 3 * PERIOD, 2.5e-9, 19e-12)]
        edges += [(start + (cycle + 0.5) * PERIOD, 6e-9, 47e-12) for cycle in range(3, adc.CYCLES)]
        for edge, length, spacing in edges:
            inside = [time for time in times if edge - 0.5e-9 <= time <= edge + length]
            assert len(inside) >= length / spacing
            assert max(later - earlier for earlier, later in zip(inside, inside[1:])) < spacing * 1.001


def test_time_points_stay_off_the_clock_edges():
    times = [float(corner.split()[0]) for corner in adc.time_points(FIRST, PERIOD).split("\n+ ")[1:]]
    for time in times:
        # the clock source has its corners at each half period and 1 ns after it
        phase = math.fmod(time, PERIOD / 2)
        assert min(abs(phase), abs(phase - 1e-9), abs(PERIOD / 2 - phase)) > 2e-12


def test_deck_drives_minus_one_dbfs_in_opposite_phases():
    text = adc.deck(ENVIRONMENT, power=False)
    amplitudes = {side: float(re.search(rf"(?m)^Vin{side} \S+ 0 SIN\(0\.6 (\S+) ", text)[1]) for side in "pn"}
    assert amplitudes["p"] == pytest.approx(-amplitudes["n"])
    differential_peak = amplitudes["p"] - amplitudes["n"]
    assert 20 * math.log10(differential_peak / 1.2) == pytest.approx(-1.0, abs=0.01)
    assert "meas tran" not in text


def test_power_deck_measures_over_twenty_conversions():
    text = adc.deck(ENVIRONMENT, power=True)
    start, end = map(float, re.search(r"meas tran vdd_current avg i\(vdd\) from=(\S+) to=(\S+)", text).groups())
    assert start == pytest.approx(FIRST)
    assert end - start == pytest.approx(adc.CONVERSIONS * adc.CYCLES * PERIOD)
