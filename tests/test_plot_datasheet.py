import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402


def test_columns_by_name_and_by_place(tmp_path):
    named = tmp_path / "waves.txt"
    named.write_text("time bl_0 blb_0\n0 0.1 0.2\n1e-9 0.3 0.1\n2e-9 0.4 0.05\n")
    time, bl = plot_datasheet.columns(named, ["time", "bl_0"])
    assert time == [0.0, 1e-9, 2e-9] and bl == [0.1, 0.3, 0.4]
    plain = tmp_path / "dc.txt"
    plain.write_text("500 -0.08\n600 -0.07\n700 0.01\n")
    assert plot_datasheet.columns(plain)[1] == [-0.08, -0.07, 0.01]


@pytest.mark.parametrize("text", ["time bl_0\n0 0.1\n1 x\n2 0.3\n", "time bl_0\n0 0.1\n", "time bl_0\n0 0.1\n1 0.2 0.3\n2 0.3\n"])
def test_columns_fail_on_a_garbled_table(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.columns(path, ["time", "bl_0"])


def test_columns_fail_on_a_missing_file_or_column(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.columns(tmp_path / "none.txt")
    path = tmp_path / "waves.txt"
    path.write_text("time bl_0\n0 0.1\n1 0.2\n2 0.3\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.columns(path, ["time", "blb_0"])
