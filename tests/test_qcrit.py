# Critical-charge tool tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "qcrit"
sys.path.insert(0, str(ROOT / "tools"))

import qcrit  # noqa: E402


def capacitor(state):
    return qcrit.Target("capnode", "tests/cases/qcrit/capacitor_hold.sp", "n", state, ("n",), (), ())


def big_capacitor(state):
    return qcrit.Target("capbig", "tests/cases/qcrit/capacitor_big_hold.sp", "n", state, ("n",), (), ())


def capacitor_setup(tmp_path, simulator="ngspice"):
    return qcrit.Setup(CASES / "capacitor_header.sp", CASES / "capacitor_netlist.sp",
                       tmp_path, "tt", 1.2, "25", simulator)


def result(label, charge, above_cap=False, held=False):
    target = qcrit.Target("bitcell", "benches/bitcell_hold.sp", label, "high", (label,), (), ())
    return qcrit.Result(target, qcrit.SLIM, qcrit.BULK_OHM, charge, above_cap, 1, held)


# Bare capacitor, 10 fF from 1.2 V to the 0.6 V switch point is 6 fC
@pytest.mark.parametrize("shape", [qcrit.SLIM, qcrit.DEXP])
@pytest.mark.parametrize("state", ["high", "low"])
def test_capacitor_charge(tmp_path, shape, state):
    found = qcrit.bisect(capacitor_setup(tmp_path), capacitor(state), shape)
    print(f"capacitor {state} {shape}: {found.charge_fc:.4g} fC in {found.runs} simulations")
    assert not found.above_cap
    assert found.charge_fc == pytest.approx(6.0, rel=0.03)


# Least charge over targets: 10 fF needs 6 fC and 20 fF needs 12 fC
@pytest.mark.parametrize("order", ["small first", "big first"])
def test_least_in_both_orders(tmp_path, order):
    targets = [capacitor("high"), big_capacitor("high")]
    if order == "big first":
        targets.reverse()
    found = qcrit.least(capacitor_setup(tmp_path), targets, qcrit.SLIM)
    least = qcrit.worst(found)
    assert least.target.block == "capnode"
    assert not least.held
    assert least.charge_fc == pytest.approx(6.0, rel=0.03)
    big = next(result for result in found if result.target.block == "capbig")
    if order == "small first":
        # held with the deposit measured in its one strike, at least the least charge
        assert big.held and big.runs == 1
        assert least.charge_fc <= big.charge_fc < 7.0
    else:
        assert not big.held
        assert big.charge_fc == pytest.approx(12.0, rel=0.03)


# Brackets
def test_lower_bracket_upsets(tmp_path):
    with pytest.raises(qcrit.QcritError, match="lower bracket"):
        qcrit.bisect(capacitor_setup(tmp_path), capacitor("high"), qcrit.SLIM, lower=10.0)


def test_cap_does_not_upset(tmp_path):
    with pytest.raises(qcrit.QcritError, match="does not upset"):
        qcrit.bisect(capacitor_setup(tmp_path), capacitor("high"), qcrit.SLIM, upper=2.0, cap=3.0)


def test_dexp_above_cap_is_reported(tmp_path):
    found = qcrit.bisect(capacitor_setup(tmp_path), capacitor("high"), qcrit.DEXP, upper=2.0, cap=3.0)
    print(f"dexp at a 3 fC cap: {found.charge_fc:.4g} fC, above cap {found.above_cap}")
    assert found.above_cap


# Simulator output
@pytest.mark.parametrize("stand_in, message", [("silent_ngspice.sh", "no measurement section"),
                                               ("garbled_ngspice.sh", "garbled")])
def test_bad_output_fails(tmp_path, stand_in, message):
    setup = capacitor_setup(tmp_path, str(CASES / stand_in))
    with pytest.raises(qcrit.QcritError, match=message):
        qcrit.strike(setup, capacitor("high"), qcrit.SLIM, 4.0, qcrit.BULK_OHM)


def test_missing_simulator_fails(tmp_path):
    setup = capacitor_setup(tmp_path, str(tmp_path / "nosuch_ngspice"))
    with pytest.raises(qcrit.QcritError, match="not found"):
        qcrit.strike(setup, capacitor("high"), qcrit.SLIM, 4.0, qcrit.BULK_OHM)


def test_failed_measure_fails():
    text = ("Error: measure  rail  find(AT) : out of interval\n"
            " .meas tran rail find v(vdd) at=3e-08 failed!\n"
            "  Measurements for Transient Analysis\n\nqdep = 6e-15\n")
    with pytest.raises(qcrit.QcritError):
        qcrit.parse_measures(text, ["qdep", "rail"])


def test_absent_measure_fails():
    text = "  Measurements for Transient Analysis\n\nqdep = 6e-15\n"
    with pytest.raises(qcrit.QcritError, match="did not run"):
        qcrit.parse_measures(text, ["qdep", "rail"])


# Block without a subcircuit
def test_missing_block_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "capacitor_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "capacitor_netlist.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert qcrit.main(["--block", "write_driver"]) != 0
    assert "write_driver" in capsys.readouterr().err


# Worst over nodes
def test_worst_in_both_orders():
    low, high = result("qb", 12.0), result("q", 31.2)
    assert qcrit.worst([low, high]).charge_fc == 12.0
    assert qcrit.worst([high, low]).charge_fc == 12.0


def test_worst_never_takes_a_held_bound():
    bound, found = result("qb", 11.9, held=True), result("q", 12.0)
    assert qcrit.worst([bound, found]) is found
    assert qcrit.worst([found, bound]) is found


def test_worst_prefers_a_found_charge_over_a_cap():
    capped, found = result("qb", 5000.0, above_cap=True), result("q", 6000.0)
    assert qcrit.worst([capped, found]) is found
    assert qcrit.worst([found, capped]) is found
