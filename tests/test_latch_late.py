import importlib.util
import math
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("latch_late", BENCHES / "latch_late.py")
latch_late = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch_late)

from ngspice_run import SimulationFailed  # noqa: E402  (found through the bench's own path)

VDD = 1.2


def samples(preset, first, second):
    return {"dout_preset": preset, "dout_first": first, "dout_second": second}


@pytest.mark.parametrize("value, expected", [
    (0.0, 0), (0.23, 0), (0.25, None), (0.6, None), (0.93, None), (0.97, 1), (1.2, 1), (-0.02, 0), (1.25, 1),
])
def test_level(value, expected):
    assert latch_late.level(value, VDD) == expected


def test_level_scales_with_the_supply():
    assert latch_late.level(0.9, 1.08) == 1
    assert latch_late.level(0.9, 1.32) is None


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.93"])
def test_a_garbled_sample_raises(value):
    with pytest.raises(SimulationFailed):
        latch_late.level(value, VDD)


def test_clean_reads_count_nothing():
    assert latch_late.bad_samples(samples(0.0, 0.0, 0.0), VDD, 0, 1) == 0
    assert latch_late.bad_samples(samples(0.0, 1.2, 1.2), VDD, 0, 1) == 0
    assert latch_late.bad_samples(samples(0.0, 0.0, 1.2), VDD, 0, 1) == 0


def test_the_recorded_late_decision_counts():
    assert latch_late.bad_samples(samples(0.0, 0.93, 1.08), VDD, 0, 1) == 1


def test_both_presets_count_alike():
    assert latch_late.bad_samples(samples(0.0, 0.6, 0.7), VDD, 0, 1) == 2
    assert latch_late.bad_samples(samples(1.2, 0.6, 0.7), VDD, 1, 0) == 2
    assert latch_late.bad_samples(samples(1.2, 0.0, 1.2), VDD, 1, 0) == 0


def test_a_value_that_is_neither_preset_nor_decision_counts():
    assert latch_late.bad_samples(samples(1.2, 0.0, 0.0), VDD, 1, 1) == 2
    assert latch_late.bad_samples(samples(0.0, 1.2, 0.0), VDD, 0, 0) == 1


def test_a_preset_that_did_not_take_raises():
    with pytest.raises(SimulationFailed):
        latch_late.bad_samples(samples(1.2, 0.0, 0.0), VDD, 0, 1)
    with pytest.raises(SimulationFailed):
        latch_late.bad_samples(samples(0.6, 0.0, 0.0), VDD, 0, 1)


@pytest.mark.parametrize("missing", ["dout_preset", "dout_first", "dout_second"])
def test_a_missing_sample_raises(missing):
    values = samples(0.0, 0.0, 1.2)
    del values[missing]
    with pytest.raises(SimulationFailed):
        latch_late.bad_samples(values, VDD, 0, 1)


def test_a_garbled_sample_in_a_read_raises():
    with pytest.raises(SimulationFailed):
        latch_late.bad_samples(samples(0.0, math.nan, 1.2), VDD, 0, 1)


def reads_deciding_after(cut_ns, decided, calls):
    def read(width_ns):
        calls.append(width_ns)
        late = width_ns > cut_ns
        return {"dout_second": VDD * (decided if late else 1 - decided)}
    return read


@pytest.mark.parametrize("cut_ns, decided", [(1.3414, 1), (1.3414, 0), (0.75, 1), (2.5, 0)])
def test_cut_strobes_finds_the_width(cut_ns, decided):
    calls = []
    found = latch_late.cut_strobes(reads_deciding_after(cut_ns, decided, calls), VDD, decided)
    assert abs(found - cut_ns) <= latch_late.WIDTH_RESOLUTION_NS
    assert len(calls) < 20


def test_cut_strobes_needs_a_change():
    with pytest.raises(latch_late.LateDecisionNotFound):
        latch_late.cut_strobes(reads_deciding_after(0.1, 1, []), VDD, 1)
    with pytest.raises(latch_late.LateDecisionNotFound):
        latch_late.cut_strobes(reads_deciding_after(5.0, 1, []), VDD, 1)


def test_a_mid_rail_read_in_the_search_is_not_a_decision():
    found = latch_late.cut_strobes(lambda width: {"dout_second": 0.6 if width < 1.5 else VDD}, VDD, 1)
    assert abs(found - 1.5) <= latch_late.WIDTH_RESOLUTION_NS


def test_cut_widths_straddle_the_cut():
    widths = latch_late.cut_widths(1.5)
    assert widths == sorted(widths)
    assert len(widths) == 2 * len(latch_late.CUT_OFFSETS_PS)
    assert min(abs(width - 1.5) for width in widths) == pytest.approx(0.002)
    assert widths[0] == pytest.approx(1.3) and widths[-1] == pytest.approx(1.7)


def test_the_deck_cuts_the_strobe_and_samples_after_it(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    body = latch_late.late_deck(0.5, 1.25, 1, VDD)
    assert "vsae saesrc 0 pwl(0 0 2.0n 0 2.150n {vdd} 3.25n {vdd} 3.400n 0)" in body
    assert "vpval pvalsrc 0 {vdd}" in body
    assert "let t_dout_first = sae_fall + 0.5e-9" in body
    assert "let t_dout_second = sae_fall + 2.0e-9" in body
    assert body.count(".control") == 1 and body.rstrip().endswith(".endc")


def fixed_read(monkeypatch, values):
    monkeypatch.setattr(latch_late.Reader, "__call__", lambda self, width_ns: dict(values))


def test_settled_reads_the_decision(monkeypatch):
    fixed_read(monkeypatch, samples(0.0, 0.0, 1.2))
    assert latch_late.settled(VDD, 0.5) is True
    fixed_read(monkeypatch, samples(0.0, 1.2, 0.0))
    assert latch_late.settled(VDD, 0.5) is False


def test_settled_needs_the_preset_and_a_rail(monkeypatch):
    fixed_read(monkeypatch, samples(1.2, 1.2, 1.2))
    with pytest.raises(SimulationFailed):
        latch_late.settled(VDD, 0.5)
    fixed_read(monkeypatch, samples(0.0, 0.6, 0.6))
    with pytest.raises(SimulationFailed):
        latch_late.settled(VDD, 0.5)
