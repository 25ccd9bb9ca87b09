import pathlib

import pytest

import power

CASES = pathlib.Path(__file__).resolve().parent / "cases/power"


def log():
    return (CASES / "power.log").read_text()


def test_known_totals():
    default, simulated = power.logic_power(log())
    assert default == pytest.approx(16.209e-6, rel=1e-4)
    assert simulated == pytest.approx(18.951e-6, rel=1e-4)


def test_sections_in_either_order():
    text = log()
    head, default_part = text.split("power with default activity\n")
    default_part, simulated_part = default_part.split("power with simulated activity\n")
    swapped = head + "power with simulated activity\n" + simulated_part + "power with default activity\n" + default_part
    assert power.logic_power(swapped) == power.logic_power(text)


def test_total_row_alone():
    section = log().split("power with simulated activity\n")[1]
    assert power.power_total(section) == pytest.approx(18.951e-6, rel=1e-4)


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated    12"),
    ("vcd           695", "vcd             0"),
    ("vcd           695\n", ""),
    ("power with simulated activity\n", ""),
    ("1.8951e-05 100.0%", "1.8951e-04 100.0%"),
    ("1.8951e-05 100.0%", "1.89x1e-05 100.0%"),
    ("1.8951e-05 100.0%", "1.8951e-05"),
    ("Power (Watts)", "Power"),
])
def test_missing_or_garbled_log_fails(old, new):
    assert old in log()
    with pytest.raises(power.ReportError):
        power.logic_power(log().replace(old, new))


def test_codes():
    assert power.read_codes(CASES / "codes.txt") == [511, 659, 791]
    with pytest.raises(power.ReportError):
        power.read_codes(CASES / "codes_garbled.txt")
