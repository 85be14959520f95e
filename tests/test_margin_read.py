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
