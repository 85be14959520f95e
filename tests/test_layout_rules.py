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
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "TopMetal2": (134, 0),
}
BASE = {"lub_violations", "lub_worst_um", "wide_space_violations", "wide_space_worst_um"}
PATH = {f"path_ratio_{name}" for name in ("ft_strap", "ft_vias", "heads", "nt_vias", "nt_strap", "drain_bands",
                                          "drain_vias", "drain_contacts", "drain_fingers", "source_fingers",
                                          "source_contacts", "source_vias", "source_bands", "ps_strap")}
JOINS = {"metal_open_nets"}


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
        elif words[0] == "label":
            text, name, x, y = words[1:]
            cell.shapes(layout.layer(LAYERS[name][0], 25)).insert(db.DText(text, float(x), float(y)))
        elif words[0] == "array":
            name, *numbers = words[1:]
            x1, y1, x2, y2 = map(float, numbers[:4])
            columns, rows = int(numbers[4]), int(numbers[5])
            dx, dy = float(numbers[6]), float(numbers[7])
            for i in range(columns):
                for j in range(rows):
                    box = db.DBox(x1 + i * dx, y1 + j * dy, x2 + i * dx, y2 + j * dy)
                    cell.shapes(layout.layer(*LAYERS[name])).insert(box)
        else:
            name, *corners = words
            pair = LAYERS.get(name) or tuple(int(part) for part in name.split("/"))
            cell.shapes(layout.layer(*pair)).insert(db.DBox(*map(float, corners)))
    path = Path(folder) / case.replace(".txt", ".gds")
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(result, names=BASE):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("violation"):
            name, value = line.split(" = ")
            assert name not in values, f"{name} printed twice"
            values[name] = float(value)
    assert set(values) == names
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


# program path

def path_figures(case, folder, *options):
    path = build(case, folder)
    result = run(path, Path(case).stem.split("_", 1)[1], *options)
    names = BASE | (PATH if "--program-path" in options else set()) | (JOINS if "--joins" in options else set())
    return figures(result, names), result.stdout


def test_path_ratios_of_a_known_path(tmp_path):
    values, output = path_figures("30_path.txt", tmp_path, "--program-path")
    expected = {
        "ft_strap": 10.0,          # Metal2 2 um wide
        "ft_vias": 0.0,            # no cuts above the head's Metal2
        "heads": 33.333,           # 3 Via1 over the upper head
        "nt_vias": 0.0,
        "nt_strap": 40.0,          # the drain's Metal2 0.5 um wide
        "drain_bands": 0.0,        # the drain's finger leads straight into its top metal
        "drain_vias": 25.0,        # 4 Via1 on the drain strip
        "drain_contacts": 13.333,  # 10 contacts
        "drain_fingers": 10.638,   # 0.5 um of 40 mA over 3.76 um, on Metal1 0.5 um wide
        "source_fingers": 7.837,   # 1.25 um of 20 mA over 3.19 um between Via2, on Metal2 0.5 um wide
        "source_contacts": 6.667,
        "source_vias": 25.0,       # 2 Via2 on a source strip of 20 mA
        "source_bands": 0.0,
        "ps_strap": 10.0,          # Metal3 2 um wide between the sides
    }
    for name, value in expected.items():
        assert values[f"path_ratio_{name}"] == pytest.approx(value, abs=0.002), name
    assert values["lub_violations"] == 0
    for port in ("FT", "FC"):
        assert f"path heads, {port}: 3 Via1 over a head: 33.33 times the DC figure" in output.splitlines()


def test_path_band_carries_its_cuts_to_its_exit_cuts(tmp_path):
    values, output = path_figures("37_path_band.txt", tmp_path, "--program-path")
    # both source strips' lower Via2, 10 mA each, cross the 3.9 um Metal3 band to its Via3 row
    assert values["path_ratio_source_bands"] == pytest.approx(20.0 / 7.8, abs=0.002)
    assert values["path_ratio_drain_bands"] == 0.0
    # 7 Via3 of the band lie over the row
    assert values["path_ratio_source_vias"] == pytest.approx(25.0, abs=0.002)
    assert values["path_ratio_ps_strap"] == pytest.approx(25.0, abs=0.002)
    assert "path source_bands, FC: Metal3 band 3.900 um wide carries 20.00 mA to its Via3" in output


@pytest.mark.parametrize("case, thin", [("31_path_worst_a.txt", "FC"), ("32_path_worst_b.txt", "FT")])
def test_path_ratio_is_the_worse_side_in_either_order(tmp_path, case, thin):
    values, output = path_figures(case, tmp_path, "--program-path")
    assert values["path_ratio_heads"] == pytest.approx(50.0, abs=0.002)
    assert values["path_ratio_drain_contacts"] == pytest.approx(16.667, abs=0.002)
    assert values["path_ratio_ft_strap"] == pytest.approx(10.0, abs=0.002)
    assert f"path heads, {thin}: 2 Via1 over a head: 50.00 times the DC figure" in output.splitlines()


def test_along_sends_each_point_to_its_nearest_cut():
    sys.path.insert(0, str(SCRIPT.parent))
    import layout_rules
    one_end = layout_rules.along((0.0, 10.0), [10.0], 5.0)
    assert one_end(9.99) == pytest.approx(4.995)
    assert one_end(5.0) == pytest.approx(2.5)
    both_ends = layout_rules.along((0.0, 10.0), [0.0, 10.0], 4.0)
    assert both_ends(0.01) == pytest.approx(1.996)
    assert both_ends(9.99) == pytest.approx(1.996)
    assert both_ends(5.0) == pytest.approx(0.0, abs=1e-9)
    assert layout_rules.line_ma("Metal1", 0.3) == 0.36
    assert layout_rules.line_ma("Metal1", 0.5) == 0.5
    assert layout_rules.line_ma("Metal2", 0.25) == 0.6
    assert layout_rules.line_ma("Metal4", 0.93) == pytest.approx(1.86)
    assert layout_rules.line_ma("TopMetal1", 3.0) == 45.0


@pytest.mark.parametrize("case, message", [
    ("35_path_no_ps.txt", "no label PS"),
    ("36_path_no_link.txt", "no link with a head on FT"),
])
def test_path_that_cannot_be_traced_fails(tmp_path, case, message):
    result = run(build(case, tmp_path), Path(case).stem.split("_", 1)[1], "--program-path")
    assert result.returncode != 0
    assert message in result.stderr
    assert "path_ratio" not in result.stdout


# metal-only joins

def test_joins_of_a_path_joined_in_metal(tmp_path):
    values, _ = path_figures("33_joins_closed.txt", tmp_path, "--joins", "VSS,PS,FT,FC")
    assert values["metal_open_nets"] == 0


def test_joins_find_vss_joined_only_through_the_substrate(tmp_path):
    values, output = path_figures("34_joins_open.txt", tmp_path, "--joins", "VSS,PS,FT,FC")
    assert values["metal_open_nets"] == 1
    line, = [line for line in output.splitlines() if line.startswith("open:")]
    assert line.startswith("open: VSS is in 2 pieces")


def test_joins_of_a_missing_label_fail(tmp_path):
    result = run(build("33_joins_closed.txt", tmp_path), "joins_closed", "--joins", "VSS,VDD")
    assert result.returncode != 0
    assert "no label VDD" in result.stderr
    assert "metal_open_nets" not in result.stdout


@pytest.mark.parametrize("options", [["--joins"], ["--joins", "--program-path"], ["--paths"]])
def test_garbled_options_fail(tmp_path, options):
    result = run(build("30_path.txt", tmp_path), "path", *options)
    assert result.returncode != 0
    assert "usage" in result.stderr
