import pytest

import dac_weights

UNIT = 2.65


def table(caps_p, caps_n, parasitic_p=60.0, parasitic_n=60.0):
    """The deck's dac_weights.txt for given bit capacitances (fF), the dummy equal to bit 0."""
    lines = ["* top-plate totals (fF) and bit shares"]
    totals = {}
    for side, caps, parasitic in (("p", caps_p, parasitic_p), ("n", caps_n, parasitic_n)):
        totals[side] = sum(caps) + caps[0] + parasitic
        lines.append(f"total_{side} = {totals[side]:.9g}")
    for side, caps in (("p", caps_p), ("n", caps_n)):
        for bit in range(9, -1, -1):
            lines.append(f"share_{side}{bit} = {caps[bit] / totals[side]:.9g}")
    return "\n".join(lines) + "\n"


def ideal(scale=1.0):
    return [UNIT * scale * 2**bit for bit in range(10)]


def test_ideal_array_has_no_bit_error():
    figures, _ = dac_weights.report(table(ideal(), ideal(1.1)))
    assert figures["bit_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_parasitic_share_of_a_known_array():
    caps = ideal()
    total = sum(caps) + caps[0] + 60.0
    figures, _ = dac_weights.report(table(caps, caps))
    assert figures["parasitic_share_pct"] == pytest.approx(100 * 60.0 / total, rel=1e-6)
    assert figures["parasitic_share_pct"] == pytest.approx(2.16, abs=0.01)


def test_parasitic_share_takes_the_larger_side_in_both_orders():
    small, large = 40.0, 120.0
    one, _ = dac_weights.report(table(ideal(), ideal(), parasitic_p=small, parasitic_n=large))
    two, _ = dac_weights.report(table(ideal(), ideal(), parasitic_p=large, parasitic_n=small))
    assert one["parasitic_share_pct"] == pytest.approx(two["parasitic_share_pct"])
    assert one["parasitic_share_pct"] == pytest.approx(100 * large / (1024 * UNIT + large), rel=1e-6)


def test_heavy_bit_reads_its_excess_in_units():
    # bit 8 drawn 1 um by 1.25 um: 1.15 x 1.40 against 1.15 x 1.15 um, 55.7 units more,
    # less its share of the mean unit
    caps = ideal()
    caps[8] *= 1.40 / 1.15
    figures, worst = dac_weights.report(table(ideal(), caps))
    assert worst == "n8"
    assert figures["error_n8_lsb"] == pytest.approx(256 * (1.40 / 1.15 - 1), rel=1e-5)
    assert figures["bit_error_lsb"] == pytest.approx(55.65, abs=0.01)
    assert figures["error_p8_lsb"] == pytest.approx(0, abs=1e-6)


def test_sign_and_size_of_a_small_error():
    light = ideal()
    light[9] -= 0.5 * UNIT
    heavy = ideal()
    heavy[9] += 0.25 * UNIT
    low, _ = dac_weights.report(table(light, ideal()))
    high, _ = dac_weights.report(table(heavy, ideal()))
    assert low["error_p9_lsb"] == pytest.approx(-0.5, rel=1e-5)
    assert high["error_p9_lsb"] == pytest.approx(0.25, rel=1e-5)
    assert low["bit_error_lsb"] == pytest.approx(2 * high["bit_error_lsb"], rel=1e-5)
    # the other bits see the same error shared out, much smaller
    assert abs(low["error_p8_lsb"]) < 0.3


def test_worst_bit_is_found_in_both_orders():
    # any bit's error shows again in bit 9, which is held against all the others
    one = ideal()
    one[9] += 0.3 * UNIT
    two = ideal()
    two[9] -= 0.1 * UNIT
    first, worst_first = dac_weights.report(table(one, two))
    second, worst_second = dac_weights.report(table(two, one))
    assert (worst_first, worst_second) == ("p9", "n9")
    assert first["bit_error_lsb"] == pytest.approx(0.3, rel=1e-5)
    assert second["bit_error_lsb"] == pytest.approx(0.3, rel=1e-5)


def test_missing_share_fails():
    text = "\n".join(line for line in table(ideal(), ideal()).splitlines() if not line.startswith("share_n4"))
    with pytest.raises(ValueError, match="share_n4"):
        dac_weights.report(text)


def test_garbled_value_fails():
    text = table(ideal(), ideal()).replace("total_p = ", "total_p = x")
    with pytest.raises(ValueError, match="total_p"):
        dac_weights.report(text)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        dac_weights.main()
