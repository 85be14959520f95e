import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import margin_read  # noqa: E402
from ngspice_run import SimulationFailed  # noqa: E402


@pytest.mark.parametrize("threshold", [2.2e3, 3.3e3, 4.7e3])
def test_bisect_finds_a_known_threshold(threshold):
    found = margin_read.bisect(lambda ohms: ohms >= threshold, 1e3, 10e3, steps=14)
    assert found == pytest.approx(threshold, rel=2e-3)


def test_bisect_refuses_a_bracket_without_the_threshold():
    with pytest.raises(SimulationFailed):
        margin_read.bisect(lambda ohms: True, 1e3, 10e3)
    with pytest.raises(SimulationFailed):
        margin_read.bisect(lambda ohms: False, 1e3, 10e3)
    with pytest.raises(SimulationFailed):
        margin_read.bisect(lambda ohms: ohms < 3e3, 1e3, 10e3)


def test_zero_crossing_interpolates_the_rising_crossing():
    points = [(1000 + 100 * k, 0.03 * (k - 22.5) / 10) for k in range(40)]
    assert margin_read.zero_crossing(points) == pytest.approx(3250, abs=1)
    falling = [(x, -y) for x, y in points]
    with pytest.raises(SimulationFailed):
        margin_read.zero_crossing(falling)


def test_column_only_drops_the_leaves():
    text = "\n".join([".subckt column A B", "xpair A B fuse_pair", ".ends", ".subckt fuse_pair A B", "r1 A B 1k", ".ends",
                      ".subckt sense_latch X", "m1 X", ".ends"])
    kept = margin_read.column_only(text)
    assert ".subckt column" in kept and "xpair" in kept
    assert "fuse_pair A B" not in kept and "sense_latch" not in kept and "r1" not in kept


def test_sweep_points(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("".join(f" {1000 + 100 * k:.6e} {0.001 * k - 0.01:.6e}\n" for k in range(20)))
    points = margin_read.sweep_points(path)
    assert margin_read.zero_crossing(points) == pytest.approx(2000, abs=1)
    path.write_text("1 2 3\n" * 20)
    with pytest.raises(SimulationFailed):
        margin_read.sweep_points(path)
    path.write_text("1 x\n" * 20)
    with pytest.raises(SimulationFailed):
        margin_read.sweep_points(path)
    with pytest.raises(SimulationFailed):
        margin_read.sweep_points(tmp_path / "absent.txt")


def test_decision_of_both_polarities_and_mid_rail():
    assert margin_read.decision(1.15, 1.2, 1) is True
    assert margin_read.decision(0.05, 1.2, 1) is False
    assert margin_read.decision(0.05, 1.2, 0) is True
    assert margin_read.decision(1.15, 1.2, 0) is False
    assert margin_read.decision(0.6, 1.2, 1) is None


def test_shift_pct_has_the_sign_and_scale_of_the_departure():
    assert margin_read.shift_pct(3300.0, 3000.0) == pytest.approx(10.0)
    assert margin_read.shift_pct(2700.0, 3000.0) == pytest.approx(-10.0)
    assert margin_read.shift_pct(3000.0, 2700.0) == pytest.approx(11.111, abs=1e-3)


@pytest.mark.parametrize("found, dc", [(3000.0, 0.0), (3000.0, -1.0), (0.0, 3000.0), (float("nan"), 3000.0)])
def test_shift_pct_refuses_a_threshold_that_is_not_positive(found, dc):
    with pytest.raises(ValueError):
        margin_read.shift_pct(found, dc)
