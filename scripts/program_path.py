#!/usr/bin/env python3
"""Write the drawn program path's resistances as SPICE parameters, from the cut counts and widths of a GDS.

usage: program_path.py GDS CELL OUT
"""

import math
import sys
from pathlib import Path

import klayout.db as db

import layout_rules as rules

# typical sheet resistances (ohm per square) and cut resistances (ohm), from the ngspice style of the PDK's
# Magic extraction rules, libs.tech/magic/ihp-sg13g2-extract.tech, which gives the targets of the SG13G2
# Process Specification, sections 2.13 and 2.14
RESISTANCE = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
    "Cont": 17.0,
    "PolyCont": 15.0,
    "Via1": 9.0,
    "Via2": 9.0,
    "Via3": 9.0,
    "Via4": 9.0,
    "TopVia1": 2.2,
    "TopVia2": 1.1,
}

STEP_UM = 0.005


def fail(message):
    print(f"program_path: {message}", file=sys.stderr)
    sys.exit(1)


def cuts(counts, contact="Cont"):
    """resistance of cut levels in series, each level's cuts in parallel; contact names the contacts' kind"""
    total = 0.0
    for cut, count in counts.items():
        if count == 0:
            return math.inf
        total += RESISTANCE[contact if cut == "Cont" else cut] / count
    return total


def sheet(metal, length, width):
    """a strap taken as its narrowest width over the distance between its ends"""
    return RESISTANCE[metal] * length / width if width > 0 else math.inf


def finger(metal, current, width, low, high, total):
    """the resistance that dissipates in a finger what its current profile current(y) does, for a total current
    in the same unit"""
    power = 0.0
    steps = max(1, math.ceil((high - low) / STEP_UM))
    step = (high - low) / steps
    for index in range(steps):
        y = low + (index + 0.5) * step
        wide = width(y)
        flow = current(y)
        if flow > 0:
            if wide <= 0:
                return math.inf
            power += flow * flow * RESISTANCE[metal] * step / wide
    return power / (total * total)


def strips_resistance(side, net):
    """(resistance, cuts used) of the strips of net with their finger runs, each strip weighted by the square of its
    share of the current"""
    total, used = 0.0, set()
    for strip in side.strips():
        if strip.net.cluster_id != net.cluster_id:
            continue
        resistance = cuts({"Cont": rules.count_inside(side.contacts, db.Region(strip.polygon))})
        for metal, cut, count, current, width, marks in side.profiles(strip):
            resistance += cuts({cut: count})
            resistance += finger(metal, current, width, marks[0], marks[-1], strip.current)
            used.add(cut)
        total += (strip.current / rules.PROGRAM_MA) ** 2 * resistance
    return total, used


def row(side, net):
    """(resistance, centre) of the cuts into the net's top metal over the row, unless the strips hold them"""
    strips, used = strips_resistance(side, net)
    cut, found = side.row_cut_set(net)
    extra = 0.0 if cut in used else cuts({cut: found.count()})
    return strips + extra, centre(found, side.dbu)


def centre(region, dbu):
    box = region.bbox()
    return (box.center().x * dbu, box.center().y * dbu)


def distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


def strap(side, net, a, b):
    metal, shapes = rules.top_metal(side.nets, net)
    return sheet(metal, distance(a, b), rules.narrowest(shapes) * side.dbu)


def head_resistance(side, polygon, net):
    found = side.head_cuts(polygon, net)
    counts = {cut: found[cut].count() for cut in found}
    top_cut = list(found)[-1]
    return cuts(counts, "PolyCont"), centre(found[top_cut], side.dbu)


def label_point(side, name, near):
    points = [(point.x * side.dbu, point.y * side.dbu) for _, point in side.nets.labels(name)]
    return min(points, key=lambda point: distance(point, near))


def resistances(side):
    """(top, drain, source) in ohm for one side"""
    upper, upper_top = head_resistance(side, side.upper, side.strap)
    port = label_point(side, side.port, upper_top)
    top = strap(side, side.strap, port, upper_top) + upper

    lower, lower_top = head_resistance(side, side.lower, side.drain)
    strips, row_centre = row(side, side.drain)
    drain = lower + strap(side, side.drain, lower_top, row_centre) + strips

    strips, row_centre = row(side, side.source)
    port = label_point(side, rules.SOURCE_PORT, row_centre)
    source = strips + strap(side, side.source, row_centre, port)
    return top, drain, source


def main(arguments):
    if len(arguments) != 3:
        fail("usage: program_path.py GDS CELL OUT")
    gds, cell_name, out = arguments
    layout, cell, region = rules.load(gds, cell_name)
    sides = rules.trace(layout, cell, region)
    values = [resistances(side) for side in sides]
    worst = [max(value[index] for value in values) for index in range(3)]
    if not all(math.isfinite(value) for value in worst):
        fail("a program path element has no cuts or no width")
    lines = [
        f"* program path of {cell_name} in {gds}, generated by scripts/program_path.py; do not edit",
        "* resistances in ohm, the larger of the true and complement sides, from typical sheet and cut resistances",
        f".param r_path_top = {worst[0]:.4f}",
        f".param r_path_drain = {worst[1]:.4f}",
        f".param r_path_source = {worst[2]:.4f}",
    ]
    Path(out).write_text("\n".join(lines) + "\n")
    for side, value in zip(sides, values):
        print(f"program_path: {side.port} top {value[0]:.4f}, drain {value[1]:.4f}, source {value[2]:.4f} ohm")


if __name__ == "__main__":
    main(sys.argv[1:])
