"""Figures of the array benches, from the waveforms that a deck writes with wrdata."""

import json
import math
import os
import sys
from pathlib import Path

from timeline import STROBE_WIDTH

HIGH, LOW = 0.7, 0.3
SCHEDULES = Path(__file__).resolve().parents[1] / "build" / "benches"


class MeasureError(RuntimeError):
    pass


def load_table(path):
    """{vector name in lower case: list of floats} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in rows[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line must name time and then each vector once")
    table = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(row)} columns, not {len(names)}")
        try:
            for name, word in zip(names, row):
                table[name].append(float(word))
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {' '.join(row)[:80]} is not a row of numbers") from None
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def value_at(table, name, time):
    """The vector name at time, interpolated linearly."""
    times, values = table["time"], vector(table, name)
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if times[middle] <= time else (low, middle)
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (time - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def vector(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveforms hold no {name}") from None


def logic_at(table, name, time, vdd):
    """1 above 70 % of vdd, 0 below 30 %, None in between."""
    level = value_at(table, name, time)
    return 1 if level > HIGH * vdd else 0 if level < LOW * vdd else None


def crossing(table, name, level, after, rising):
    """The first time after 'after' that the vector crosses level in the given direction, or None."""
    times, values = table["time"], vector(table, name)
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            return max(after, times[index - 1] + share * (times[index] - times[index - 1]))
    return None


def pattern_bit(pattern, index):
    return pattern >> index & 1


def expected(check, pattern, table, vdd):
    value = check["value"]
    if isinstance(value, list) and value[0] == "bit":
        if pattern is None:
            raise MeasureError(f"{check['what']}: a check on a pattern bit in a bench without a pattern")
        return pattern_bit(pattern, value[1]) ^ int(value[2])
    if isinstance(value, list) and value[0] == "hold":
        return logic_at(table, f"dout_{check['column']}", value[1] * 1e-9, vdd)
    if value in (0, 1):
        return value
    if isinstance(value, list) and value[0] == "any":
        return set(value[1])
    raise MeasureError(f"a check holds the value {value!r}")


def read_errors(table, schedule, pattern, vdd):
    """Wrong, mid-rail or unheld DOUT samples, with a line on each."""
    wrong = []
    for check in schedule["checks"]:
        seen = logic_at(table, f"dout_{check['column']}", check["time"] * 1e-9, vdd)
        wanted = expected(check, pattern, table, vdd)
        if seen is None or (seen not in wanted if isinstance(wanted, set) else seen != wanted):
            wrong.append(f"{check['what']}: DOUT[{check['column']}] = {seen}, expected {wanted}")
    return wrong


def blown_errors(table, pattern, columns=8):
    """Links whose fuse model ends in the wrong state: a true link blows for a 1, a complement link for a 0.

    With pattern None, every link must stay intact.
    """
    wrong = []
    end = table["time"][-1]
    for column in range(columns):
        if pattern is None:
            blown = (("t", 0), ("c", 0))
        else:
            bit = pattern_bit(pattern, column)
            blown = (("t", bit), ("c", 1 - bit))
        for side, should in blown:
            state = value_at(table, f"blown_{side}{column}", end) > 0.5
            if state != bool(should):
                wrong.append(f"link {side}{column} {'blown' if state else 'intact'}, expected {'blown' if should else 'intact'}")
    return wrong


def smallest_split(table, times, columns=8):
    """The smallest |BL - BLB| in volts over the columns at the given times."""
    if not times:
        raise MeasureError("no read to take the split from")
    return min(abs(value_at(table, f"bl_{column}", time) - value_at(table, f"blb_{column}", time))
               for time in times for column in range(columns))


def access_time(table, reads, vdd, columns=8):
    """The latest time from RWL rising to any DOUT reaching its final side of 50 % in each read, in seconds."""
    worst = None
    for read in reads:
        start = read["rwl"] * 1e-9
        end = start + 14e-9
        for column in range(columns):
            name = f"dout_{column}"
            final = value_at(table, name, end) > vdd / 2
            if (value_at(table, name, start) > vdd / 2) == final:
                raise MeasureError(f"DOUT[{column}] did not toggle in the timed read at {read['rwl']:g} ns")
            last = start
            while (found := crossing(table, name, vdd / 2, last, final)) is not None and found < end:
                last = found + 1e-15
            worst = max(worst or 0.0, last - start)
    return worst


def environment_number(name):
    word = os.environ.get(name)
    if word is None:
        raise MeasureError(f"{name} is not set: run the bench through signoff")
    try:
        return float(word)
    except ValueError:
        raise MeasureError(f"{name} = {word!r} is not a number") from None


def patterns(folder):
    table = load_table(folder / "waves.txt")
    schedule = json.loads((SCHEDULES / "patterns_schedule.json").read_text())
    pattern, vdd = int(environment_number("SIGNOFF_PATTERN")), environment_number("SIGNOFF_VDD")
    wrong = read_errors(table, schedule, pattern, vdd) + blown_errors(table, pattern)
    for line in wrong:
        print(f"miss: {line}")
    normal = [read["strobe"] * 1e-9 for read in schedule["reads"] if not read["margin"]]
    print(f"errors = {len(wrong)}")
    print(f"split_mv = {1000 * smallest_split(table, normal):.2f}")


def blank_screen(folder):
    table = load_table(folder / "waves.txt")
    schedule = json.loads((SCHEDULES / "blank_screen_schedule.json").read_text())
    wrong = read_errors(table, schedule, None, environment_number("SIGNOFF_VDD")) + blown_errors(table, None)
    for line in wrong:
        print(f"miss: {line}")
    print(f"errors = {len(wrong)}")


def read_normal(folder):
    table = load_table(folder / "waves.txt")
    schedule = json.loads((SCHEDULES / "read_normal_schedule.json").read_text())
    vdd = environment_number("SIGNOFF_VDD")
    wrong = read_errors(table, schedule, 0, vdd)
    for line in wrong:
        print(f"miss: {line}")
    normal = [read for read in schedule["reads"] if not read["margin"]]
    sampled = (normal[-1]["strobe"] + STROBE_WIDTH + 0.5) * 1e-9
    word = sum(1 << column for column in range(8) if logic_at(table, f"dout_{column}", sampled, vdd) == 1)
    print(f"dout_word = {word}")
    print(f"misreads = {len(wrong)}")
    print(f"split_mv = {1000 * smallest_split(table, [read['strobe'] * 1e-9 for read in normal]):.2f}")
    print(f"t_access_ns = {1e9 * access_time(table, normal[:1], vdd):.3f}")


def window_mean(table, name, start, end):
    """The mean of a vector between two times, by the trapezoid rule on the simulator's points."""
    if not start < end:
        raise MeasureError(f"an empty window from {start:g} to {end:g} s")
    times = [start] + [time for time in table["time"] if start < time < end] + [end]
    values = [value_at(table, name, time) for time in times]
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
    return area / (end - start)


def largest_leg(table, reads, legs):
    """The largest mean leg current over the 3 ns before each strobe, in amperes."""
    return max(abs(window_mean(table, leg, (read["strobe"] - 3) * 1e-9, read["strobe"] * 1e-9)) for read in reads for leg in legs)


def read_current(folder):
    table = load_table(folder / "waves.txt")
    schedule = json.loads((SCHEDULES / "read_current_schedule.json").read_text())
    legs = [f"i_t{column}" for column in range(8)] + [f"i_c{column}" for column in range(8)] + ["i_ref"]
    print(f"i_leg_ua = {1e6 * largest_leg(table, schedule['reads'], legs):.2f}")
    normal = [read for read in schedule["reads"] if not read["margin"]][0]
    supply = window_mean(table, "i_vdd", normal["rwl"] * 1e-9, (normal["rwl"] + 9.0) * 1e-9)
    print(f"i_vdd_ma = {1e3 * abs(supply):.4f}")


def window_peak(table, name, start, end):
    """The largest magnitude of a vector between two times."""
    times = [start] + [time for time in table["time"] if start < time < end] + [end]
    return max(abs(value_at(table, name, time)) for time in times)


def program(folder):
    table = load_table(folder / "waves.txt")
    schedule = json.loads((SCHEDULES / "program_schedule.json").read_text())
    vdd = environment_number("SIGNOFF_VDD")
    links = [f"i_{side}{column}" for column in range(8) for side in "tc"]
    partner = peak = 0.0
    for pulse in schedule["programs"]:
        if pulse["din"] not in ("0", "1"):
            raise MeasureError(f"a program pulse has DIN = {pulse['din']!r}")
        side = "t" if pulse["din"] == "1" else "c"
        own = f"i_{side}{pulse['column']}"
        start, end = pulse["start"] * 1e-9, (pulse["start"] + pulse["width"]) * 1e-9
        print(f"i_link_ma = {1e3 * abs(window_mean(table, own, end - 20e-9, end)):.3f}")
        peak = max(peak, window_peak(table, own, start, end + 5e-9))
        partner = max(partner, *(window_peak(table, other, start + 5e-9, end) for other in links if other != own))
    print(f"i_link_peak_ma = {1e3 * peak:.3f}")
    print(f"i_partner_ua = {1e6 * partner:.3f}")
    late = schedule["late"]
    rises = [read["rwl"] * 1e-9 for read in schedule["reads"]]
    gate = f"pd_{late['column']}"
    print(f"pd_read_v = {max(abs(value_at(table, gate, time)) for time in rises):.4f}")
    wrong = read_errors(table, schedule, 0, vdd)
    for line in wrong:
        print(f"miss: {line}")
    print(f"verify_errors = {len(wrong)}")


def fsource_read(folder):
    table = load_table(folder / "waves.txt")
    schedule = json.loads((SCHEDULES / "fsource_read_schedule.json").read_text())
    wrong = read_errors(table, schedule, 0, environment_number("SIGNOFF_VDD"))
    for line in wrong:
        print(f"miss: {line}")
    print(f"stale_passes = {len(wrong)}")


# the rig's column: its two program gates, bench fuses and shifter latches
GATES = ("pd", "pdb")
FUSES = ("blown_t", "blown_c")
SHIFTERS = ("t", "c")
START_LEVEL = 0.15


def start_errors(table, state):
    """Shifter latches whose lat - latb at the first time point is not on the side that .ic gave them."""
    wrong = []
    for shifter in SHIFTERS:
        first = vector(table, f"lat_{shifter}")[0]
        if abs(first) < START_LEVEL or (first > 0) != bool(state):
            wrong.append(f"shifter {shifter} starts at lat - latb = {first:.3f} V, not in state {state}")
    return wrong


def supply_order(folder):
    state = int(environment_number("SIGNOFF_STATE"))
    table = load_table(folder / "waves.txt")
    starts = [vector(table, f"lat_{shifter}")[0] for shifter in SHIFTERS]
    print(f"start: lat - latb from {min(starts):.3f} to {max(starts):.3f} V")
    wrong = start_errors(table, state)
    if wrong:
        raise MeasureError("; ".join(wrong))
    print(f"blown = {sum(vector(table, fuse)[-1] > 0.5 for fuse in FUSES)}")
    print(f"pd_max_v = {max(max(abs(value) for value in vector(table, gate)) for gate in GATES):.4f}")


if __name__ == "__main__":
    {"blank_screen": blank_screen, "patterns": patterns, "supply_order": supply_order, "fsource_read": fsource_read, "program": program, "read_normal": read_normal, "read_current": read_current}[sys.argv[1]](Path(os.environ.get("SIGNOFF_DIR", ".")))
