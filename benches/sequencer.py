"""fuse_sequencer in Icarus, inside its testbench and the array model."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/fuse_sequencer.sv", "benches/efuse_array_model.sv", "benches/sequencer_tb.sv")
TOP = "sequencer_tb"
FIGURES = ("failures", "stuck_missed", "reset_unknowns", "pgm_high_ns", "limiter_wait_ns")
FINISHED = re.compile(r"\$finish called at ")


class BenchError(RuntimeError):
    pass


def parse(text):
    """The figure lines of the testbench's output, each exactly once and a whole count."""
    values = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        if name in values:
            raise BenchError(f"{name} is printed more than once")
        values[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    return values


def check_finished(text):
    if not FINISHED.search(text):
        raise BenchError("the simulation did not reach $finish")


def run(folder):
    folder = Path(folder)
    binary = folder / "sequencer.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", TOP, *(str(ROOT / source) for source in SOURCES)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr.strip()}")

    simulated = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr.strip()}")
    check_finished(simulated.stdout)
    return parse(simulated.stdout), simulated.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sequencer_")
    try:
        values, log = run(folder)
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    # the testbench's own lines go to stderr, so that signoff reads each figure once
    for line in log.splitlines():
        if line.split("=", 1)[0].strip() not in FIGURES:
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
