"""Static noise margin arithmetic."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import snm  # noqa: E402

VDD = 1.2


def step_inverter(threshold, high=VDD, points=241):
    sweep = [VDD * index / (points - 1) for index in range(points)]
    return [(x, high if x < threshold else 0.0) for x in sweep]


def write_curve(path, pairs):
    lines = ["v-sweep v(force) v(out)"] + [f"{x / VDD:.6e} {x:.6e} {y:.6e}" for x, y in pairs]
    path.write_text("\n".join(lines) + "\n")


def test_ideal_inverters_give_half_the_supply():
    print("ideal step inverters, margin VDD/2")
    margin = snm.noise_margin(step_inverter(VDD / 2), step_inverter(VDD / 2))
    assert margin == pytest.approx(VDD / 2, abs=0.01)


def test_smaller_lobe_is_taken_in_both_orders():
    print("inverters with thresholds 0.4 and 0.6 V")
    low, high = step_inverter(0.4), step_inverter(0.6)
    assert snm.noise_margin(low, high) == pytest.approx(0.4, abs=0.01)
    assert snm.noise_margin(high, low) == pytest.approx(0.4, abs=0.01)


def test_a_factor_of_two_in_swing_shows():
    print("half-swing inverters halve the margin")
    assert snm.noise_margin(step_inverter(0.3, high=0.6), step_inverter(0.3, high=0.6)) == pytest.approx(0.3, abs=0.01)


def test_files_are_read_from_the_last_two_columns(tmp_path):
    write_curve(tmp_path / "a.txt", step_inverter(VDD / 2))
    pairs = snm.read_curve(tmp_path / "a.txt")
    assert pairs[0] == (0.0, VDD) and pairs[-1] == (pytest.approx(VDD), 0.0)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("v-sweep v(force) v(out)\n0 0 1.2\n0.5 0.6\n")
    with pytest.raises(ValueError):
        snm.read_curve(path)
    path.write_text("v-sweep v(force) v(out)\n0 0 nan\n0.5 0.6 0\n1 1.2 0\n")
    with pytest.raises(ValueError):
        snm.read_curve(path)


def test_missing_file_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["snm.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        snm.main()
    assert stop.value.code not in (0, None)


def test_curves_that_do_not_overlap_fail():
    with pytest.raises(ValueError):
        snm.noise_margin([(0, 0), (0.1, 0)], [(5, 5), (6, 6)])
    assert math.isfinite(snm.noise_margin(step_inverter(0.6), step_inverter(0.6)))
