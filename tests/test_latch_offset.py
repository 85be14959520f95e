import importlib.util
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("latch_offset", BENCHES / "latch_offset.py")
latch_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch_offset)

from ngspice_run import SimulationFailed, parse  # noqa: E402  (found through the bench's own path)

VDD = 1.2


def comparator(offset_mv, calls):
    def decide(differential_mv):
        calls.append(differential_mv)
        return differential_mv > offset_mv
    return decide


@pytest.mark.parametrize("offset_mv", [3.2, -3.2, 0.0, 41.7, -41.7])
def test_bisection_finds_the_offset(offset_mv):
    calls = []
    found = latch_offset.bisect(comparator(offset_mv, calls))
    assert abs(found - offset_mv) <= 0.2
    assert len(calls) == 12


def test_bisection_keeps_the_sign():
    assert latch_offset.bisect(comparator(3.2, [])) > 0
    assert latch_offset.bisect(comparator(-3.2, [])) < 0


def test_a_latch_that_never_flips_raises():
    with pytest.raises(latch_offset.OffsetNotFound):
        latch_offset.bisect(lambda differential_mv: False)


def test_a_latch_that_is_always_one_raises():
    with pytest.raises(latch_offset.OffsetNotFound):
        latch_offset.bisect(lambda differential_mv: True)


def test_an_offset_beyond_the_span_raises():
    with pytest.raises(latch_offset.OffsetNotFound):
        latch_offset.bisect(comparator(60.0, []))


def log(preset, held, late):
    """The three samples as ngspice prints them in batch mode."""
    return (f"dout_preset         =  {preset:e}\n"
            f"dout_held           =  {held:e}\n"
            f"dout_late           =  {late:e}\n"
            "Note: Simulation executed from .control section \n")


def test_decision_reads_each_level():
    assert latch_offset.decision({"dout_preset": 0.0, "dout_held": 1.2, "dout_late": 1.2}, VDD) is True
    assert latch_offset.decision({"dout_preset": 0.0, "dout_held": 0.0, "dout_late": 0.0}, VDD) is False
    assert latch_offset.decision({"dout_preset": 1.2, "dout_held": 0.0, "dout_late": 0.0}, VDD, preset=1) is False


@pytest.mark.parametrize("found", [
    {"dout_preset": 0.0, "dout_held": 0.6, "dout_late": 0.6},
    {"dout_preset": 0.0, "dout_held": 1.2, "dout_late": 0.0},
    {"dout_preset": 1.2, "dout_held": 1.2, "dout_late": 1.2},
    {"dout_preset": 0.0, "dout_held": 1.2},
])
def test_an_unsteady_or_incomplete_read_raises(found):
    with pytest.raises(SimulationFailed):
        latch_offset.decision(found, VDD)


@pytest.mark.parametrize("text", [
    "",
    "dout_preset = 0\ndout_held = 1.2e+00 garbage\n",
    "dout_preset = 0\ndout_held = nan\ndout_late = nan\n",
    "Error: measure dout_held find: no such vector\ndout_preset = 0\n",
    "doAnalyses: TRAN:  Timestep too small\ndout_preset = 0\ndout_held = 1.2\ndout_late = 1.2\n",
])
def test_garbled_ngspice_output_raises(text):
    with pytest.raises(SimulationFailed):
        latch_offset.decision(parse(text), VDD)


def test_decision_from_a_log():
    assert latch_offset.decision(parse(log(1.9e-6, 1.200711, 1.2)), VDD) is True
    assert latch_offset.decision(parse(log(1.9e-6, 2.1e-6, 1.0e-7)), VDD) is False
    assert not latch_offset.steady(parse(log(1.9e-6, 2.1e-6, 1.2)), VDD, 0)


def test_deck_puts_the_differential_on_inp():
    body = latch_offset.deck(4.0, common_mv=60.0)
    assert "vbl blsrc 0 0.062000" in body
    assert "vblb blbsrc 0 0.058000" in body
    assert "xdut 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 sae pre pval 0 dout vdd 0 inp inn 0 column" in body


def test_deck_source_impedances_follow_their_sides():
    body = latch_offset.deck(0.0, sources=(4100.0, 1400.0))
    high = re.search(r"xrbl blsrc inp .* l=(\S+)e-6", body)[1]
    low = re.search(r"xrblb blbsrc inn .* l=(\S+)e-6", body)[1]
    assert float(high) > 2.5 * float(low)


def test_rppd_length_for_one_kohm():
    assert latch_offset.rppd_length_um(1000.0) == pytest.approx(3.6, abs=0.05)


def test_default_deck_strobes_for_two_ns():
    body = latch_offset.deck(0.0)
    assert "vsae saesrc 0 pwl(0 0 2.0n 0 2.150n {vdd} 4.0n {vdd} 4.150n 0)" in body
    assert "meas tran dout_held find v(dout) at=4.6n" in body
    assert "meas tran dout_late find v(dout) at=5.4n" in body
    assert "tran 20p 5.5n" in body


def test_a_longer_strobe_moves_the_samples_after_its_fall():
    body = latch_offset.deck(0.0, strobe_ns=4.0)
    assert "vsae saesrc 0 pwl(0 0 2.0n 0 2.150n {vdd} 6.0n {vdd} 6.150n 0)" in body
    assert "meas tran dout_held find v(dout) at=6.6n" in body
    assert "meas tran dout_late find v(dout) at=7.4n" in body
    assert "tran 20p 7.5n" in body
    assert "meas tran dout_preset find v(dout) at=1.9n" in body


@pytest.mark.parametrize("width", [0.0, -2.0])
def test_a_strobe_of_no_width_raises(width):
    with pytest.raises(ValueError):
        latch_offset.deck(0.0, strobe_ns=width)


def test_the_offset_searches_use_the_margin_strobe(monkeypatch, capsys):
    widths = []

    def decide(self, differential_mv, preset=0, **options):
        widths.append(options.get("strobe_ns"))
        return differential_mv > 1.5

    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(latch_offset.Latch, "decide", decide)
    monkeypatch.setattr(latch_offset.Latch, "decision_time", lambda self, mv: 1.0)
    monkeypatch.setattr(latch_offset.Latch, "kick", lambda self: (3.0, 4.0))
    monkeypatch.setattr(latch_offset.Latch, "read_errors", lambda self, mv: 0)
    monkeypatch.setattr(latch_offset.Latch, "high_input_faults", lambda self: 0)
    assert latch_offset.main() == 0
    assert len(widths) == 24
    assert set(widths) == {latch_offset.SEARCH_STROBE_WIDTH}
    assert latch_offset.SEARCH_STROBE_WIDTH == 4.0
    out = capsys.readouterr().out
    found = float(re.search(r"vos_mv = (\S+)", out)[1])
    assert found == pytest.approx(1.5, abs=0.1)
