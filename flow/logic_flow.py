import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2/fuse_sequencer/base")

TIMING_LINE = re.compile(r"^(\w+)\s+(setup_slack_ns|hold_slack_ns)\s+(\S+)$")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def parse_timing(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = TIMING_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        corner, figure, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {figure} at {corner} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {figure} at {corner} is {text}")
        if (corner, figure) in slacks:
            raise ReportError(f"{path}:{number}: {figure} at {corner} given twice")
        slacks[corner, figure] = value
    return slacks


def worst_slack(slacks, figure, path):
    missing = [corner for corner in CORNERS if (corner, figure) not in slacks]
    if missing:
        raise ReportError(f"{path}: no {figure} at {', '.join(missing)}")
    return min(slacks[corner, figure] for corner in CORNERS)


def last_count(text, tag, pattern, path):
    counts = []
    for line in text.splitlines():
        if tag in line:
            match = pattern.search(line)
            if not match:
                raise ReportError(f"{path}: unreadable line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{path}: no {tag} line")
    return counts[-1]


def route_violations(path):
    text = read_text(path)
    if not ROUTE_DONE.search(text):
        raise ReportError(f"{path}: detailed routing did not complete")
    return last_count(text, "DRT-0199", ROUTE_COUNT, path) + last_count(text, "ANT-0002", ANTENNA_COUNT, path)


def figures(timing_path, route_path):
    """Yield (name, value or ReportError) for each figure."""
    try:
        slacks = parse_timing(timing_path)
    except ReportError as error:
        slacks = error
    for figure in ("setup_slack_ns", "hold_slack_ns"):
        if isinstance(slacks, ReportError):
            yield figure, slacks
            continue
        try:
            yield figure, worst_slack(slacks, figure, timing_path)
        except ReportError as error:
            yield figure, error
    try:
        yield "drc_violations", route_violations(route_path)
    except ReportError as error:
        yield "drc_violations", error


def report(timing_path, route_path):
    failed = False
    for name, value in figures(timing_path, route_path):
        if isinstance(value, ReportError):
            print(f"logic_flow: {name}: {value}", file=sys.stderr)
            failed = True
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 1 if failed else 0


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1])
    else:
        work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
        log = work.parent / "flow.log"
        log.parent.mkdir(parents=True, exist_ok=True)

        # the flow's own output stays out of stdout, where every "name = number" is a figure
        with open(log, "w") as stream:
            run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=stream, stderr=subprocess.STDOUT)
        if run.returncode != 0:
            tail = log.read_text().splitlines()[-30:]
            print("\n".join(tail), file=sys.stderr)
            print(f"logic_flow: the flow failed, see {log}", file=sys.stderr)
            return 1
    return report(work / "reports" / STAGE / "timing.rpt", work / "logs" / STAGE / "5_2_route.log")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
