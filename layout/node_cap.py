"""Total extracted wiring capacitance on named nets of a flat SPICE netlist, in fF."""

import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def value(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def node_caps(lines, nets):
    totals = {net: 0.0 for net in nets}
    found = set()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line too short: {line.strip()}")
        farads = value(fields[3])
        for net in fields[1:3]:
            if net in totals:
                totals[net] += farads * 1e15
                found.add(net)
    missing = [net for net in nets if net not in found]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    return totals


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: node_cap.py NETLIST NET...")
    with open(argv[1]) as netlist:
        totals = node_caps(netlist, argv[2:])
    for net, femtofarads in totals.items():
        print(f"{net}_ff = {femtofarads:.3f}")


if __name__ == "__main__":
    main(sys.argv)
