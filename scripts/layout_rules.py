#!/usr/bin/env python3
"""Measure LU.b, the wide-line spacing rules of SG13G2 and, on request, the program path's DC ratios and the
metal-only joins of named nets on a cell of a GDS.

usage: layout_rules.py GDS CELL [NETLIST] [--program-path] [--joins NET,NET,...]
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
GATPOLY = (5, 0)
RES = (24, 0)
POLYRES = (128, 0)
# every metal in order, each with the cut above it
STACK = [
    ("Metal1", (8, 0), "Via1", (19, 0)),
    ("Metal2", (10, 0), "Via2", (29, 0)),
    ("Metal3", (30, 0), "Via3", (49, 0)),
    ("Metal4", (50, 0), "Via4", (66, 0)),
    ("Metal5", (67, 0), "TopVia1", (125, 0)),
    ("TopMetal1", (126, 0), "TopVia2", (133, 0)),
    ("TopMetal2", (134, 0), None, None),
]
CONT = (6, 0)
# labels are texts on a metal's datatype 25
TEXT_DATATYPE = 25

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

    return layout, cell, region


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


# connectivity

class Nets:
    """nets of the flattened cell, through metals and cuts only or also through diffusion, poly and the substrate"""

    def __init__(self, layout, cell, metal_only):
        self.layout, self.cell, self.dbu = layout, cell, layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n
        self.layers = {}
        below = None
        for name, pair, cut, cut_pair in STACK:
            metal = self.make(name, pair)
            l2n.connect(metal)
            text = l2n.make_text_layer(layout.layer(pair[0], TEXT_DATATYPE), name + ".text")
            l2n.connect(metal, text)
            if below is not None:
                l2n.connect(below, metal)
            if cut is not None:
                below = self.make(cut, cut_pair)
                l2n.connect(below)
                l2n.connect(metal, below)
        if not metal_only:
            cont = self.make("Cont", CONT)
            # Source and drain are Activ outside the gates, and resistor bodies join nothing. Every substrate
            # tie is one net.
            activ, poly = self.make("Activ", ACTIV), self.make("GatPoly", GATPOLY)
            bodies = self.make("RES", RES) + self.make("PolyRes", POLYRES)
            diffusion = activ - poly
            conductor = poly - bodies
            ties = activ & self.make("pSD", PSD) - self.make("NWell", NWELL)
            l2n.register(diffusion, "diffusion")
            l2n.register(conductor, "poly")
            l2n.register(ties, "ties")
            self.layers.update(diffusion=diffusion, poly=conductor, ties=ties)
            for layer in (cont, diffusion, conductor, ties):
                l2n.connect(layer)
            l2n.connect(cont, self.layers["Metal1"])
            l2n.connect(cont, diffusion)
            l2n.connect(cont, conductor)
            l2n.connect(ties, diffusion)
            l2n.connect_global(ties, "SUBSTRATE")
        l2n.extract_netlist()

    def make(self, name, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            index = self.layout.layer(*pair)
        layer = self.l2n.make_layer(index, name)
        self.layers[name] = layer
        return layer

    def at(self, layer, point):
        """the net on layer at a point in dbu, or None"""
        return self.l2n.probe_net(self.layers[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def labels(self, name):
        """(metal, point) of every label that reads name"""
        found = []
        for metal, pair, _, _ in STACK:
            index = self.layout.find_layer(pair[0], TEXT_DATATYPE)
            if index is None:
                continue
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text_string == name:
                    found.append((metal, shapes.trans() * shape.text_pos))
                shapes.next()
        return found


def inside_point(polygon):
    """a point inside a polygon"""
    for part in db.Region(polygon).decompose_trapezoids_to_region().each():
        return part.bbox().center()
    return polygon.bbox().center()


def net_of_label(nets, name):
    found = {}
    for metal, point in nets.labels(name):
        net = nets.at(metal, point)
        if net is not None:
            found[net.cluster_id] = net
    if not found:
        fail(f"no label {name} on a metal: the check cannot run")
    if len(found) > 1:
        fail(f"the labels {name} lie on {len(found)} nets")
    return next(iter(found.values()))


# metal-only joins

def joins(layout, cell, names):
    """nets among names whose metal, in metals and cuts alone, is in more than one piece"""
    full = Nets(layout, cell, False)
    metal = Nets(layout, cell, True)
    wanted = {}
    for name in names:
        points = full.labels(name)
        if not points:
            fail(f"no label {name} on a metal: the join check cannot run")
        for layer, point in points:
            net = full.at(layer, point)
            if net is None:
                fail(f"label {name} at {where(point, full.dbu)} um lies on no metal")
            wanted.setdefault(name, set()).add(net.cluster_id)

    pieces = {name: [] for name in names}
    for net in metal.l2n.netlist().top_circuit().each_net():
        for layer, *_ in STACK:
            shapes = metal.shapes(net, layer)
            if shapes.is_empty():
                continue
            point = inside_point(next(iter(shapes.each())))
            owner = full.at(layer, point)
            if owner is not None:
                for name in names:
                    if owner.cluster_id in wanted[name]:
                        pieces[name].append(point)
            break

    lines = []
    for name in names:
        count = len(pieces[name])
        if count > 1:
            spots = ", ".join(where(point, full.dbu) for point in pieces[name][:4])
            lines.append(f"open: {name} is in {count} pieces through metal alone, at {spots} um")
    return lines


# program path

# the largest current that the program current limiter lets through a link
PROGRAM_MA = 40.0
STRAP_PORTS = ("FT", "FC")
SOURCE_PORT = "PS"

# maximum DC currents, SG13G2 Process Specification Rev. 1.2, section 2.15 (11 years at 105 C):
# a line up to the narrow width carries the narrow current, a wider one the current per um
LINE_DC = {
    "Metal1": (0.36, 0.36, 1.0),
    "Metal2": (0.30, 0.6, 2.0),
    "Metal3": (0.30, 0.6, 2.0),
    "Metal4": (0.30, 0.6, 2.0),
    "Metal5": (0.30, 0.6, 2.0),
    "TopMetal1": (0.0, 0.0, 15.0),
    "TopMetal2": (0.0, 0.0, 16.0),
}
CUT_DC = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# the figures, in the order printed, along the path from the strap port to PS
PATH_ELEMENTS = ["ft_strap", "ft_vias", "heads", "nt_vias", "nt_strap", "drain_bands", "drain_vias",
                 "drain_contacts", "drain_fingers", "source_fingers", "source_contacts", "source_vias",
                 "source_bands", "ps_strap"]


def line_ma(metal, width):
    narrow, current, per_um = LINE_DC[metal]
    return current if width <= narrow else per_um * width


def narrowest(region):
    """the smallest width of a region, in dbu"""
    low, high = 0, max(region.bbox().width(), region.bbox().height()) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if region.width_check(middle).is_empty():
            low = middle
        else:
            high = middle
    return low


def top_metal(nets, net):
    for name, *_ in reversed(STACK):
        shapes = nets.shapes(net, name)
        if not shapes.is_empty():
            return name, shapes
    fail("a program path net has no metal")


def cut_below(metal):
    for (_, _, cut, _), (above, *_) in zip(STACK, STACK[1:]):
        if above == metal:
            return cut
    fail(f"no cut below {metal}")


def count_inside(cuts, area):
    return cuts.inside(area).count()


def cut_ratio(current, cut, count):
    return current / (CUT_DC[cut] * count) if count else math.inf


def along(strip, positions, current):
    """the current along a finger at each axis position, when every point of the strip [a, b] sends its share
    to the nearest cut position"""
    a, b = strip
    density = current / (b - a)
    positions = sorted(set(positions))
    edges = [a] + [(low + high) / 2 for low, high in zip(positions, positions[1:])] + [b]
    cells = [(position, max(low, a), min(high, b)) for position, low, high in zip(positions, edges, edges[1:])]

    def at(y):
        total = 0.0
        for position, low, high in cells:
            if y <= position:
                total += density * max(0.0, min(high, y) - low)
            else:
                total += density * max(0.0, high - max(low, y))
        return total

    return at


class Strip:
    def __init__(self, polygon, net, current, vertical):
        self.polygon, self.net, self.current, self.vertical = polygon, net, current, vertical


def trace(layout, cell, region):
    """the program path of each strap port: its link's heads, its drain and the strips of its program device"""
    nets = Nets(layout, cell, False)
    source = net_of_label(nets, SOURCE_PORT)
    gatpoly = region(GATPOLY)
    channels = region(ACTIV) & gatpoly
    sd = region(ACTIV) - gatpoly
    # Magic writes a silicided poly resistor's body as PolyRes under the RES marker, with GatPoly on its heads only
    bodies = region(RES)
    heads = gatpoly - bodies
    contacts = region(CONT)

    sides = []
    for port in STRAP_PORTS:
        strap = net_of_label(nets, port)
        found = None
        for body in bodies.each():
            pair = list(heads.interacting(db.Region(body).sized(1)).each())
            if len(pair) != 2:
                continue
            owners = [nets.at("poly", inside_point(head)) for head in pair]
            ids = [owner.cluster_id if owner is not None else None for owner in owners]
            if strap.cluster_id in ids:
                index = ids.index(strap.cluster_id)
                found = (pair[index], pair[1 - index], owners[1 - index])
                break
        if found is None:
            fail(f"no link with a head on {port}: the program path cannot be measured")
        upper, lower, drain = found
        if drain is None:
            fail(f"the other head of {port}'s link is on no net")
        sides.append(PathSide(port, nets, strap, drain, source, upper, lower, channels, sd, contacts))
    return sides


def program_path(layout, cell, region):
    results = {name: [] for name in PATH_ELEMENTS}
    for side in trace(layout, cell, region):
        for name, value in side.elements().items():
            results[name].append(value)
    return results


class PathSide:
    def __init__(self, port, nets, strap, drain, source, upper, lower, channels, sd, contacts):
        self.port, self.nets, self.dbu = port, nets, nets.dbu
        self.strap, self.drain, self.source = strap, drain, source
        self.upper, self.lower = upper, lower
        self.channels, self.sd, self.contacts = channels, sd, contacts
        self.strip_list = None

    def cuts_of(self, net, name):
        return self.nets.shapes(net, name)

    def head_cuts(self, polygon, net):
        """{cut: cuts} on a head and over it, from its contacts up into the net's top metal"""
        area = db.Region(polygon.bbox())
        found = {"Cont": self.contacts.inside(db.Region(polygon))}
        top, _ = top_metal(self.nets, net)
        for metal, _, cut, _ in STACK:
            if metal == top:
                break
            found[cut] = self.cuts_of(net, cut).inside(area)
        return found

    def head(self, polygon, net):
        cuts = self.head_cuts(polygon, net)
        return max((cut_ratio(PROGRAM_MA, "Cont", cuts["Cont"].count()), f"{cuts['Cont'].count()} contacts on a head"),
                   (cut_ratio(PROGRAM_MA, "Via1", cuts["Via1"].count()), f"{cuts['Via1'].count()} Via1 over a head"))

    def stack(self, polygon, net):
        """the worst level of the cuts over a head, from Via2 up into the net's top metal"""
        worst = (0.0, "no cuts above Metal2 over the head")
        for cut, cuts in self.head_cuts(polygon, net).items():
            if cut not in ("Cont", "Via1"):
                worst = max(worst, (cut_ratio(PROGRAM_MA, cut, cuts.count()), f"{cuts.count()} {cut} over the head"))
        return worst

    def strap_ratio(self, net):
        metal, shapes = top_metal(self.nets, net)
        width = narrowest(shapes) * self.dbu
        allowed = line_ma(metal, width)
        return (PROGRAM_MA / allowed if allowed else math.inf, f"{metal} {width:.3f} um narrowest")

    def elements(self):
        ratios = {}
        ratios["ft_strap"] = self.strap_ratio(self.strap)
        ratios["ft_vias"] = self.stack(self.upper, self.strap)
        ratios["heads"] = max(self.head(self.upper, self.strap), self.head(self.lower, self.drain))
        ratios["nt_vias"] = self.stack(self.lower, self.drain)
        ratios["nt_strap"] = self.strap_ratio(self.drain)
        ratios["ps_strap"] = self.strap_ratio(self.source)

        strips = self.strips()
        for kind, net in (("drain", self.drain), ("source", self.source)):
            own = [strip for strip in strips if strip.net.cluster_id == net.cluster_id]
            ratios[f"{kind}_contacts"] = max(self.strip_contacts(strip) for strip in own)
            ratios[f"{kind}_fingers"] = max(self.strip_fingers(strip) for strip in own)
            vias = max(self.strip_vias(strip) for strip in own)
            ratios[f"{kind}_vias"] = max(vias, self.row_cuts(net, strips))
            ratios[f"{kind}_bands"] = self.bands(net, own)
        return {name: (ratio, f"{self.port}: {text}") for name, (ratio, text) in ratios.items()}

    def bands(self, net, own):
        """the worst current across the edge of a band's exit cuts: a band is the metal that takes the cuts above
        the strips' top finger metal, each cut with an even share of its strip's current, and hands it up through
        its own cuts; above the net's top metal there are no bands"""
        top, _ = top_metal(self.nets, net)
        entries = []
        metal = None
        for strip in own:
            finger_metal, _, cuts, cut = self.fingers(strip)[-1]
            metal = STACK[[row[0] for row in STACK].index(finger_metal) + 1][0]
            share = strip.current / cuts.count()
            entries += [(part.bbox().center(), share) for part in cuts.each()]
        if metal == top:
            return (0.0, f"no bands below {top}")
        exit_cut = cut_below(STACK[[row[0] for row in STACK].index(metal) + 1][0])
        worst = (0.0, "")
        for piece in self.nets.shapes(net, metal).each():
            inside = [(point, share) for point, share in entries if piece.inside(point)]
            if not inside:
                continue
            band = db.Region(piece)
            exits = self.cuts_of(net, exit_cut).inside(band)
            exits = exits - exits.inside(db.Region(self.lower.bbox()))
            if exits.is_empty():
                fail(f"a {metal} band at {where(band.bbox().center(), self.dbu)} um takes cuts but has no {exit_cut}")
            box = exits.bbox()
            far = band.bbox()
            edges = [
                (sum(share for point, share in inside if point.y > box.top), db.Box(far.left, box.top, far.right, box.top + 1)),
                (sum(share for point, share in inside if point.y < box.bottom), db.Box(far.left, box.bottom - 1, far.right, box.bottom)),
                (sum(share for point, share in inside if point.x > box.right), db.Box(box.right, far.bottom, box.right + 1, far.top)),
                (sum(share for point, share in inside if point.x < box.left), db.Box(box.left - 1, far.bottom, box.left, far.top)),
            ]
            for flow, line in edges:
                if flow <= 0:
                    continue
                width = (band & db.Region(line)).area() * self.dbu
                allowed = line_ma(metal, width)
                worst = max(worst, (flow / allowed if allowed else math.inf,
                                    f"{metal} band {width:.3f} um wide carries {flow:.2f} mA to its {exit_cut} at "
                                    f"{where(band.bbox().center(), self.dbu)} um"))
        return worst

    def strips(self):
        """source and drain strips beside the gates between this side's drain and PS, with their shares"""
        if self.strip_list is None:
            self.strip_list = self.find_strips()
        return self.strip_list

    def find_strips(self):
        pieces = list(self.sd.each())
        owner = [self.nets.at("diffusion", inside_point(piece)) for piece in pieces]
        gates = []
        for channel in self.channels.each():
            beside = [index for index, piece in enumerate(pieces)
                      if not db.Region(piece).interacting(db.Region(channel).sized(1)).is_empty()]
            ids = {owner[index].cluster_id for index in beside if owner[index] is not None}
            if len(beside) == 2 and ids == {self.drain.cluster_id, self.source.cluster_id}:
                gates.append((channel, beside))
        if not gates:
            fail(f"no program device between {self.port}'s drain and {SOURCE_PORT}")
        share = PROGRAM_MA / len(gates)
        currents, vertical = {}, {}
        for channel, beside in gates:
            box = channel.bbox()
            for index in beside:
                currents[index] = currents.get(index, 0.0) + share
                vertical[index] = box.height() >= box.width()
        self.gate_length = min(min(channel.bbox().width(), channel.bbox().height()) for channel, _ in gates)
        return [Strip(pieces[index], owner[index], current, vertical[index]) for index, current in currents.items()]

    def frame(self, strip):
        """a transformation that turns the strip's axis vertical"""
        return db.ICplxTrans() if strip.vertical else db.ICplxTrans(1.0, 90.0, False, 0, 0)

    def corridor(self, strip):
        box = strip.polygon.bbox()
        half = self.gate_length // 2
        far = 10 ** 9
        if strip.vertical:
            return db.Region(db.Box(box.left - half, -far, box.right + half, far))
        return db.Region(db.Box(-far, box.bottom - half, far, box.top + half))

    def strip_contacts(self, strip):
        count = count_inside(self.contacts, db.Region(strip.polygon))
        return (cut_ratio(strip.current, "Cont", count),
                f"{count} contacts on a strip of {strip.current:.2f} mA at {self.spot(strip)} um")

    def fingers(self, strip):
        """(metal, finger region, cuts above it, cut) for the metals that run over the strip alone, below its
        net's top metal; a metal that also covers another strip of the row is a band"""
        corridor = self.corridor(strip)
        top, _ = top_metal(self.nets, strip.net)
        others = db.Region()
        for other in self.strips():
            if other is not strip:
                others.insert(other.polygon)
        found = []
        for metal, _, cut, _ in STACK:
            if metal == top:
                break
            piece = self.nets.shapes(strip.net, metal).interacting(db.Region(strip.polygon))
            if piece.is_empty() or not piece.interacting(others).is_empty():
                break
            finger = piece & corridor
            cuts = self.cuts_of(strip.net, cut).inside(finger)
            if cuts.is_empty():
                fail(f"{metal} over a strip at {self.spot(strip)} um has no {cut} above it")
            found.append((metal, finger, cuts, cut))
        if not found:
            fail(f"a strip at {self.spot(strip)} um has no finger metal over it")
        return found

    def strip_vias(self, strip):
        worst = (0.0, "")
        for metal, finger, cuts, cut in self.fingers(strip):
            worst = max(worst, (cut_ratio(strip.current, cut, cuts.count()),
                                f"{cuts.count()} {cut} on a strip of {strip.current:.2f} mA at {self.spot(strip)} um"))
        return worst

    def row_cut_set(self, net):
        """(cut, cuts) into the net's top metal over this side's row, the lower head's excepted"""
        top, _ = top_metal(self.nets, net)
        cut = cut_below(top)
        row = db.Region()
        for strip in self.strips():
            row += self.corridor(strip)
        cuts = self.cuts_of(net, cut).inside(row.merged())
        return cut, cuts - cuts.inside(db.Region(self.lower.bbox()))

    def row_cuts(self, net, strips):
        cut, cuts = self.row_cut_set(net)
        top, _ = top_metal(self.nets, net)
        return (cut_ratio(PROGRAM_MA, cut, cuts.count()), f"{cuts.count()} {cut} into {top} over the row")

    def profiles(self, strip):
        """for each finger metal over the strip: (metal, cut, cut count, current along it, width at an axis
        position, axis marks); each metal takes its current evenly over the span of the cuts below it and
        passes it up at its nearest cut above"""
        frame = self.frame(strip)
        feed = self.contacts.inside(db.Region(strip.polygon))
        found = []
        for metal, finger, cuts, cut in self.fingers(strip):
            below = [(frame * part.bbox()) for part in feed.each()]
            if not below:
                fail(f"{metal} over a strip at {self.spot(strip)} um has nothing below it")
            span = (min(box.bottom for box in below) * self.dbu, max(box.top for box in below) * self.dbu)
            positions = [(frame * part.bbox()).center().y * self.dbu for part in cuts.each()]
            current = along(span, positions, strip.current)
            slabs = []
            for part in finger.transformed(frame).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
                box = part.bbox()
                slabs.append((box.bottom * self.dbu, box.top * self.dbu, box.width() * self.dbu))

            def width(y, slabs=slabs):
                return sum(w for bottom, top, w in slabs if bottom <= y <= top)

            marks = sorted({*span, *positions, *[edge for low, high, _ in slabs for edge in (low, high)]})
            found.append((metal, cut, cuts.count(), current, width, marks))
            feed = cuts
        return found

    def strip_fingers(self, strip):
        """the worst current along any finger metal over the strip against its DC figure"""
        worst = (0.0, "")
        for metal, cut, count, current, width, marks in self.profiles(strip):
            for low, high in zip(marks, marks[1:]):
                for y in (low + 1e-6, high - 1e-6):
                    flow = current(y)
                    if flow <= 0:
                        continue
                    wide = width(y)
                    allowed = line_ma(metal, wide) if wide > 0 else 0.0
                    ratio = flow / allowed if allowed else math.inf
                    worst = max(worst, (ratio, f"{metal} {wide:.3f} um wide carries {flow:.2f} mA along a "
                                               f"strip at {self.spot(strip)} um"))
        return worst

    def spot(self, strip):
        return where(strip.polygon.bbox().center(), self.dbu)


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
    usage = "usage: layout_rules.py GDS CELL [NETLIST] [--program-path] [--joins NET,NET,...]"
    path_wanted = "--program-path" in arguments
    arguments = [argument for argument in arguments if argument != "--program-path"]
    join_names = []
    if "--joins" in arguments:
        at = arguments.index("--joins")
        if at + 1 >= len(arguments) or not arguments[at + 1] or arguments[at + 1].startswith("-"):
            fail(usage)
        join_names = arguments[at + 1].split(",")
        del arguments[at:at + 2]
    if len(arguments) not in (2, 3) or any(argument.startswith("--") for argument in arguments):
        fail(usage)
    if len(arguments) == 3:
        check_netlist(arguments[2], arguments[1])
    layout, cell, region = load(*arguments[:2])
    dbu = layout.dbu

    lub_lines, lub_worst = latchup(region, dbu)
    wide_lines, wide_worst = wide_spacing(region, dbu)
    path = program_path(layout, cell, region) if path_wanted else None
    open_lines = joins(layout, cell, join_names) if join_names else None

    for line in lub_lines + wide_lines + (open_lines or []):
        print(line)
    if path is not None:
        for name in PATH_ELEMENTS:
            for ratio, text in path[name]:
                print(f"path {name}, {text}: {ratio:.2f} times the DC figure")
    print(f"lub_violations = {len(lub_lines)}")
    if lub_worst is not None:
        print(f"lub_worst_um = {lub_worst:.3f}")
    print(f"wide_space_violations = {len(wide_lines)}")
    print(f"wide_space_worst_um = {wide_worst:.3f}")
    if path is not None:
        for name in PATH_ELEMENTS:
            print(f"path_ratio_{name} = {max(ratio for ratio, _ in path[name]):.3f}")
    if open_lines is not None:
        print(f"metal_open_nets = {len(open_lines)}")
    if lub_worst is None:
        fail("N+ Activ without any substrate tie: LU.b distance cannot be measured")


if __name__ == "__main__":
    main(sys.argv[1:])
