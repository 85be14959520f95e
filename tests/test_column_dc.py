import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import column_dc  # noqa: E402

MIRROR = {"rwlt": "rwlc", "sbt": "sbc", "wbt": "wbc", "reft": "refc"}


def test_complement_levels_are_the_mirror_of_the_true_ones():
    true, complement = column_dc.LEVELS["true"], column_dc.LEVELS["complement"]
    for left, right in MIRROR.items():
        assert true[left] == complement[right] and true[right] == complement[left]
    assert true["pval"] == 0 and complement["pval"] == 1


def test_true_read_puts_the_weak_load_on_the_tested_link_and_the_reference_on_the_other():
    levels = column_dc.LEVELS["true"]
    assert levels["wbt"] == 0 and levels["sbt"] == 1
    assert levels["sbc"] == 0 and levels["refc"] == 1 and levels["reft"] == 0


@pytest.mark.parametrize("side, tested, other, near, far", [
    ("true", "ft", "fc", "bl", "blb"),
    ("complement", "fc", "ft", "blb", "bl"),
])
def test_deck_sweeps_the_tested_link_and_subtracts_the_other_bit_line(monkeypatch, side, tested, other, near, far):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = column_dc.deck(side)
    assert f"r_bench fsource {tested} 1000" in text
    assert f"r_intact fsource {other} 1m" in text
    assert f"let d = v({near}) - v({far})" in text
    for name in ("pd", "pdb", "pch", "sae", "pre", *column_dc.LEVELS[side]):
        assert f"\nv_{name} {name} 0 " in text
