#!/usr/bin/env python3
"""Measure LU.b and the wide-line spacing rules of SG13G2 on a cell of a GDS.

usage: layout_rules.py GDS CELL [NETLIST]
"""

import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 GDS layers
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LUB_UM = 20.0

# rule, layers, line wider than, parallel run above, min space (um)
# the stricter rule of a layer comes first, so that a gap breaking both is counted once under it
# TopMetal2 under an inductor marker, which the kit leaves out of TM2.bR, is checked here like any other
WIDE_RULES = [
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# spaces beside wide lines are looked for up to this distance, and it is printed when none is nearer
SEARCH_UM = 10.0

DISC_POINTS = 256


def fail(message):
    print(f"layout_rules: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, cell_name):
    if not Path(path).is_file():
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"no cell {cell_name} in {path}")
    layout.flatten(cell.cell_index(), -1, True)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    return layout.dbu, region


# LU.b

def reach(ties, radius):
    """every point within radius (dbu) of a tie"""
    if radius <= 0:
        return ties
    step = 2 * math.pi / DISC_POINTS
    disc = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_POINTS)])
    return ties.minkowski_sum(disc).merged()


def farthest(area, ties):
    """largest distance (dbu) from a point of area to its nearest tie, and that point"""
    box = (area + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (area - reach(ties, low)).bbox().center()


def latchup(region, dbu):
    # The kit's deck grows the ties by 20 um in octagonal steps and flags a whole N+ shape only when
    # no part of it reaches them. Here every part of an N+ shape must lie within a true 20 um circle
    # of a tie, which is stricter on long strips and off the corners of a tie.
    activ = region(ACTIV)
    if activ.is_empty():
        fail("no Activ shapes: LU.b cannot run")
    psd = region(PSD)
    nwell = region(NWELL)
    chip = db.Region((activ + nwell).bbox())
    digisub = region(DIGISUB)
    pwell = chip - region(PWELL_BLOCK) - nwell - (digisub - digisub.sized(-1))

    nplus = (activ - psd - region(NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return [], 0.0
    if ties.is_empty():
        lines = [f"violation: LU.b N+ Activ at {where(part.bbox().center(), dbu)} um has no substrate tie"
                 for part in nplus.each()]
        return lines, None

    beyond = nplus - reach(ties, round(LUB_UM / dbu))
    lines = []
    for part in beyond.each():
        distance, spot = farthest(db.Region(part), ties)
        lines.append(f"violation: LU.b N+ Activ at {where(spot, dbu)} um is {distance * dbu:.3f} um "
                     f"from the nearest substrate tie, limit {LUB_UM:g} um")
    return lines, farthest(nplus, ties)[0] * dbu


# wide-line spacing

def gaps(metal, width, run, space, dbu):
    """edge pairs closer than space beside a line wider than width, over a run above run"""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    # The kit's decks measure metal against its wide part with shielding on, and the wide part's own
    # edge then shields every gap between two wide lines, so they flag wide-to-narrow spaces only.
    # Shielding is off here and a gap with metal inside it is dropped instead, so that a space between
    # two wide lines is flagged as the rule is written.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    return [pair for pair in pairs.each() if open_gap(pair, metal)]


def open_gap(pair, metal):
    """whether no metal lies between the two edges of pair"""
    return (db.Region(pair.polygon(0)) & metal).area() == 0


def wide_spacing(region, dbu):
    metals = {name: region(layer) for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        fail("no shapes on Metal1 to Metal5 or TopMetal2: wide-line spacing cannot run")

    lines = []
    found = {name: [] for name in METALS}
    for rule, names, width, run, space in WIDE_RULES:
        for name in names:
            for pair in gaps(metals[name], width, run, space, dbu):
                box = pair.bbox()
                if any(box.inside(other) for other in found[name]):
                    continue
                found[name].append(box)
                lines.append(f"violation: {name} {rule} at {where(box.center(), dbu)} um: "
                             f"space {pair.distance() * dbu:.3f} um, rule {space:g} um")

    worst = SEARCH_UM
    for name, metal in metals.items():
        rules = [rule for rule in WIDE_RULES if name in rule[1]]
        width = min(rule[2] for rule in rules)
        run = min(rule[3] for rule in rules)
        for pair in gaps(metal, width, run, SEARCH_UM, dbu):
            worst = min(worst, pair.distance() * dbu)
    return lines, worst


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def check_netlist(path, cell_name):
    """fail unless the netlist signed off beside the layout defines the cell measured"""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read netlist {path}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return
    fail(f"no subcircuit {cell_name} in netlist {path}")


def main(arguments):
    if len(arguments) not in (2, 3):
        fail("usage: layout_rules.py GDS CELL [NETLIST]")
    if len(arguments) == 3:
        check_netlist(arguments[2], arguments[1])
    dbu, region = load(*arguments[:2])

    lub_lines, lub_worst = latchup(region, dbu)
    wide_lines, wide_worst = wide_spacing(region, dbu)

    for line in lub_lines + wide_lines:
        print(line)
    print(f"lub_violations = {len(lub_lines)}")
    if lub_worst is not None:
        print(f"lub_worst_um = {lub_worst:.3f}")
    print(f"wide_space_violations = {len(wide_lines)}")
    print(f"wide_space_worst_um = {wide_worst:.3f}")
    if lub_worst is None:
        fail("N+ Activ without any substrate tie: LU.b distance cannot be measured")


if __name__ == "__main__":
    main(sys.argv[1:])
