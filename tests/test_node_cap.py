import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import node_cap  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "node_cap.spice")


def test_known_totals():
    with open(CASE) as netlist:
        totals = node_cap.node_caps(netlist, ["a", "b"])
    assert totals["a"] == pytest.approx(1.7)
    assert totals["b"] == pytest.approx(53.45)


def test_order_of_nets_does_not_matter():
    with open(CASE) as netlist:
        totals = node_cap.node_caps(netlist, ["b", "a"])
    assert totals["a"] == pytest.approx(1.7)
    assert totals["b"] == pytest.approx(53.45)


def test_missing_net_raises():
    with open(CASE) as netlist:
        with pytest.raises(ValueError):
            node_cap.node_caps(netlist, ["a", "first_p"])


def test_garbled_line_raises():
    with pytest.raises(ValueError):
        node_cap.node_caps(["Cw0 a vss\n"], ["a"])
    with pytest.raises(ValueError):
        node_cap.node_caps(["Cw0 a vss 1.5x\n"], ["a"])
