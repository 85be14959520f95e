#!/usr/bin/env python3
"""Merges the parallel fingers of a flat Magic extraction into one device each, for simulation.

    python3 scripts/merge_fingers.py build/extracted/column.spice build/merged/column.spice

MOS devices merge where they have the same model, L, gate, bulk, finger width and other
parameters, and the same pair of source and drain nets in either order. W, ng and the
junction areas and perimeters are summed, each area on the net that it belongs to, because
the kit's models take given junctions as the whole device's. Parallel capacitors between
the same two nets are summed. Everything else is copied as it is.
"""

import math
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
OTHER_MODELS = {"rsil": 3, "rhigh": 3, "rppd": 3, "cap_cmim": 2}
JUNCTIONS = ("ad", "as", "pd", "ps")
SUMMED = {"w", "ng", "nf", "m", *JUNCTIONS}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


class NetlistError(ValueError):
    pass


def number(word, where):
    found = NUMBER.fullmatch(word)
    if not found:
        raise NetlistError(f"{where}: {word!r} is not a number")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def cards(text, where):
    """(line number, text) of each card, with continuation lines joined and comments dropped."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{where}, line {index}: a continuation with no card before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
            continue
        if "$" in stripped or ";" in stripped:
            raise NetlistError(f"{where}, line {index}: inline comments are not read")
        joined.append((index, stripped))
    return joined


def parameters(words, where):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: {word!r} is not a parameter")
        if key.lower() in found:
            raise NetlistError(f"{where}: {key} is given twice")
        found[key.lower()] = value
    return found


class Mos:
    def __init__(self, name, nodes, model, values, where):
        self.name, self.model, self.where = name, model, where
        self.drain, self.gate, self.source, self.bulk = nodes
        if "ng" in values and "nf" in values:
            raise NetlistError(f"{where}: both ng and nf")
        self.fingers_key = "nf" if "nf" in values else "ng"
        for key in ("w", "l", *JUNCTIONS):
            if key not in values:
                raise NetlistError(f"{where}: no {key}")
        if "m" in values and number(values["m"], where) != 1:
            raise NetlistError(f"{where}: m = {values['m']} is not merged, only single devices")
        self.w, self.l = number(values["w"], where), number(values["l"], where)
        self.fingers = number(values.get(self.fingers_key, "1"), where)
        if self.fingers < 1 or self.fingers != int(self.fingers):
            raise NetlistError(f"{where}: {self.fingers_key} = {values[self.fingers_key]} is not a whole count")
        self.junction = {key: number(values[key], where) for key in JUNCTIONS}
        self.others = tuple((key, value) for key, value in values.items() if key not in SUMMED and key != "l")
        self.order = [key for key in values if key != "m"]
        if self.fingers_key not in self.order:
            self.order.insert(self.order.index("l") + 1, self.fingers_key)
        self.members = [name]

    def key(self):
        """Devices with equal keys are parallel fingers of one device."""
        return (self.model, round(self.l * 1e12), round(self.w / self.fingers * 1e12), self.gate, self.bulk,
                frozenset((self.drain, self.source)), self.fingers_key, self.others)

    def absorb(self, other):
        """Add a parallel device; its areas follow its nets, so a swapped one adds its source to our drain."""
        self.w += other.w
        self.fingers += other.fingers
        swapped = other.drain == self.source and other.source == self.drain and self.drain != self.source
        for key in JUNCTIONS:
            mine = key if not swapped else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            self.junction[mine] += other.junction[key]
        self.members.append(other.name)

    def card(self):
        values = {"w": f"{self.w * 1e6:.6g}u", "l": f"{self.l * 1e6:.6g}u", self.fingers_key: f"{int(self.fingers)}",
                  "ad": f"{self.junction['ad'] * 1e12:.6g}p", "as": f"{self.junction['as'] * 1e12:.6g}p",
                  "pd": f"{self.junction['pd'] * 1e6:.6g}u", "ps": f"{self.junction['ps'] * 1e6:.6g}u", **dict(self.others)}
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        return " ".join(words + [f"{key}={values[key]}" for key in self.order])


class Capacitor:
    def __init__(self, name, nodes, value, where):
        self.name, self.nodes, self.where = name, nodes, where
        self.value = number(value, where)
        self.members = [name]

    def key(self):
        return frozenset(self.nodes)

    def absorb(self, other):
        self.value += other.value
        self.members.append(other.name)

    def card(self):
        return f"{self.name} {self.nodes[0]} {self.nodes[1]} {self.value:.6g}"


def parse(text, where):
    """The .subckt and .ends cards and a list of items: Mos, Capacitor or a card to copy."""
    head = tail = None
    items = []
    for line, card in cards(text, where):
        place = f"{where}, line {line}"
        words = card.split()
        first = words[0].lower()
        if first == ".subckt":
            if head is not None:
                raise NetlistError(f"{place}: a second .subckt")
            head = card
            continue
        if first == ".ends":
            if head is None or tail is not None:
                raise NetlistError(f"{place}: .ends without its .subckt")
            tail = card
            continue
        if head is None or tail is not None:
            raise NetlistError(f"{place}: {words[0]} lies outside the subcircuit")
        if first.startswith("x"):
            items.append(device(words, place))
        elif first.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{place}: a capacitor needs two nets and a value")
            items.append(Capacitor(words[0], words[1:3], words[3], place))
        elif first.startswith("r"):
            if len(words) != 4:
                raise NetlistError(f"{place}: a resistor needs two nets and a value")
            number(words[3], place)
            items.append(card)
        else:
            raise NetlistError(f"{place}: {words[0]} is not a card that is read")
    if head is None or tail is None:
        raise NetlistError(f"{where}: no complete .subckt")
    return head, tail, items


def device(words, place):
    named = [index for index, word in enumerate(words) if "=" in word]
    model_at = (named[0] if named else len(words)) - 1
    if model_at < 1:
        raise NetlistError(f"{place}: no model")
    model, nodes = words[model_at].lower(), words[1:model_at]
    values = parameters(words[model_at + 1:], place)
    if model in MOS_MODELS:
        if len(nodes) != 4:
            raise NetlistError(f"{place}: {model} needs four nets, not {len(nodes)}")
        return Mos(words[0], nodes, words[model_at], values, place)
    if model in OTHER_MODELS:
        if len(nodes) != OTHER_MODELS[model]:
            raise NetlistError(f"{place}: {model} needs {OTHER_MODELS[model]} nets, not {len(nodes)}")
        for key, value in values.items():
            number(value, place)
        return " ".join(words)
    raise NetlistError(f"{place}: model {words[model_at]} is not one that is read")


def merge(items):
    """The items with parallel MOS devices and capacitors folded into the first of each group."""
    first = {}
    kept = []
    for item in items:
        if isinstance(item, (Mos, Capacitor)):
            key = (type(item), item.key())
            if key in first:
                first[key].absorb(item)
                continue
            first[key] = item
        kept.append(item)
    return kept


def totals(items):
    """Summed MOS width by model and L, and summed capacitance, to compare before and after a merge."""
    width, capacitance = {}, 0.0
    for item in items:
        if isinstance(item, Mos):
            width[(item.model, round(item.l * 1e12))] = width.get((item.model, round(item.l * 1e12)), 0.0) + item.w
        elif isinstance(item, Capacitor):
            capacitance += item.value
    return width, capacitance


def write(head, tail, items, source):
    devices = sum(isinstance(item, Mos) for item in items)
    lines = [f"* generated by scripts/merge_fingers.py from {source}; do not edit",
             "* parallel fingers merged into one device each, every capacitance kept", head]
    for item in items:
        if isinstance(item, Mos) and len(item.members) > 1:
            lines.append("* " + " ".join(item.members))
        lines.append(item.card() if isinstance(item, (Mos, Capacitor)) else item)
    lines.append(tail)
    return "\n".join(lines) + "\n", devices


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise NetlistError(f"{source} is missing")
    head, tail, items = parse(source.read_text(), str(source))
    before = totals(items)
    before_mos = sum(isinstance(item, Mos) for item in items)
    before_caps = sum(isinstance(item, Capacitor) for item in items)
    merged = merge(items)
    after = totals(merged)
    if after[0].keys() != before[0].keys() or any(not math.isclose(after[0][key], before[0][key], rel_tol=1e-9)
                                                  for key in before[0]):
        raise NetlistError("the merge changed a total MOS width")
    if not math.isclose(after[1], before[1], rel_tol=1e-9, abs_tol=1e-21):
        raise NetlistError("the merge changed the total capacitance")
    text, devices = write(head, tail, merged, source)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    capacitors = sum(isinstance(item, Capacitor) for item in merged)
    print(f"{target}: {before_mos} MOS devices into {devices}, {before_caps} capacitors into {capacitors}, "
          f"{1e15 * after[1]:.1f} fF kept")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
