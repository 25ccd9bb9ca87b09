import math

import numpy
import pytest

import sinefit

FREQUENCY = 20e3
TIMES = [2.1e-6 + n * 2.5e-6 for n in range(20)]


def sine(amplitude, phase=0.3, offset=512.0):
    return [offset + amplitude * math.sin(2 * math.pi * FREQUENCY * t + phase) for t in TIMES]


def test_clean_sine_is_recovered():
    amplitude, phase, offset, residuals = sinefit.fit(TIMES, sine(456.0), FREQUENCY)
    assert amplitude == pytest.approx(456.0, abs=1e-6)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(512.0, abs=1e-6)
    assert numpy.max(numpy.abs(residuals)) < 1e-6


def test_sign_of_amplitude_goes_into_phase():
    amplitude, phase, _, _ = sinefit.fit(TIMES, sine(-200.0), FREQUENCY)
    assert amplitude == pytest.approx(200.0, abs=1e-6)
    assert phase == pytest.approx(0.3 - math.pi, abs=1e-9) or phase == pytest.approx(0.3 + math.pi, abs=1e-9)


def test_one_bad_code_is_the_worst_error():
    codes = sine(456.0)
    codes[7] += 6.0
    # A least-squares fit spreads part of a lone error over the others: 6 (1 - 3/N) stays at the bad code.
    assert sinefit.worst_error(TIMES, codes, FREQUENCY) == pytest.approx(6.0 * (1 - 3 / 20), rel=0.02)


def test_worst_is_taken_in_either_order_and_sign():
    low, high = sine(456.0), sine(456.0)
    low[3] -= 2.0
    low[12] += 5.0
    high[3] += 5.0
    high[12] -= 2.0
    first = sinefit.worst_error(TIMES, low, FREQUENCY)
    second = sinefit.worst_error(TIMES, high, FREQUENCY)
    assert first == pytest.approx(second, rel=1e-9)
    assert 3.5 < first < 5.0


def test_wrong_frequency_is_a_large_error():
    assert sinefit.worst_error(TIMES, sine(456.0), 2 * FREQUENCY) > 100


@pytest.mark.parametrize("times, codes", [
    (TIMES, sine(456.0)[:-1]),
    (TIMES[:3], sine(456.0)[:3]),
    (TIMES, [float("nan")] + sine(456.0)[1:]),
    ([], []),
])
def test_bad_input_fails(times, codes):
    with pytest.raises(ValueError):
        sinefit.fit(times, codes, FREQUENCY)


def test_times_that_alias_the_sine_fail():
    # Every sample at the same phase cannot separate amplitude from offset.
    times = [n / FREQUENCY for n in range(20)]
    with pytest.raises(ValueError):
        sinefit.fit(times, [512.0] * 20, FREQUENCY)
