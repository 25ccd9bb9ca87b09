"""Reads the SAR codes of a d_cosim run from the VCD that ngspice's eprvcd writes."""

import pathlib

BITS = range(9, -1, -1)
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def digital_nodes(instance="xlogic"):
    """Event nodes of one sar_io instance, valid first and then data from bit 9 down."""
    return [f"{instance}.valid_d"] + [f"{instance}.data_d{bit}" for bit in BITS]


def readout_commands(filename, instance="xlogic"):
    """Lines for .control, after tran, that write the logic's valid and data to filename."""
    return f"eprvcd {' '.join(digital_nodes(instance))} > {filename}"


def saved_nodes():
    """Analog nodes worth keeping alongside, since the codes come from event nodes."""
    return "valid " + " ".join(f"data[{bit}]" for bit in BITS)


def _timescale(text):
    words = text.split()
    if len(words) == 1:
        number = "".join(character for character in words[0] if character.isdigit())
        unit = words[0][len(number):]
    elif len(words) == 2:
        number, unit = words
    else:
        raise ValueError(f"bad $timescale: {text!r}")
    if not number.isdigit() or unit not in UNITS:
        raise ValueError(f"bad $timescale: {text!r}")
    return int(number) * UNITS[unit]


def read(path):
    """[(time in s, code)] at every rising edge of valid in a VCD from eprvcd.

    Raises ValueError on a file that is not such a VCD or holds an unknown data
    bit at a valid edge, and OSError when the file is missing.
    """
    text = pathlib.Path(path).read_text()
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise ValueError(f"{path}: no $enddefinitions, not a VCD")

    scale = None
    identifiers = {}
    for declaration in header.split("$end"):
        words = declaration.split()
        if not words:
            continue
        if words[0] == "$timescale":
            scale = _timescale(" ".join(words[1:]))
        elif words[0] == "$var":
            if len(words) < 5:
                raise ValueError(f"{path}: bad $var: {declaration.strip()!r}")
            identifiers[words[3]] = words[4].rsplit(".", 1)[-1]
    if scale is None:
        raise ValueError(f"{path}: no $timescale")
    wanted = ["valid_d"] + [f"data_d{bit}" for bit in BITS]
    missing = [name for name in wanted if name not in identifiers.values()]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")

    values = {name: "x" for name in identifiers.values()}
    conversions = []
    time = None
    valid_before = "x"

    def close_step():
        # a step's changes are all applied before valid's edge is judged
        nonlocal valid_before
        if time is not None and values["valid_d"] == "1" and valid_before != "1":
            bits = [values[f"data_d{bit}"] for bit in BITS]
            if any(bit not in "01" for bit in bits):
                raise ValueError(f"{path}: unknown data bit at {time * scale:.4e} s")
            conversions.append((time * scale, int("".join(bits), 2)))
        valid_before = values["valid_d"]

    for token in body.split():
        if token in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise ValueError(f"{path}: bad time {token!r}")
            close_step()
            time = int(token[1:])
            continue
        if token[0] in "01xzXZ" and token[1:] in identifiers:
            values[identifiers[token[1:]]] = token[0].lower()
            continue
        raise ValueError(f"{path}: bad value change {token!r}")
    close_step()
    return conversions
