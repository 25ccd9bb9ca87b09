import math

import numpy
import pytest

import track_hold

CENTER = track_hold.CENTER
AMPLITUDE = track_hold.AMPLITUDE


def levels():
    return numpy.linspace(CENTER - AMPLITUDE, CENTER + AMPLITUDE, 15)


def write(path, rows, header="level_v held_v"):
    text = header + "\n" + "".join(f"{level:.9f} {held:.9f}\n" for level, held in rows)
    path.write_text(text)
    return path


def held_curve(gain=1.0, c3=0.0, c5=0.0, even=0.0, offset=-1.5e-3):
    """One side's held values for a differential law d(x) = gain x + c3 x^3 + c5 x^5."""
    x = levels()
    u = x - CENTER
    # y(c+u) - y(c-u) = d(2u) takes the odd part; the even part and offset must drop out
    odd = (gain * 2 * u + c3 * (2 * u) ** 3 + c5 * (2 * u) ** 5) / 2
    return list(zip(x, CENTER + offset + odd + even * u**2))


def test_cubic_gives_its_third_harmonic(tmp_path):
    # x = 1.07 sin: third harmonic -c3 x^3 / 4, fundamental x + 3 c3 x^3 / 4
    c3 = 2e-3
    peak = 2 * AMPLITUDE
    expected = 20 * math.log10((c3 * peak**3 / 4) / (peak + 0.75 * c3 * peak**3))
    result = track_hold.report(write(tmp_path / "data.txt", held_curve(c3=c3, even=0.01)))
    assert result["c3_per_v2"] == pytest.approx(c3, rel=1e-4)
    assert result["hd3_db"] == pytest.approx(expected, abs=0.01)
    assert result["hd5_db"] < -150
    assert result["gain"] == pytest.approx(1.0, abs=1e-6)


def test_fifth_gives_its_fifth_harmonic(tmp_path):
    c5 = 1e-3
    peak = 2 * AMPLITUDE
    result = track_hold.report(write(tmp_path / "data.txt", held_curve(c5=c5)))
    fundamental = peak + 0.625 * c5 * peak**5
    assert result["hd5_db"] == pytest.approx(20 * math.log10(c5 * peak**5 / 16 / fundamental), abs=0.01)
    assert result["hd3_db"] == pytest.approx(20 * math.log10(5 * c5 * peak**5 / 16 / fundamental), abs=0.01)


def test_factor_of_two_moves_hd3_by_six_db(tmp_path):
    one = track_hold.report(write(tmp_path / "one.txt", held_curve(c3=1e-3)))
    two = track_hold.report(write(tmp_path / "two.txt", held_curve(c3=2e-3)))
    assert two["hd3_db"] - one["hd3_db"] == pytest.approx(6.02, abs=0.02)


def test_sign_of_the_cubic_is_kept(tmp_path):
    plus = track_hold.report(write(tmp_path / "plus.txt", held_curve(c3=1e-3)))
    minus = track_hold.report(write(tmp_path / "minus.txt", held_curve(c3=-1e-3)))
    assert plus["c3_per_v2"] > 0 > minus["c3_per_v2"]
    assert plus["h3_v"] < 0 < minus["h3_v"]


def test_gain_error_is_reported(tmp_path):
    result = track_hold.report(write(tmp_path / "data.txt", held_curve(gain=0.99)))
    assert result["gain"] == pytest.approx(0.99, abs=1e-6)


def test_pedestal_range_in_either_order(tmp_path):
    rows = held_curve()
    rows[3] = (rows[3][0], rows[3][1] - 2e-3)
    rows[11] = (rows[11][0], rows[11][1] + 1e-3)
    forward = track_hold.report(write(tmp_path / "forward.txt", rows))
    backward = track_hold.report(write(tmp_path / "backward.txt", rows[::-1]))
    for result in (forward, backward):
        assert result["pedestal_min_mv"] == pytest.approx(-3.5, abs=1e-6)
        assert result["pedestal_max_mv"] == pytest.approx(-0.5, abs=1e-6)


def test_the_committed_case_reads():
    result = track_hold.report(track_hold.pathlib.Path(__file__).parent / "cases" / "track_hold_cubic.txt")
    assert result["hd3_db"] == pytest.approx(-60.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        track_hold.report(tmp_path / "absent.txt")


def test_missing_header_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("".join(f"{level} {held}\n" for level, held in held_curve()))
    with pytest.raises(ValueError):
        track_hold.report(path)


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "data.txt", held_curve())
    path.write_text(path.read_text().replace("\n", "\n0.5 oops\n", 1))
    with pytest.raises(ValueError):
        track_hold.report(path)


def test_failed_measure_fails(tmp_path):
    rows = held_curve()
    rows[5] = (rows[5][0], 1e9)
    with pytest.raises(ValueError):
        track_hold.report(write(tmp_path / "data.txt", rows))


def test_too_few_levels_fail(tmp_path):
    with pytest.raises(ValueError):
        track_hold.report(write(tmp_path / "data.txt", held_curve()[:5]))
