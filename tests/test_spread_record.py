import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import spread_record  # noqa: E402
from spread_record import RecordError  # noqa: E402


def write_samples(folder, bench, corner, lines_of):
    for sample, lines in enumerate(lines_of, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text("\n".join(lines) + "\n")


def test_mean_and_sigma_of_a_known_set():
    mean, sigma = spread_record.mean_sigma([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(2.138, abs=1e-3)
    with pytest.raises(RecordError):
        spread_record.mean_sigma([3.0])


@pytest.mark.parametrize("mean, sigma, inside", [(3.3, 0.2, True), (2.5, 0.2, False), (4.5, 0.2, False),
                                                  (2.6, 0.2, True), (4.4, 0.2, True)])
def test_window_against_both_limits(mean, sigma, inside):
    low, high, found = spread_record.window(mean, sigma)
    assert (low, high) == pytest.approx((mean - 0.6, mean + 0.6))
    assert found is inside


def test_samples_in_order_and_counted(tmp_path):
    values = [3.0 + 0.01 * k for k in range(20)]
    write_samples(tmp_path, "margin_spread", "tt", [[f"rth_dc_kohm = 3.2", f"rth_kohm = {v}"] for v in values])
    write_samples(tmp_path, "margin_spread", "tt_x", [["rth_kohm = 9"]] * 20)
    found = spread_record.samples(tmp_path / "spec" / "margin_spread", "tt", "rth_kohm")
    assert found == pytest.approx(values)


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, "margin_spread", "tt", [["rth_kohm = 3.0"]] * 19)
    with pytest.raises(RecordError):
        spread_record.samples(tmp_path / "spec" / "margin_spread", "tt", "rth_kohm")


@pytest.mark.parametrize("text", ["", "rth_kohm = x", "rth_kohm = nan", "rth_kohm = 3\nrth_kohm = 4"])
def test_garbled_or_missing_value_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        spread_record.printed(log, "rth_kohm")
    with pytest.raises(RecordError):
        spread_record.printed(tmp_path / "absent.log", "rth_kohm")


def test_document_reports_each_corner(tmp_path):
    for corner, centre in (("tt", 3.2), ("ff_cold", 2.9), ("ss_hot", 3.6)):
        write_samples(tmp_path, "margin_spread", corner,
                      [[f"rth_dc_kohm = {centre}", f"rth_kohm = {centre + 0.01 * (k % 5 - 2)}"] for k in range(20)])
    for corner in ("ss_cold", "ff_cold"):
        write_samples(tmp_path, "latch_offset", corner, [[f"vos_mv = {k % 7 - 3}"] for k in range(20)])
    text = spread_record.document(tmp_path, tmp_path, "a test run")
    assert "a test run" in text
    for corner in ("tt", "ff_cold", "ss_hot", "ss_cold"):
        assert f"\n{corner} " in text
    assert "2.90 to 2.90" not in text and "yes" in text
