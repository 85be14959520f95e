import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("sequencer", BENCHES / "sequencer.py")
sequencer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer)

LOG = """\
case pattern a5: 872 cycles, FAIL=0 FAIL_BIT=0 FAIL_CODE=0 TRIM=a5, 0 violations
array: 139385.00 ns: read with FSOURCE at 3.135 V
FAIL stuck: FAIL=1 FAIL_BIT=5 FAIL_CODE=1, expected bit 5 code 1
failures = 3
stuck_missed = 1
reset_unknowns = 12
pgm_high_ns = 200000
limiter_wait_ns = 2027
benches/sequencer_tb.sv:287: $finish called at 175130000 (1ps)
"""


def test_figures_of_a_known_log():
    assert sequencer.parse(LOG) == {
        "failures": 3, "stuck_missed": 1, "reset_unknowns": 12, "pgm_high_ns": 200000, "limiter_wait_ns": 2027,
    }


@pytest.mark.parametrize("name", sequencer.FIGURES)
def test_a_missing_line_fails(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(sequencer.BenchError, match=name):
        sequencer.parse(text)


@pytest.mark.parametrize("line", [
    "failures = x", "failures = -1", "failures = 2 extra", "failures = 1.5", "failures =", "failures=0",
])
def test_a_garbled_line_fails(line):
    with pytest.raises(sequencer.BenchError, match="garbled"):
        sequencer.parse(LOG.replace("failures = 3", line))


def test_a_duplicated_line_fails():
    with pytest.raises(sequencer.BenchError, match="more than once"):
        sequencer.parse(LOG + "failures = 0\n")


def test_a_run_without_finish_fails():
    sequencer.check_finished(LOG)
    with pytest.raises(sequencer.BenchError, match="finish"):
        sequencer.check_finished(LOG.replace("$finish called", "stopped"))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return sequencer.run(tmp_path_factory.mktemp("sequencer"))


def test_the_bench_passes(bench):
    values, log = bench
    assert {name: values[name] for name in ("failures", "stuck_missed", "reset_unknowns")} == {
        "failures": 0, "stuck_missed": 0, "reset_unknowns": 0,
    }, log


# 20000 cycles of 10 ns, and 200 cycles of start-up wait behind the two synchroniser stages
def test_the_default_pulse_lasts_200_us_after_the_start_up_wait(bench):
    values, log = bench
    assert values["pgm_high_ns"] == 200000, log
    assert 2000 <= values["limiter_wait_ns"] <= 2050, log


def test_every_pulse_is_timed_in_the_log(bench):
    values, log = bench
    full = [line for line in log.splitlines() if line.startswith("case pattern a5 with the default pulse:")]
    assert len(full) == 1, log
    assert "PGM 200000.00 to 200000.00 ns" in full[0]
    short = [line for line in log.splitlines() if line.startswith("case pattern 00:")]
    assert len(short) == 1 and "PGM 100.00 to 100.00 ns" in short[0], log
