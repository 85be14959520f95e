"""Figures of the limiter bench, from the waveforms that benches/limiter.sp writes."""

import os
import sys
from pathlib import Path

from measure import MeasureError, load_table, vector

# instants of benches/limiter.sp, in seconds
FSOURCE_RISE = 0.2e-6
IDLE = (0.6e-6, 0.95e-6)
PULSE = (1.0e-6, 1.6e-6)
OFF = (2.2e-6, 2.5e-6)
SETTLED_AFTER = 20e-9
START_SHARE = 0.9


def window(table, name, start, end):
    """Values of a vector at the time points from start to end."""
    values = [value for time, value in zip(table["time"], vector(table, name)) if start <= time <= end]
    if len(values) < 2:
        raise MeasureError(f"the run holds no {name} from {start:g} to {end:g} s")
    return values


def settle_time(table, low, high, start=PULSE[0], end=PULSE[1]):
    """Time after start from which the link current stays between low and high until end."""
    last_out = None
    for time, value in zip(table["time"], vector(table, "i_link")):
        if start <= time <= end and not low <= value <= high:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out >= end - 1e-12:
        raise MeasureError(f"the link current is outside {low:g} to {high:g} A at the end of the pulse")
    return last_out - start


def start_time(table, idle):
    """Time from FSOURCE's rise until the limiter draws 90 % of idle, its mean idle draw from FSOURCE."""
    level = START_SHARE * idle
    if level <= 0:
        raise MeasureError("the limiter draws no idle current from FSOURCE")
    for time, value in zip(table["time"], vector(table, "i_limiter_fsource")):
        if time >= FSOURCE_RISE and value >= level:
            return time - FSOURCE_RISE
    raise MeasureError("the limiter never reaches 90 % of its idle current")


def figures(table, low, high):
    regulated = window(table, "i_link", PULSE[0] + SETTLED_AFTER, PULSE[1])
    pulse = window(table, "i_link", *PULSE)
    draw = window(table, "i_limiter_fsource", *IDLE)
    idle = sum(draw) / len(draw)
    return {
        "i_link_low_ma": 1e3 * min(regulated),
        "i_link_high_ma": 1e3 * max(regulated),
        "i_link_peak_ma": 1e3 * max(pulse),
        "i_other_link_ma": 1e3 * max(abs(value) for value in window(table, "i_other", *PULSE)),
        "settle_ns": 1e9 * settle_time(table, low, high),
        "start_ns": 1e9 * start_time(table, idle),
        "idle_fsource_ua": 1e6 * idle,
        "off_fsource_ua": 1e6 * max(abs(value) for value in window(table, "i_limiter_fsource", *OFF)),
        "off_vdd_ua": 1e6 * max(abs(value) for value in window(table, "i_limiter_vdd", *OFF)),
    }


def main(low_ma, high_ma):
    table = load_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.txt")
    for name, value in figures(table, float(low_ma) * 1e-3, float(high_ma) * 1e-3).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        print(f"limiter_figures: {error}", file=sys.stderr)
        sys.exit(1)
