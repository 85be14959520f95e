import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import limiter_figures as figures  # noqa: E402
import measure  # noqa: E402

LOW, HIGH = 25e-3, 40e-3
# the pulse's end, past rounding of the written times
END = figures.PULSE[1] + 0.5e-9


def link_current(time):
    """Off until PGM, 60 mA for 10 ns, 32 mA after, with a 45 mA spike 300 ns into the pulse."""
    start = figures.PULSE[0]
    if not start <= time <= END:
        return 0.0
    if time < start + 10e-9:
        return 60e-3
    if start + 300e-9 <= time < start + 305e-9:
        return 45e-3
    return 32e-3


def limiter_draw(time):
    """Zero until 150 ns after FSOURCE rises, then 400 uA until FSOURCE falls."""
    return 400e-6 if figures.FSOURCE_RISE + 150e-9 <= time < 1.85e-6 else 0.0


def write(tmp_path, current=link_current, draw=limiter_draw, vdd_draw=lambda time: 0.0):
    times = [step * 1e-9 for step in range(2501)]
    names = ["time", "i_link", "i_other", "i_limiter_fsource", "i_limiter_vdd", "fsource"]
    rows = [[time, current(time), 0.0, draw(time), vdd_draw(time), 3.3] for time in times]
    path = tmp_path / "waves.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return measure.load_table(path)


def test_known_pulse(tmp_path):
    result = figures.figures(write(tmp_path), LOW, HIGH)
    assert result["i_link_peak_ma"] == pytest.approx(60.0)
    assert result["i_link_low_ma"] == pytest.approx(32.0)
    assert result["i_link_high_ma"] == pytest.approx(45.0)
    assert result["settle_ns"] == pytest.approx(304.0, abs=1.5)
    assert result["start_ns"] == pytest.approx(150.0, abs=1.5)
    assert result["idle_fsource_ua"] == pytest.approx(400.0)
    assert result["off_fsource_ua"] == pytest.approx(0.0)


def test_settling_without_the_spike_is_the_first_overshoot(tmp_path):
    table = write(tmp_path, current=lambda time: 32e-3 if figures.PULSE[0] + 10e-9 <= time <= END else link_current(time))
    assert figures.figures(table, LOW, HIGH)["settle_ns"] == pytest.approx(9.0, abs=1.5)


def test_an_undershoot_counts_as_much_as_an_overshoot(tmp_path):
    def sagging(time):
        start = figures.PULSE[0]
        return 20e-3 if start + 40e-9 <= time < start + 50e-9 else link_current(time) if time < start + 300e-9 else 32e-3 if time <= END else 0.0
    result = figures.figures(write(tmp_path, current=sagging), LOW, HIGH)
    assert result["settle_ns"] == pytest.approx(49.0, abs=1.5)
    assert result["i_link_low_ma"] == pytest.approx(20.0)


def test_a_current_outside_the_window_at_the_end_fails(tmp_path):
    table = write(tmp_path, current=lambda time: 45e-3 if figures.PULSE[0] <= time <= END else 0.0)
    with pytest.raises(measure.MeasureError):
        figures.figures(table, LOW, HIGH)


def test_off_draw_takes_the_larger_magnitude(tmp_path):
    table = write(tmp_path, vdd_draw=lambda time: -2e-6 if time > 2.3e-6 else 0.5e-6)
    assert figures.figures(table, LOW, HIGH)["off_vdd_ua"] == pytest.approx(2.0)


def test_a_limiter_that_never_starts_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.figures(write(tmp_path, draw=lambda time: 0.0), LOW, HIGH)


def test_a_missing_vector_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time i_link\n0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        figures.figures(measure.load_table(path), LOW, HIGH)
