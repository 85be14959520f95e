#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of a whole sign-off run.

usage: plot_datasheet.py SIGNOFF_FOLDER "RUN NAME" OUT_FOLDER
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "sf_cold")
WHERE = "column extracted, other blocks from their schematics"
SIZE = (6.0, 3.6)


class PlotError(RuntimeError):
    pass


def columns(path, names=None):
    """Columns of a wrdata file as lists of floats, by name where the file names them."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = None
    if rows and not _numeric(rows[0]):
        header, rows = [name.lower() for name in rows[0]], rows[1:]
    if len(rows) < 3 or len({len(row) for row in rows}) != 1:
        raise PlotError(f"{path} holds no table of numbers")
    try:
        table = [list(map(float, column)) for column in zip(*rows)]
    except ValueError:
        raise PlotError(f"{path} holds a line that is not numbers") from None
    if names is None:
        return table
    if header is None:
        raise PlotError(f"{path} names no columns")
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    return [table[header.index(name)] for name in names]


def _numeric(row):
    try:
        [float(word) for word in row]
    except ValueError:
        return False
    return True


def caption(axes, run_name, source):
    axes.set_title(f"{run_name},\n{source}; {WHERE}", fontsize=7, loc="left")


def margin_threshold(spec, run_name, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        ohms, difference = columns(spec / "margin_dc" / corner / "dc_true.txt")
        axes.plot([value / 1000 for value in ohms], [1000 * value for value in difference], label=corner)
    axes.axhline(0, color="black", linewidth=0.6)
    for limit in (2.0, 5.0):
        axes.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(1.0, 7.0)
    axes.set_ylim(-60, 60)
    axes.set_xlabel("link resistance (kohm)")
    axes.set_ylabel("BL - BLB, margin read held (mV)")
    axes.legend(fontsize=7)
    caption(axes, run_name, "margin_dc, true side, DC sweep")
    return save(figure, out / "datasheet_margin_threshold.png")


def normal_read(spec, run_name, out, schedules):
    schedule = json.loads((schedules / "read_normal_schedule.json").read_text())
    timed = [read for read in schedule["reads"] if not read["margin"]][0]
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, bl, blb = columns(spec / "read_normal" / corner / "waves.txt", ["time", "bl_0", "blb_0"])
        window = [index for index, value in enumerate(time) if -1.0 <= value * 1e9 - timed["rwl"] <= 9.0]
        axes.plot([time[index] * 1e9 - timed["rwl"] for index in window],
                  [1000 * (bl[index] - blb[index]) for index in window], label=corner)
    axes.axvline(timed["strobe"] - timed["rwl"], color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time from RWL (ns)")
    axes.set_ylabel("BL - BLB, 1 kohm blown link (mV)")
    axes.legend(fontsize=7)
    caption(axes, run_name, "read_normal, column 0, timed read, STROBE dashed")
    return save(figure, out / "datasheet_normal_read.png")


def program_pulse(spec, run_name, out, schedules):
    schedule = json.loads((schedules / "program_schedule.json").read_text())
    pulse = schedule["programs"][0]
    side = "t" if pulse["din"] == "1" else "c"
    name = f"i_{side}{pulse['column']}"
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ("ss_hot", "ff_cold"):
        time, current = columns(spec / "program" / corner / "waves.txt", ["time", name])
        window = [index for index, value in enumerate(time) if -20.0 <= value * 1e9 - pulse["start"] <= pulse["width"] + 30.0]
        axes.plot([time[index] * 1e9 - pulse["start"] for index in window],
                  [1000 * abs(current[index]) for index in window], label=corner)
    axes.set_xlabel("time from PGM (ns)")
    axes.set_ylabel(f"link current, {name[2:]} (mA)")
    axes.legend(fontsize=7)
    caption(axes, run_name, f"program, first pulse ({pulse['width']:g} ns), intact link, no fuse model")
    return save(figure, out / "datasheet_program_pulse.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 1
    folder, run_name, out = Path(arguments[0]), arguments[1], Path(arguments[2])
    spec = folder / "spec"
    schedules = folder.parents[1] / "benches"
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec} is missing")
        for path in (margin_threshold(spec, run_name, out), normal_read(spec, run_name, out, schedules),
                     program_pulse(spec, run_name, out, schedules)):
            print(f"wrote {path}")
    except (PlotError, OSError, KeyError, IndexError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
