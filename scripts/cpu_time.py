"""Writes the record of bench CPU times from the ngspice logs of a sign-off run.

Every deck ends its control section with `rusage time`, so each ngspice log holds one line
`Total analysis time (seconds) = X`: the CPU time of its analyses, without the reading of
the deck. A run of a deck bench has one log, run.log. A command bench (margin_read,
latch_offset) runs many decks under a few names, and benches/ngspice_run.py copies the
line of each into the run folder's ngspice_times.txt; its time is their sum.

    python3 scripts/cpu_time.py build/signoff/ditfusetrim "the run's name" doc/cpu_time.rst [TIME_REPORT]

TIME_REPORT is what `/usr/bin/time -v` wrote for the whole .ci/run, whose user time is held to
the budget of the whole run.
"""

import re
import sys
import textwrap
from pathlib import Path

LINE = re.compile(r"^(?:\S+: )?Total analysis time \(seconds\) = (\S+)\s*$", re.M)
MARK = "Total analysis time"
TIMES = "ngspice_times.txt"


# CPU-min of ngspice analysis of each bench over a whole sign-off run of the array's configuration
BUDGET = {
    "patterns": 70.0,
    "margin_read": 35.0,
    "read_normal": 30.0,
    "fsource_read": 10.0,
    "margin_window": 20.0,
    "blank_screen": 18.0,
    "supply_order": 10.0,
    "limiter": 13.0,
    "latch_offset": 13.0,
    "latch_late": 5.0,
    "program": 3.0,
    "ctrl_decode": 2.0,
    "read_current": 2.0,
    "margin_dc": 1.5,
    "column_dc": 1.0,
    "shifter": 1.0,
    "limiter_loop": 1.0,
}


# CPU-min of user time of the whole .ci/run, every configuration together
WHOLE_RUN_BUDGET = 200.0
USER_TIME = re.compile(r"^\s*User time \(seconds\): (\S+)\s*$", re.M)
WALL_TIME = re.compile(r"^\s*Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)\s*$", re.M)


# benches that run no ngspice, whose CPU time the record leaves out
OTHER_TOOLS = {"sequencer": "Icarus Verilog", "logic_flow": "the OpenROAD flow"}


class NoTime(RuntimeError):
    pass


def log_seconds(text, where="log"):
    """The analysis CPU time of one ngspice log; a log without exactly one readable line fails."""
    found = LINE.findall(text)
    if text.count(MARK) != len(found):
        raise NoTime(f"{where}: a line '{MARK}' that does not parse")
    if len(found) != 1:
        raise NoTime(f"{where}: {len(found)} lines '{MARK}', expected 1")
    try:
        seconds = float(found[0])
    except ValueError as error:
        raise NoTime(f"{where}: {found[0]!r} is not a number") from error
    if not seconds >= 0:
        raise NoTime(f"{where}: {seconds} s is not a time")
    return seconds


def run_seconds(run):
    """(CPU seconds, ngspice runs) of one run folder."""
    record = run / TIMES
    if record.exists():
        lines = record.read_text().splitlines()
        if not lines:
            raise NoTime(f"{record}: empty")
        return sum(log_seconds(line, f"{record}: {line[:60]}") for line in lines), len(lines)
    log = run / "run.log"
    if not log.exists():
        raise NoTime(f"{run}: neither {TIMES} nor run.log")
    return log_seconds(log.read_text(errors="replace"), str(log)), 1


def bench_runs(spec):
    """(bench, run, seconds, logs) for every run folder under a sign-off run's spec folder."""
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        if bench.name in OTHER_TOOLS:
            continue
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds, logs = run_seconds(run)
            rows.append((bench.name, run.name, seconds, logs))
    if not rows:
        raise NoTime(f"{spec}: no bench run")
    return rows


def whole_run(text):
    """(user seconds, wall seconds) of a `/usr/bin/time -v` report; a missing or garbled line fails."""
    user, wall = USER_TIME.findall(text), WALL_TIME.findall(text)
    if len(user) != 1 or len(wall) != 1:
        raise NoTime("the time report needs one user time and one wall clock time")
    try:
        user_seconds = float(user[0])
        parts = [float(part) for part in wall[0].split(":")]
    except ValueError as error:
        raise NoTime(f"the time report holds {user[0]!r} and {wall[0]!r}") from error
    if len(parts) not in (2, 3) or user_seconds < 0 or min(parts) < 0:
        raise NoTime(f"the time report holds {user[0]!r} and {wall[0]!r}")
    wall_seconds = sum(part * 60 ** power for power, part in enumerate(reversed(parts)))
    return user_seconds, wall_seconds


def minutes(seconds):
    return f"{seconds / 60:.2f}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def budget_cell(bench, seconds):
    """The bench's budget, marked where the run spent more."""
    if bench not in BUDGET:
        return "none"
    return f"{BUDGET[bench]:.1f}" + (" (over)" if seconds / 60 > BUDGET[bench] else "")


def document(rows, run_name, whole=None):
    totals = {}
    for bench, _, seconds, _ in rows:
        count, total, largest = totals.get(bench, (0, 0.0, 0.0))
        totals[bench] = (count + 1, total + seconds, max(largest, seconds))
    grand = sum(total for _, total, _ in totals.values())
    lines = [
        "Bench CPU time",
        "==============",
        "",
        *textwrap.wrap(f"Generated by scripts/cpu_time.py from the ngspice logs of {run_name}. Each figure is "
                       "the CPU time of a run's analyses as ngspice reports it (rusage time); reading the deck "
                       "and the kit's models is not in it. The column ran extracted, the other blocks on their schematics.", 92),
        "",
        "By bench",
        "--------",
        "",
        *table(("bench", "runs", "CPU-min", "budget, CPU-min", "largest run, CPU-min"),
               [(bench, count, minutes(total), budget_cell(bench, total), minutes(largest))
                for bench, (count, total, largest) in totals.items()]),
        "",
        f"In all {minutes(grand)} CPU-min in {len(rows)} runs, against a budget of {sum(BUDGET.values()):.1f} CPU-min.",
        *textwrap.wrap("Not in the record, because ngspice does not run in them: "
                       + ", ".join(f"{bench} ({tool})" for bench, tool in sorted(OTHER_TOOLS.items())) + ".", 92),
        "",
        *whole_run_lines(whole),
        "Every run",
        "---------",
        "",
        *table(("bench", "run", "ngspice runs", "CPU-s"),
               [(bench, run, logs, f"{seconds:.1f}") for bench, run, seconds, logs in rows]),
        "",
    ]
    return "\n".join(lines)


def whole_run_lines(whole):
    if whole is None:
        return []
    user, wall = whole
    verdict = "within" if user / 60 <= WHOLE_RUN_BUDGET else "over"
    return [*textwrap.wrap(f"The whole .ci/run took {minutes(user)} CPU-min of user time and {minutes(wall)} min of "
                           f"wall time, {verdict} its budget of {WHOLE_RUN_BUDGET:.0f} CPU-min of user time "
                           "(/usr/bin/time -v of the run).", 92), ""]


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__)
    folder, run_name, out = Path(argv[1]), argv[2].strip(), Path(argv[3])
    if not run_name:
        raise SystemExit("name the sign-off run that the logs are from")
    whole = whole_run(Path(argv[4]).read_text()) if len(argv) == 5 else None
    text = document(bench_runs(folder / "spec"), run_name, whole)
    out.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
