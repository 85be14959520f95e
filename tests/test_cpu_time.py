import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cpu_time  # noqa: E402
import ngspice_run  # noqa: E402

LOG = "No. of Data Rows : 3854\nTotal analysis time (seconds) = 145.25\nNote: Simulation executed\n"


def test_log_seconds_reads_the_analysis_time():
    assert cpu_time.log_seconds(LOG) == pytest.approx(145.25)
    assert cpu_time.log_seconds("true_3: Total analysis time (seconds) = 2.5") == pytest.approx(2.5)


@pytest.mark.parametrize("text", ["", "No. of Data Rows : 3\n", LOG + LOG, "Total analysis time (seconds) = fast\n",
                                  "Total analysis time (seconds) = -1\n", "Total analysis time (minutes) = 2\n"])
def test_log_seconds_refuses_a_missing_doubled_or_garbled_time(text):
    with pytest.raises(cpu_time.NoTime):
        cpu_time.log_seconds(text)


def make_runs(spec):
    deck = spec / "patterns" / "tt_pattern_0"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text(LOG)
    command = spec / "margin_read" / "tt"
    command.mkdir(parents=True)
    (command / "command.log").write_text("rth_kohm = 3.3\n")
    (command / "ngspice_times.txt").write_text(
        "true_0: Total analysis time (seconds) = 10\ntrue_1: Total analysis time (seconds) = 30\n")
    return deck, command


def test_bench_runs_sum_the_steps_of_a_command_bench(tmp_path):
    make_runs(tmp_path)
    rows = cpu_time.bench_runs(tmp_path)
    assert rows == [("margin_read", "tt", pytest.approx(40.0), 2), ("patterns", "tt_pattern_0", pytest.approx(145.25), 1)]


def test_bench_runs_leave_out_the_benches_of_other_tools(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "sequencer" / "tt").mkdir(parents=True)
    (tmp_path / "logic_flow" / "tt").mkdir(parents=True)
    assert [row[0] for row in cpu_time.bench_runs(tmp_path)] == ["margin_read", "patterns"]
    text = cpu_time.document(cpu_time.bench_runs(tmp_path), "the test run")
    assert "logic_flow (the OpenROAD flow), sequencer (Icarus Verilog)" in text.replace("\n", " ")
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(cpu_time.NoTime):
        cpu_time.bench_runs(tmp_path)


def test_bench_runs_fail_on_a_run_without_a_time(tmp_path):
    deck, _ = make_runs(tmp_path)
    (deck / "run.log").write_text("No. of Data Rows : 3854\n")
    with pytest.raises(cpu_time.NoTime):
        cpu_time.bench_runs(tmp_path)
    (deck / "run.log").unlink()
    with pytest.raises(cpu_time.NoTime):
        cpu_time.bench_runs(tmp_path)


def test_bench_runs_fail_on_an_empty_spec_folder(tmp_path):
    with pytest.raises(cpu_time.NoTime):
        cpu_time.bench_runs(tmp_path)


def test_document_totals_each_bench_and_names_its_run(tmp_path):
    make_runs(tmp_path)
    text = cpu_time.document(cpu_time.bench_runs(tmp_path), "the test run")
    assert "the test run" in text
    assert "margin_read  1     0.67     35.0             0.67" in text
    assert "patterns     1     2.42     70.0             2.42" in text
    assert "In all 3.09 CPU-min in 2 runs, against a budget of" in text


def test_record_time_appends_one_line_per_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ngspice_run.record_time("true_0", LOG)
    ngspice_run.record_time("true_1", LOG.replace("145.25", "3.5"))
    record = (tmp_path / "ngspice_times.txt").read_text().splitlines()
    assert [cpu_time.log_seconds(line) for line in record] == [pytest.approx(145.25), pytest.approx(3.5)]
    with pytest.raises(ngspice_run.SimulationFailed):
        ngspice_run.record_time("true_2", "No. of Data Rows : 3\n")


def test_budget_cell_marks_a_bench_over_its_budget():
    budget = cpu_time.BUDGET["patterns"]
    assert cpu_time.budget_cell("patterns", 60 * budget * 0.9) == f"{budget:.1f}"
    assert cpu_time.budget_cell("patterns", 60 * budget * 1.1) == f"{budget:.1f} (over)"
    assert cpu_time.budget_cell("nobench", 1.0) == "none"


TIME_REPORT = """\tCommand being timed: "bash .ci/run"
\tUser time (seconds): 11400.50
\tSystem time (seconds): 120.00
\tElapsed (wall clock) time (h:mm:ss or m:ss): 31:12.40
"""


def test_whole_run_reads_user_and_wall_time():
    user, wall = cpu_time.whole_run(TIME_REPORT)
    assert user == pytest.approx(11400.5)
    assert wall == pytest.approx(31 * 60 + 12.4)
    assert cpu_time.whole_run(TIME_REPORT.replace("31:12.40", "1:02:03"))[1] == pytest.approx(3723)


@pytest.mark.parametrize("text", ["", TIME_REPORT.replace("User time", "Usr time"), TIME_REPORT.replace("11400.50", "lots"),
                                  TIME_REPORT + TIME_REPORT, TIME_REPORT.replace("31:12.40", "31")])
def test_whole_run_refuses_a_missing_or_garbled_report(text):
    with pytest.raises(cpu_time.NoTime):
        cpu_time.whole_run(text)


def test_whole_run_line_says_over_or_within():
    assert "within its budget" in " ".join(cpu_time.whole_run_lines((199.0 * 60, 1800.0)))
    assert "over its budget" in " ".join(cpu_time.whole_run_lines((201.0 * 60, 1800.0)))
    assert cpu_time.whole_run_lines(None) == []
