import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import timeline  # noqa: E402


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def ramp_table(tmp_path, columns):
    """time 0 to 20 ns in 0.1 ns steps; columns maps a name to a function of time in ns."""
    times = [step * 0.1e-9 for step in range(201)]
    names = ["time", *columns]
    rows = [[time, *(function(time * 1e9) for function in columns.values())] for time in times]
    return measure.load_table(write(tmp_path / "waves.txt", names, rows))


def test_table_and_interpolation(tmp_path):
    table = ramp_table(tmp_path, {"v(a)": lambda ns: 0.1 * ns})
    assert measure.value_at(table, "v(a)", 5.05e-9) == pytest.approx(0.505, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.value_at(table, "v(a)", 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.value_at(table, "v(b)", 1e-9)


@pytest.mark.parametrize("text", ["", "time a\n0 1\n", "time a\n0 1\n1e-9 x\n", "time a\n0 1\n1e-9 2 3\n",
                                  "time a\n1e-9 1\n0 2\n", "a time\n0 1\n1e-9 2\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "absent.txt")


def test_logic_levels(tmp_path):
    table = ramp_table(tmp_path, {"x": lambda ns: 1.2 if ns > 10 else 0.0, "mid": lambda ns: 0.6})
    assert measure.logic_at(table, "x", 5e-9, 1.2) == 0
    assert measure.logic_at(table, "x", 15e-9, 1.2) == 1
    assert measure.logic_at(table, "mid", 15e-9, 1.2) is None


def test_crossing_tells_edges_apart(tmp_path):
    pulse = {"x": lambda ns: 1.2 if 4 < ns < 12 else 0.0}
    table = ramp_table(tmp_path, pulse)
    assert measure.crossing(table, "x", 0.6, 0, True) == pytest.approx(4.05e-9, abs=0.06e-9)
    assert measure.crossing(table, "x", 0.6, 0, False) == pytest.approx(11.95e-9, abs=0.06e-9)
    assert measure.crossing(table, "x", 0.6, 13e-9, True) is None


def test_read_errors_count_wrong_and_mid_rail(tmp_path):
    table = ramp_table(tmp_path, {"dout_0": lambda ns: 1.2 if ns > 5 else 0.0, "dout_1": lambda ns: 0.6})
    checks = [{"time": 3.0, "column": 0, "value": 0, "what": "a"}, {"time": 8.0, "column": 0, "value": ["bit", 0, False], "what": "b"},
              {"time": 8.0, "column": 0, "value": ["hold", 3.0], "what": "c"}, {"time": 8.0, "column": 1, "value": 1, "what": "d"}]
    wrong = measure.read_errors(table, {"checks": checks}, 1, 1.2)
    assert [line.split(":")[0] for line in wrong] == ["c", "d"]
    assert len(measure.read_errors(table, {"checks": checks}, 0, 1.2)) == 3


def test_blown_errors_follow_the_pattern(tmp_path):
    table = ramp_table(tmp_path, {f"blown_{side}{column}": (lambda ns, on=(side == "t") == (column == 0): 1.0 if on else 0.0)
                                  for side in "tc" for column in range(2)})
    assert measure.blown_errors(table, 0b01, columns=2) == []
    assert len(measure.blown_errors(table, 0b10, columns=2)) == 4
    assert len(measure.blown_errors(table, 0b11, columns=2)) == 2


def test_blown_errors_without_a_pattern_want_every_link_intact(tmp_path):
    table = ramp_table(tmp_path, {f"blown_{side}{column}": (lambda ns, on=(side == "c" and column == 1): 1.0 if on else 0.0)
                                  for side in "tc" for column in range(2)})
    assert measure.blown_errors(table, None, columns=2) == ["link c1 blown, expected intact"]
    assert len(measure.blown_errors(table, 0b00, columns=2)) == 1


def test_a_pattern_check_without_a_pattern_fails(tmp_path):
    table = ramp_table(tmp_path, {"dout_0": lambda ns: 0.0})
    check = {"time": 3.0, "column": 0, "value": ["bit", 0, False], "what": "a"}
    with pytest.raises(measure.MeasureError):
        measure.read_errors(table, {"checks": [check]}, None, 1.2)


@pytest.mark.parametrize("small", [0, 1])
def test_smallest_split_either_column(tmp_path, small):
    splits = {0: 0.08, 1: 0.08}
    splits[small] = 0.03
    table = ramp_table(tmp_path, {"bl_0": lambda ns: 0.1 + splits[0], "blb_0": lambda ns: 0.1,
                                  "bl_1": lambda ns: 0.1, "blb_1": lambda ns: 0.1 + splits[1]})
    assert measure.smallest_split(table, [5e-9], columns=2) == pytest.approx(0.03, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.smallest_split(table, [], columns=2)


def test_access_time_takes_the_last_settling_column(tmp_path):
    waves = {"dout_0": lambda ns: 1.2 if ns > 7.5 else 0.0, "dout_1": lambda ns: 1.2 if ns < 2.0 else 0.0}
    table = ramp_table(tmp_path, waves)
    assert measure.access_time(table, [{"rwl": 1.0}], 1.2, columns=2) == pytest.approx(6.55e-9, abs=0.06e-9)
    waves["dout_1"] = lambda ns: 0.0
    with pytest.raises(measure.MeasureError):
        measure.access_time(ramp_table(tmp_path, waves), [{"rwl": 1.0}], 1.2, columns=2)


def test_environment_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert measure.environment_number("SIGNOFF_VDD") == 1.08
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(measure.MeasureError):
        measure.environment_number("SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(measure.MeasureError):
        measure.environment_number("SIGNOFF_VDD")


def test_pattern_bits_in_timeline_agree_with_measure():
    for pattern in (0, 255, 165, 90):
        for index in range(8):
            expression = timeline.bit(index).replace("pattern", str(pattern)).replace("floor", "int")
            assert eval(expression, {"int": lambda x: int(x // 1)}) == measure.pattern_bit(pattern, index)


def test_blank_screen_timeline_checks():
    schedule = timeline.blank_screen().schedule()
    blank = [check for check in schedule["checks"] if check["value"] in (0, 1)]
    assert len(blank) == 32
    assert {check["value"] for check in blank if check["column"] == 3} == {0, 1}
    assert all(read["margin"] for read in schedule["reads"]) and len(schedule["reads"]) == 16
    assert schedule["programs"] == []


def test_patterns_timeline_checks():
    line = timeline.patterns()
    schedule = line.schedule()
    assert [check for check in schedule["checks"] if check["value"] in (0, 1)] == []
    assert len(schedule["programs"]) == 8
    assert schedule["programs"][0]["start"] < schedule["reads"][0]["rwl"]
    assert schedule["end_ns"] > schedule["programs"][-1]["start"]
    delays = {read["margin"]: read["strobe"] - read["rwl"] for read in schedule["reads"]}
    assert delays == {True: timeline.MARGIN_STROBE_DELAY, False: timeline.STROBE_DELAY}


def test_margin_reads_strobe_later_and_last_longer():
    line = timeline.Timeline()
    line.now = 2.0
    normal = line.read(False)
    margin = line.read(True)
    assert margin - normal == 15.0
    rwl = line.levels["RWL"]
    falls = [time for (time, level), (_, before) in zip(rwl[1:], rwl) if level == "0" and before == "1"]
    assert [round(fall - rise - timeline.EDGE, 3) for fall, rise in zip(falls, (normal, margin))] == [9.0, 35.0]
    assert line.now - margin == 40.0
    strobe = line.levels["STROBE"]
    highs = [round(fall - rise, 3) for (rise, up), (fall, down) in zip(strobe[2::4], strobe[4::4])]
    assert highs == [2.0, 4.0]


def test_reads_without_strobe_hold_rwl_as_a_normal_read():
    line = timeline.Timeline()
    line.now = 2.0
    preset = line.read(True, 3, "1", strobe=False)
    margin = line.read(True, 3, "1")
    assert margin - preset == 15.0
    rwl = line.levels["RWL"]
    falls = [time for (time, level), (_, before) in zip(rwl[1:], rwl) if level == "0" and before == "1"]
    assert [round(fall - rise - timeline.EDGE, 3) for fall, rise in zip(falls, (preset, margin))] == [9.0, 35.0]
    assert len(line.levels["STROBE"]) == 5
    assert [read["strobe"] for read in line.reads] == [None, margin + timeline.MARGIN_STROBE_DELAY]


def test_read_normal_timeline_leaves_complements():
    line = timeline.read_normal([True, False, True, False, True, False, True, False])
    presets = [check for check in line.checks if check.value in (0, 1) and "margin" in check.what]
    assert {check.column: check.value for check in presets} == {column: column % 2 for column in range(8)}


def test_window_mean_of_a_known_ramp(tmp_path):
    table = ramp_table(tmp_path, {"i": lambda ns: 1e-4 * ns})
    assert measure.window_mean(table, "i", 2e-9, 6e-9) == pytest.approx(4e-4, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(table, "i", 6e-9, 2e-9)


@pytest.mark.parametrize("large", ["a", "b"])
def test_largest_leg_in_either_order(tmp_path, large):
    level = {"a": 90e-6, "b": 90e-6}
    level[large] = -140e-6
    table = ramp_table(tmp_path, {name: (lambda ns, value=value: value) for name, value in level.items()})
    assert measure.largest_leg(table, [{"strobe": 10.0}], ["a", "b"]) == pytest.approx(140e-6, rel=1e-6)


def supply_order_run(tmp_path, monkeypatch, state, start=0.3, gates=(0.01, 0.25), fuse=1.0):
    """Three time points of the rig's supply_order waves: blown_c ends blown at fuse, pd and pdb peak at gates."""
    names = ["time", "pd", "pdb", "blown_t", "blown_c", "lat_t", "lat_c"]
    rows = [[time * 1e-6, *(gates if time == 1 else (0.01, 0.01)), 0.0, fuse if time == 2 else 0.0,
             *(((start if state else -start),) * 2 if time == 0 else (0.0, 0.0))] for time in range(3)]
    write(tmp_path / "waves.txt", names, rows)
    monkeypatch.setenv("SIGNOFF_STATE", str(state))


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("gates", [(0.01, 0.25), (0.25, 0.01), (-0.25, 0.1), (0.1, -0.25)])
def test_supply_order_figures(tmp_path, monkeypatch, capsys, state, gates):
    supply_order_run(tmp_path, monkeypatch, state, gates=gates)
    measure.supply_order(tmp_path)
    text = capsys.readouterr().out
    assert "blown = 1" in text and "pd_max_v = 0.2500" in text
    supply_order_run(tmp_path, monkeypatch, state, gates=(0.01, -0.4), fuse=0.0)
    measure.supply_order(tmp_path)
    text = capsys.readouterr().out
    assert "blown = 0" in text and "pd_max_v = 0.4000" in text


def test_supply_order_fails_on_missing_or_garbled_waves(tmp_path, monkeypatch):
    supply_order_run(tmp_path, monkeypatch, 0)
    path = tmp_path / "waves.txt"
    text = path.read_text()
    path.write_text(text.replace("blown_c", "blown_x"))
    with pytest.raises(measure.MeasureError, match="blown_c"):
        measure.supply_order(tmp_path)
    path.write_text(text.replace("0.000000e+00", "nan?", 1))
    with pytest.raises(measure.MeasureError):
        measure.supply_order(tmp_path)
    path.unlink()
    with pytest.raises(measure.MeasureError):
        measure.supply_order(tmp_path)


def test_supply_order_needs_its_state(tmp_path, monkeypatch):
    supply_order_run(tmp_path, monkeypatch, 1)
    monkeypatch.delenv("SIGNOFF_STATE")
    with pytest.raises(measure.MeasureError):
        measure.supply_order(tmp_path)


@pytest.mark.parametrize("state, start", [(1, -0.3), (1, 0.05), (0, 0.3)])
def test_supply_order_fails_a_wrong_start(tmp_path, monkeypatch, state, start):
    supply_order_run(tmp_path, monkeypatch, state, start=start if state else -start)
    with pytest.raises(measure.MeasureError, match="not in state"):
        measure.supply_order(tmp_path)


@pytest.mark.parametrize("wrong", ["t", "c"])
def test_start_errors_name_the_shifter(tmp_path, wrong):
    names = ["time", "lat_t", "lat_c"]
    rows = [[0.0] + [-0.3 if shifter == wrong else 0.3 for shifter in "tc"], [1e-6, 0.0, 0.0]]
    table = measure.load_table(write(tmp_path / "waves.txt", names, rows))
    assert [line.split()[1] for line in measure.start_errors(table, 1)] == [wrong]
    assert [line.split()[1] for line in measure.start_errors(table, 0)] == [other for other in "tc" if other != wrong]


def fsource_read_run(tmp_path, monkeypatch, wrong=()):
    """A DOUT that gives every check of the fsource_read schedule its first allowed value, except
    the test reads of the cases numbered in wrong, which return the other value."""
    schedule = timeline.fsource_read().schedule()
    (tmp_path / "fsource_read_schedule.json").write_text(json.dumps(schedule))
    monkeypatch.setattr(measure, "SCHEDULES", tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    levels = []
    for index, check in enumerate(schedule["checks"]):
        value = check["value"][1][0]
        levels.append((check["time"], 1 - value if index // 2 in wrong else value))
    end = schedule["end_ns"] + 2.0
    times = [step * 0.1 for step in range(round(end * 10) + 1)]
    rows = [[time * 1e-9, 1.2 * next(level for limit, level in levels + [(end + 1, 0)] if time <= limit + 1.0)]
            for time in times]
    write(tmp_path / "waves.txt", ["time", "dout_0"], rows)
    return schedule


def test_fsource_read_counts_stale_passes(tmp_path, monkeypatch, capsys):
    fsource_read_run(tmp_path, monkeypatch)
    measure.fsource_read(tmp_path)
    assert capsys.readouterr().out.strip() == "stale_passes = 0"
    schedule = fsource_read_run(tmp_path, monkeypatch, wrong=[0, 3])
    measure.fsource_read(tmp_path)
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == "stale_passes = 4"
    assert sum(line.startswith("miss: complement blown: normal read") for line in lines) == 2
    assert sum(line.startswith("miss: intact: margin read") for line in lines) == 2
    assert len(schedule["checks"]) == 12


def test_fsource_read_fails_on_missing_or_garbled_waves(tmp_path, monkeypatch):
    fsource_read_run(tmp_path, monkeypatch)
    path = tmp_path / "waves.txt"
    path.write_text(path.read_text().replace("dout_0", "dout_2"))
    with pytest.raises(measure.MeasureError, match="dout_0"):
        measure.fsource_read(tmp_path)
    path.write_text("time dout_0\n0 0\n1e-9 high\n2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.fsource_read(tmp_path)
    path.unlink()
    with pytest.raises(measure.MeasureError):
        measure.fsource_read(tmp_path)


def test_hold_checks_only_columns_already_read():
    line = timeline.Timeline()
    line.now = 2.0
    line.read(True, 0, "0", hold_others=True)
    assert not [check for check in line.checks if check.what.startswith("column")]
    line.read(True, 3, "0", hold_others=True)
    assert [check.column for check in line.checks if check.what.startswith("column")] == [0]
    line.read(False)
    line.read(True, 5, "1", hold_others=True)
    held = [check.column for check in line.checks if check.what.startswith("column") and "at 100 " in check.what]
    assert held == [0, 1, 2, 3, 4, 6, 7]


def pin_edges(line, pin):
    """The start of each edge of a pin."""
    points = line.levels[pin]
    return [start for (_, level), (start, before) in zip(points[1:], points) if level != before]


def test_patterns_hold_address_and_data_from_rwl_to_strobe_fall():
    line = timeline.patterns()
    windows = []
    for read in line.reads:
        width = timeline.MARGIN_STROBE_WIDTH if read["margin"] else timeline.STROBE_WIDTH
        windows.append((read["rwl"] - timeline.SETUP, read["strobe"] + width + timeline.EDGE))
    for pin in ("A_0", "A_1", "A_2", "DIN", "MARGIN"):
        for time in pin_edges(line, pin):
            assert not [window for window in windows if window[0] < time < window[1]], (pin, time)


def test_early_change_moves_address_to_the_last_rwl_fall():
    line = timeline.Timeline(early_change=True)
    line.now = 2.0
    line.read(False)
    line.read(True, 3, "1")
    rwl_fall = pin_edges(line, "RWL")[1]
    assert rwl_fall == 3.0 + 9.0
    assert pin_edges(line, "A_0") == [rwl_fall]
    assert pin_edges(line, "MARGIN") == [rwl_fall]
    late = timeline.Timeline()
    late.now = 2.0
    late.read(False)
    late.read(True, 3, "1")
    assert pin_edges(late, "A_0") == [late.reads[1]["rwl"] - timeline.SETUP]


@pytest.mark.parametrize("late, first", [(0, 2.0), (1, 12.0)])
def test_step_guard_corners_every_step_inside_the_window(late, first):
    text = timeline.step_guard({0: (0.002, 0.005), 1: (0.012, 0.015)}, 1.0)
    times = guard_times(text, late)
    levels = [int(level) for level in text[text.index("pwl(") + 4:text.rindex(")")].split()[1::2]]
    assert list(zip(times, levels)) == [(0.0, 0)] + [(pytest.approx(first + index), index % 2) for index in range(4)] + [(pytest.approx(first + 4), 0)]


def guard_times(text, late):
    corners = text[text.index("pwl(") + 4:text.rindex(")")].split()[::2]
    return [eval(time.strip("{}").replace("late", str(late))) * 1e9 for time in corners]


@pytest.mark.parametrize("late, window", [(0, (10250.0, 10650.0)), (1, (4350.0, 4750.0))])
def test_supply_order_guard_follows_the_run(late, window):
    text = timeline.supply_order_pins()
    assert text.count(" 0 0\n") >= len(timeline.PINS)
    times = guard_times(text, late)
    assert times == sorted(times)
    inside = [time for time in times if window[0] - 1e-6 <= time <= window[1] + 1e-6]
    assert len(inside) == round((window[1] - window[0]) / timeline.WAKE_STEP) + 1
    assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(timeline.WAKE_STEP)
    assert len(times) == len(inside) + 2


def test_step_guard_wants_equal_windows():
    with pytest.raises(ValueError):
        timeline.step_guard({0: (1.0, 1.4), 1: (2.0, 2.5)}, 1.0)


def level_at(points, time):
    """The level string of a PWL point list at time: the last point at or before it."""
    return [level for start, level in points if start <= time][-1]


def test_fsource_read_cases_on_one_column():
    line = timeline.fsource_read()
    schedule = line.schedule()
    assert {check["column"] for check in schedule["checks"]} == {0}
    seen = []
    for check in schedule["checks"][::2]:
        links = level_at(line.links, check["time"])
        kind = "margin" if check["what"].split(": ")[1].startswith("margin") else "normal"
        seen.append((links, kind, check["value"][1]))
    assert seen == [("intact", "margin", [0]), ("intact", "margin", [1]), ("intact", "normal", [0, 1]),
                    ("complement blown", "normal", [0]), ("true blown", "normal", [0, 1]),
                    ("true blown", "margin", [0, 1])]


def test_fsource_read_holds_fsource_through_each_test_read_only():
    line = timeline.fsource_read()
    tested = {float(check["what"].split(" read at ")[1].split(" ns")[0]) for check in line.schedule()["checks"]}
    for read in line.reads:
        expected = "fsource_hold" if read["rwl"] in tested else "0"
        assert level_at(line.fsource, read["rwl"]) == expected, read


def test_fsource_read_links_change_with_rwl_low_and_fsource_at_vss():
    line = timeline.fsource_read()
    edges = [time for time, _ in line.links[1:]]
    assert len(edges) == 4
    for time in edges:
        assert level_at(line.levels["RWL"], time) == "0"
        assert level_at(line.fsource, time) == "0"
        assert not [read for read in line.reads if time < read["rwl"] < time + timeline.LINK_SETTLE]


def test_fsource_read_link_sources_name_the_blown_side():
    text = timeline.fsource_read().pwl()
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v_intact_")}
    assert sorted(sources) == ["v_intact_c", "v_intact_t"]
    for name, blown in (("v_intact_t", "true blown"), ("v_intact_c", "complement blown")):
        words = sources[name][sources[name].index("(") + 1:-1].split()
        points = [(float(time.rstrip("n")), int(level)) for time, level in zip(words[::2], words[1::2])]
        line = timeline.fsource_read()
        for check in line.schedule()["checks"]:
            state = level_at(line.links, check["time"])
            assert level_at(points, check["time"]) == (0 if state == blown else 1)


def test_link_states_must_be_known():
    line = timeline.LinkTimeline()
    with pytest.raises(ValueError):
        line.set_links("half blown")
