import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import characteristics  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "signoff_table.md"


def test_rows_of_a_signoff_table():
    table = characteristics.rows(CASE.read_text())
    assert len(table) == 3
    assert table[1]["Row"] == "Access from RWL to DOUT"
    assert (table[1]["Worst"], table[1]["Unit"], table[1]["Where"]) == ("8.009", "ns", "ss_cold")


def test_document_keeps_every_row_and_names_the_run():
    text = characteristics.document(characteristics.rows(CASE.read_text()), "the test run")
    assert "the test run" in text
    assert text.count("   * - ") == 4
    assert "     - 8.009" in text


@pytest.mark.parametrize("cut", ["header", "cells", "rows"])
def test_rows_fail_on_a_garbled_table(cut):
    lines = CASE.read_text().splitlines()
    if cut == "header":
        lines[0] = lines[0].replace("Worst", "Best")
    elif cut == "cells":
        lines[3] = lines[3].rsplit("|", 2)[0] + "|"
    else:
        lines = lines[:2]
    with pytest.raises(characteristics.TableError):
        characteristics.rows("\n".join(lines))


def test_main_fails_on_a_missing_table(tmp_path):
    assert characteristics.main([str(tmp_path / "none.md"), "run", str(tmp_path / "out.rst")]) == 1
