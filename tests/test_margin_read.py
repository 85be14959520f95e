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


def fake_reads(monkeypatch, thresholds, mid_rail=()):
    """read_passes of a column whose margin threshold on each side is thresholds[side]."""
    def read(side, ohms, tag, reltol=margin_read.THRESHOLD_RELTOL):
        if ohms in mid_rail:
            return None
        return ohms >= thresholds[side]
    monkeypatch.setattr(margin_read, "read_passes", read)


@pytest.mark.parametrize("thresholds, errors", [
    ({"true": 3000.0, "complement": 3500.0}, 0),
    ({"true": 1800.0, "complement": 3500.0}, 1),
    ({"true": 3500.0, "complement": 1800.0}, 1),
    ({"true": 5500.0, "complement": 3000.0}, 1),
    ({"true": 1800.0, "complement": 5500.0}, 2),
    ({"true": 1500.0, "complement": 1500.0}, 2),
])
def test_window_errors_counts_each_end_on_each_side(monkeypatch, thresholds, errors):
    fake_reads(monkeypatch, thresholds)
    assert margin_read.window_errors() == errors


def test_window_errors_counts_a_mid_rail_read(monkeypatch):
    fake_reads(monkeypatch, {"true": 3000.0, "complement": 3000.0}, mid_rail=(5000.0,))
    assert margin_read.window_errors() == 2


def test_run_mode_refuses_an_unknown_mode(monkeypatch):
    called = []
    monkeypatch.setitem(margin_read.MODES, "dc", lambda: called.append("dc"))
    margin_read.run_mode(["dc"])
    assert called == ["dc"]
    for arguments in (["dcx"], ["dc", "extra"], ["DC"]):
        with pytest.raises(SystemExit):
            margin_read.run_mode(arguments)


def test_window_reads_step_at_the_project_reltol_and_the_bisection_tighter():
    assert ".options reltol=1e-3 trtol=7" in margin_read.circuit("true", 2000.0, margin_read.WINDOW_RELTOL)
    assert ".options reltol=1e-4 trtol=7" in margin_read.circuit("complement", 3000.0)


def test_window_errors_reads_at_the_window_reltol(monkeypatch):
    used = []
    monkeypatch.setattr(margin_read, "read_passes", lambda side, ohms, tag, reltol=None: used.append(reltol) or ohms > 3000.0)
    assert margin_read.window_errors() == 0
    assert used == [margin_read.WINDOW_RELTOL] * 4
