# Wiring budget script

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wiring  # noqa: E402


def budget_nets():
    return [net for _, members, _, _ in wiring.BUDGET
            for member in members for net in (member if isinstance(member, tuple) else (member,))]


def netlist(values, skip=()):
    """A column netlist with one wiring capacitor from each budget net to VSS, of the given fF (default 1)."""
    lines = ["* column, known capacitors", ".subckt column VSS"]
    for number, net in enumerate(budget_nets()):
        if net not in skip:
            lines.append(f"Cw{number} {net} VSS {values.get(net, 1.0)}e-15")
    lines.append("X0 bl WL0 xcell0_q VSS sg13_lv_nmos w=0.2u l=0.13u")
    return "\n".join(lines + [".ends column"]) + "\n"


def row(rows, name):
    return next(entry for entry in rows if entry["name"] == name)


def test_known_capacitors_add_up_on_both_ends():
    text = netlist({}) + "Cw900 bl blb 2e-15\nCw901 SAE xsa_sn 0.5f\n"
    nets = wiring.wiring(text)
    print(nets["bl"], nets["blb"], nets["SAE"], nets["xsa_sn"])
    assert nets["bl"] == pytest.approx(3.0)
    assert nets["blb"] == pytest.approx(3.0)
    assert nets["SAE"] == pytest.approx(1.5)
    assert nets["xsa_sn"] == pytest.approx(1.5)
    assert "X0" not in nets


def test_all_within_budget():
    rows = wiring.judge(wiring.wiring(netlist({})))
    assert not [entry["name"] for entry in rows if entry["over"]]


def test_bitline_over_its_limit():
    rows = wiring.judge(wiring.wiring(netlist({"bl": 31.0, "blb": 30.0})))
    entry = row(rows, "BL, BLB")
    assert entry["net"] == "bl" and entry["over"]


@pytest.mark.parametrize("first, second", [("xsa_sn", "xsa_snb"), ("xsa_snb", "xsa_sn")])
def test_pair_difference_fails_in_both_orders(first, second):
    rows = wiring.judge(wiring.wiring(netlist({first: 6.0, second: 5.6})))
    entry = row(rows, "SN, SNB")
    print(entry)
    assert entry["pair"] == pytest.approx(0.4 / 6.0)
    assert entry["over"]


@pytest.mark.parametrize("first, second", [("xcell7_q", "xcell7_qb"), ("xcell7_qb", "xcell7_q")])
def test_worst_cell_pair_is_found_in_both_orders(first, second):
    rows = wiring.judge(wiring.wiring(netlist({first: 1.0, second: 1.2})))
    entry = row(rows, "cell Q, QB")
    assert entry["pair"] == pytest.approx(0.2 / 1.2)
    assert entry["over"]


def test_pair_within_tolerance():
    rows = wiring.judge(wiring.wiring(netlist({"xwd_lq": 5.0, "xwd_lqb": 5.4})))
    assert not row(rows, "data latch LQ, LQB")["over"]


def test_missing_net_fails():
    with pytest.raises(ValueError, match="xsa_snb"):
        wiring.judge(wiring.wiring(netlist({}, skip=("xsa_snb",))))


def test_unreadable_capacitor_fails():
    with pytest.raises(ValueError, match="line"):
        wiring.wiring(netlist({}) + "Cw999 bl\n")
    with pytest.raises(ValueError, match="value"):
        wiring.wiring(netlist({}) + "Cw999 bl VSS lots\n")
