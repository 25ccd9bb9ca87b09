"""Reading SAR codes from an eprvcd file."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import codes  # noqa: E402

IDENTIFIERS = "!\"#$%&'()*+"
NAMES = ["valid_d"] + [f"data_d{bit}" for bit in range(9, -1, -1)]


def vcd(steps, timescale="1 fs", names=NAMES):
    """A VCD as eprvcd writes it, from [(time, {name: value})]."""
    lines = ["$date today $end", "$version ngspice 45 $end", f"$timescale {timescale} $end"]
    for identifier, name in zip(IDENTIFIERS, names):
        lines.append(f"$var wire 1 {identifier} xlogic.{name} $end")
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{identifier}" for identifier in IDENTIFIERS[:len(names)]]
    lines.append("$end")
    lookup = dict(zip(names, IDENTIFIERS))
    for time, changes in steps:
        lines.append(f"#{time}")
        lines += [f"{value}{lookup[name]}" for name, value in changes.items() if name in lookup]
    return "\n".join(lines) + "\n"


def code_changes(code, valid):
    changes = {f"data_d{bit}": str((code >> bit) & 1) for bit in range(10)}
    changes["valid_d"] = valid
    return changes


def test_known_answer(tmp_path):
    path = tmp_path / "codes.vcd"
    path.write_text(vcd([
        (1000, code_changes(640, "1")),
        (2000, {"valid_d": "0"}),
        (3000, code_changes(384, "1")),
        (3500, {"data_d0": "1"}),
        (4000, {"valid_d": "0"}),
        (5000, code_changes(1023, "1")),
    ]))
    assert codes.read(path) == [(pytest.approx(1e-12), 640), (pytest.approx(3e-12), 384),
                                (pytest.approx(5e-12), 1023)]


def test_timescale_in_one_word(tmp_path):
    path = tmp_path / "codes.vcd"
    path.write_text(vcd([(7, code_changes(5, "1"))], timescale="10ns"))
    assert codes.read(path) == [(pytest.approx(70e-9), 5)]


def test_no_conversion(tmp_path):
    path = tmp_path / "codes.vcd"
    path.write_text(vcd([(1000, {"data_d3": "1"})]))
    assert codes.read(path) == []


def test_commands_name_the_nodes():
    command = codes.readout_commands("codes.txt")
    assert command.startswith("eprvcd xlogic.valid_d xlogic.data_d9 ")
    assert command.endswith("xlogic.data_d0 > codes.txt")


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        codes.read(tmp_path / "absent.vcd")


@pytest.mark.parametrize("text", [
    "",
    "time valid data\n0 0 512\n",
    vcd([(1000, code_changes(640, "1"))]).replace("$enddefinitions $end", ""),
    vcd([(1000, code_changes(640, "1"))]).replace("#1000", "#10x0"),
    vcd([(1000, code_changes(640, "1"))]).replace("$timescale 1 fs $end", "$timescale 1 fortnight $end"),
    vcd([(1000, code_changes(640, "1"))]) + "1?\n",
    vcd([(1000, code_changes(640, "1"))], names=NAMES[:-1]),
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "codes.vcd"
    path.write_text(text)
    with pytest.raises(ValueError):
        codes.read(path)


def test_unknown_bit_at_valid(tmp_path):
    path = tmp_path / "codes.vcd"
    changes = code_changes(640, "1")
    changes["data_d4"] = "x"
    path.write_text(vcd([(1000, changes)]))
    with pytest.raises(ValueError):
        codes.read(path)
