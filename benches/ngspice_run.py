"""Runs ngspice decks for the command benches, inside a sign-off run folder."""

import math
import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAULT = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|measure .* failed|"
                   r"no such vector|undefined parameter|unable to open|could not find", re.I)


ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = \S+\s*$", re.M)
TIMES = "ngspice_times.txt"


class SimulationFailed(RuntimeError):
    pass


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def header():
    """The lines that load the corner's models and the cells of the bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise SimulationFailed(f"{' and '.join(missing)} not set: run this bench through signoff")
    return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'


def parse(text):
    """{name: value} of every 'name = number' line. A line that names a fault raises."""
    faults = [line.strip() for line in text.splitlines() if FAULT.search(line)]
    if faults:
        raise SimulationFailed(faults[0][:200])
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(name, body, wanted=(), minutes=20):
    """Simulate one deck body and return its printed values. Every name in wanted must be there and finite."""
    deck = folder() / f"{name}.sp"
    log = folder() / f"{name}.log"
    deck.write_text(f"* {name}\n{header()}{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=minutes * 60,
                              cwd=folder())
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{name}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationFailed(f"{name}: ngspice exit code {done.returncode}, see {log}")
    values = parse(done.stdout + done.stderr)
    record_time(name, done.stdout)
    absent = [key for key in wanted if not math.isfinite(values.get(key.lower(), math.nan))]
    if absent:
        raise SimulationFailed(f"{name}: no value for {', '.join(absent)}, see {log}")
    return values


def record_time(name, text):
    """Appends the deck's analysis CPU time (its `rusage time` line) to the run folder's record."""
    lines = ANALYSIS_TIME.findall(text)
    if len(lines) != 1:
        raise SimulationFailed(f"{name}: {len(lines)} lines of analysis time, expected 1 (rusage time)")
    with open(folder() / TIMES, "a") as record:
        record.write(f"{name}: {lines[0].strip()}\n")
