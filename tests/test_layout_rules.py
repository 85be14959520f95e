import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_rules"
SCRIPT = ROOT / "scripts" / "layout_rules.py"
PLOT = ROOT / "scripts" / "plot_layout.py"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def build(case, folder):
    """the GDS of a text case, in folder"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    for number, line in enumerate((CASES / case).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "cell":
            cell = layout.create_cell(words[1])
        elif words[0] == "place":
            child = layout.cell(words[1])
            assert child is not None, f"{case}:{number}: no earlier cell {words[1]}"
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(float(words[2]), float(words[3]))))
        else:
            name, *corners = words
            pair = LAYERS.get(name) or tuple(int(part) for part in name.split("/"))
            cell.shapes(layout.layer(*pair)).insert(db.DBox(*map(float, corners)))
    path = Path(folder) / case.replace(".txt", ".gds")
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("violation"):
            name, value = line.split(" = ")
            assert name not in values, f"{name} printed twice"
            values[name] = float(value)
    assert set(values) == {"lub_violations", "lub_worst_um", "wide_space_violations", "wide_space_worst_um"}
    return values


def places(output):
    """the (x, y) of each violation line, in um"""
    return [tuple(map(float, match)) for match in re.findall(r"^violation: .* at \(([-\d.]+), ([-\d.]+)\) um", output, re.M)]


def measure(case, folder):
    path = build(case, folder)
    result = run(path, Path(case).stem.split("_", 1)[1])
    return figures(result), result.stdout


# both rules met

def test_pass_meets_both_rules_with_the_tie_in_a_child_cell(tmp_path):
    values, _ = measure("01_pass.txt", tmp_path)
    assert values["lub_violations"] == 0
    assert values["lub_worst_um"] == pytest.approx(6.0, abs=0.01)
    assert values["wide_space_violations"] == 0
    assert values["wide_space_worst_um"] == pytest.approx(0.25, abs=0.001)


# LU.b

def test_lub_far_n_plus_is_one_violation_at_its_distance(tmp_path):
    values, output = measure("02_lub_far.txt", tmp_path)
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(25.0, abs=0.1)
    assert "violation: LU.b" in output and "25.0" in output


def test_lub_nearest_tie_counts(tmp_path):
    values, _ = measure("03_lub_nearest.txt", tmp_path)
    assert values["lub_violations"] == 0
    assert values["lub_worst_um"] == pytest.approx(12.0, abs=0.1)


@pytest.mark.parametrize("case", ["04_lub_worst_a.txt", "05_lub_worst_b.txt"])
def test_lub_worst_is_the_farthest_area_in_either_order(tmp_path, case):
    values, output = measure(case, tmp_path)
    assert values["lub_violations"] == 2
    assert values["lub_worst_um"] == pytest.approx(25.0, abs=0.1)
    assert "22.0" in output and "25.0" in output


def test_lub_flags_the_part_of_a_strip_beyond_the_limit(tmp_path):
    values, output = measure("06_lub_strip.txt", tmp_path)
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(30.0, abs=0.1)
    (x, y), = places(output)
    assert x == pytest.approx(30.0, abs=0.01) and y == pytest.approx(0.5, abs=0.01)


def test_lub_distance_is_euclidean_off_a_corner(tmp_path):
    values, _ = measure("08_lub_diagonal.txt", tmp_path)
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(22.313, abs=0.01)


def test_lub_takes_no_tie_or_n_plus_from_an_nwell(tmp_path):
    values, _ = measure("07_lub_wells.txt", tmp_path)
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(25.0, abs=0.1)


# wide-line spacing

@pytest.mark.parametrize("case, violations, worst", [
    ("10_m1_under.txt", 1, 0.21),
    ("11_m1_over.txt", 0, 0.23),
    ("12_m2_under.txt", 1, 0.23),
    ("13_m2_over.txt", 0, 0.25),
    ("15_m1_wide10.txt", 1, 0.5),
    ("16_space_order_a.txt", 1, 0.23),
    ("17_space_order_b.txt", 1, 0.23),
    ("18_topmetal2.txt", 1, 4.5),
    ("19_m1_both_wide.txt", 1, 0.2),
    ("22_m1_partly_wide.txt", 1, 0.21),
    ("23_m1_shielded.txt", 2, 0.2),
    ("24_m3_wide10.txt", 1, 0.55),
])
def test_wide_space_against_its_rule(tmp_path, case, violations, worst):
    values, _ = measure(case, tmp_path)
    assert values["wide_space_violations"] == violations
    assert values["wide_space_worst_um"] == pytest.approx(worst, abs=0.001)
    assert values["lub_violations"] == 0


@pytest.mark.parametrize("case, line", [
    ("15_m1_wide10.txt", "violation: Metal1 M1.f at (12.250, 10.000) um: space 0.500 um, rule 0.6 um"),
    ("24_m3_wide10.txt", "violation: Metal3 Mn.f at (12.275, 10.000) um: space 0.550 um, rule 0.6 um"),
])
def test_wide_space_names_the_layer_rule_and_space(tmp_path, case, line):
    _, output = measure(case, tmp_path)
    assert line in output.splitlines()


def test_wide_space_leaves_short_runs_and_lines_not_wider_than_the_limit(tmp_path):
    values, _ = measure("14_m1_not_wide.txt", tmp_path)
    assert values["wide_space_violations"] == 0
    assert values["wide_space_worst_um"] == 10.0


def test_without_a_wide_line_the_worst_space_is_the_search_limit(tmp_path):
    values, _ = measure("02_lub_far.txt", tmp_path)
    assert values["wide_space_violations"] == 0
    assert values["wide_space_worst_um"] == 10.0


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "pass")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, damage):
    path = build("01_pass.txt", tmp_path)
    if damage == "text":
        path.write_text("this is not a layout\n")
    else:
        path.write_bytes(path.read_bytes()[:300])
    result = run(path, "pass")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


def test_missing_cell_fails(tmp_path):
    result = run(build("01_pass.txt", tmp_path), "nocell")
    assert result.returncode != 0
    assert "no cell nocell" in result.stderr


def test_layout_without_activ_or_metal_fails(tmp_path):
    result = run(build("20_no_layers.txt", tmp_path), "no_layers")
    assert result.returncode != 0
    assert "cannot run" in result.stderr
    assert " = 0" not in result.stdout


def test_n_plus_without_any_tie_fails_and_prints_no_distance(tmp_path):
    result = run(build("21_no_tie.txt", tmp_path), "no_tie")
    assert result.returncode != 0
    assert "lub_violations = 1" in result.stdout
    assert "lub_worst_um" not in result.stdout


# netlist beside the layout

def test_netlist_with_the_cell_is_accepted(tmp_path):
    netlist = tmp_path / "pass.spice"
    netlist.write_text("* pass\n.subckt other A\n.ends\n.SUBCKT pass A B\n.ends\n")
    values = figures(run(build("01_pass.txt", tmp_path), "pass", netlist))
    assert values["lub_violations"] == 0


@pytest.mark.parametrize("text", [".subckt passive A\n.ends\n", "* nothing here\n", None])
def test_netlist_without_the_cell_fails(tmp_path, text):
    netlist = tmp_path / "other.spice"
    if text is not None:
        netlist.write_text(text)
    result = run(build("01_pass.txt", tmp_path), "pass", netlist)
    assert result.returncode != 0
    assert "netlist" in result.stderr
    assert " = " not in result.stdout


# layout plot

def test_plot_draws_a_case_in_colour(tmp_path):
    png = tmp_path / "pass.png"
    result = subprocess.run([sys.executable, str(PLOT), str(build("01_pass.txt", tmp_path)), "pass", str(png)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    image = lay.PixelBuffer.read_png(str(png))
    assert image.width() == 480
    colours = {image.pixel(x, y) for x in range(0, image.width(), 3) for y in range(0, image.height(), 3)}
    assert len(colours) > 5


def test_plot_of_a_missing_file_fails(tmp_path):
    png = tmp_path / "absent.png"
    result = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "absent.gds"), "pass", str(png)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not png.exists()
