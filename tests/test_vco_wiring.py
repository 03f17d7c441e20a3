"""Tests of the ring nodes' wiring read from an extracted netlist"""

from pathlib import Path

import pytest

from benches import vco_alone

CASE = Path(__file__).resolve().parent / "cases" / "vco_wiring.spice"
NODES = ["a0", "b0", "a1", "b1", "a2", "b2"]

# Sums of the case's capacitors on each node, in fF
EXPECTED = {"a0": 3.75, "b0": 4.25, "a1": 4.5, "b1": 3.9, "a2": 2.1, "b2": 2.4}


def case_text():
    return CASE.read_text()


def test_known_sums():
    print("reading", CASE.name)
    totals = vco_alone.wiring(case_text(), NODES)
    for node in NODES:
        assert totals[node] == pytest.approx(EXPECTED[node], abs=1e-9), node


def test_worst_pair():
    difference, pair = vco_alone.pair_difference(vco_alone.wiring(case_text(), NODES))
    assert difference == pytest.approx(0.6, abs=1e-9)
    assert pair == ("a1", "b1")


@pytest.mark.parametrize("heavier", ["a", "b"])
def test_worst_pair_either_ring_heavier(heavier):
    print(f"ring {heavier} heavier on pair 2")
    totals = {node: 10.0 for node in NODES}
    totals[f"{heavier}2"] = 10.8
    totals[f"{heavier}1"] = 10.3
    difference, pair = vco_alone.pair_difference(totals)
    assert difference == pytest.approx(0.8, abs=1e-9)
    assert pair == ("a2", "b2")


def test_other_subcircuits_ignored():
    text = case_text().replace("C0 a0 vss 5f", "C0 a0 vss 500f")
    assert vco_alone.wiring(text, NODES)["a0"] == pytest.approx(3.75, abs=1e-9)


def test_missing_node_fails():
    text = "\n".join(line for line in case_text().splitlines() if " b2 " not in line)
    with pytest.raises(ValueError, match="b2"):
        vco_alone.wiring(text, NODES)


@pytest.mark.parametrize("line", ["Cw9 a0 vss", "Cw9 a0 vss two_fF", "Cw9 a0 vss 1.2.3f"])
def test_garbled_capacitor_fails(line):
    print("garbled line:", line)
    text = case_text().replace(".ends vco", f"{line}\n.ends vco")
    with pytest.raises(ValueError):
        vco_alone.wiring(text, NODES)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit vco"):
        vco_alone.wiring(case_text().replace(".subckt vco", ".subckt vco4"), NODES)


def test_unended_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        vco_alone.wiring(case_text().replace(".ends vco", ""), NODES)


@pytest.mark.parametrize("text, value", [("2.5e-15", 2.5e-15), ("4f", 4e-15), ("3.5fF", 3.5e-15),
                                         ("0.002p", 2e-15), ("100a", 1e-16), ("1meg", 1e6)])
def test_spice_numbers(text, value):
    assert vco_alone.spice_number(text) == pytest.approx(value, rel=1e-12)
