#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as one SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "efuse_ctrl"
SUPPLIES = ("VDD", "VSS")
COLUMN_BUSES = ("SBT", "SBC", "WBT", "WBC", "PCH", "REFT", "REFC",
                "SAE", "PRE", "PVAL", "PT", "PC")
COLUMNS = 8


class NetlistError(Exception):
    pass


def port_order():
    # supplies first: ngspice takes a node named like a .param (vdd) for that parameter
    # when it stands past the hundredth node of an X line
    ports = list(SUPPLIES) + ["A_0", "A_1", "A_2", "DIN", "PGM", "MARGIN", "RWL", "STROBE",
             "RWLT", "RWLC"]
    for bus in COLUMN_BUSES:
        ports += [f"{bus}_{i}" for i in range(COLUMNS)]
    return ports


def default_cell_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE file, continuation lines included."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def convert(design, cell_pins, top=TOP, source="scripts/netlist_to_spice.py"):
    modules = design.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in the netlist")
    module = modules[top]
    ports = module.get("ports")
    cells = module.get("cells")
    if not isinstance(ports, dict) or not isinstance(cells, dict):
        raise NetlistError(f"module {top} has no ports or cells")

    # ports
    wanted = port_order()
    signal_ports = [p for p in wanted if p not in SUPPLIES]
    if set(ports) != set(signal_ports):
        missing = sorted(set(signal_ports) - set(ports))
        extra = sorted(set(ports) - set(signal_ports))
        raise NetlistError(f"port mismatch, missing {missing}, unexpected {extra}")

    net_of_bit = {}
    driven = set()
    for name in signal_ports:
        bits = ports[name]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {name} is not split into single bits")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to constant {bit!r}")
        if bit in net_of_bit:
            raise NetlistError(f"assign between ports {net_of_bit[bit]} and {name}")
        net_of_bit[bit] = name
        if ports[name]["direction"] == "input":
            driven.add(bit)

    # internal net names
    used = set(wanted)
    for name, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in net_of_bit:
                continue
            base = spice_name(name if len(info["bits"]) == 1 else f"{name}_{index}")
            if base and base not in used:
                net_of_bit[bit] = base
                used.add(base)

    def net(bit):
        if bit not in net_of_bit:
            net_of_bit[bit] = f"n{bit}"
        return net_of_bit[bit]

    # instances
    lines = []
    names = set()
    inputs = {}
    for count, (name, cell) in enumerate(cells.items()):
        kind = cell.get("type", "")
        if kind not in cell_pins:
            raise NetlistError(f"unknown cell {kind} ({name})")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        pins = cell_pins[kind]
        signal_pins = [p for p in pins if p not in SUPPLIES]
        if set(connections) != set(signal_pins):
            raise NetlistError(f"{name} ({kind}) connects {sorted(connections)}, "
                               f"the kit cell has {signal_pins}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connections[pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"{name} pin {pin} is tied to {bits!r}, not a net")
            bit = bits[0]
            if directions.get(pin) == "output":
                if bit in driven:
                    raise NetlistError(f"net {net(bit)} has more than one driver")
                driven.add(bit)
            else:
                inputs.setdefault(bit, name)
            nodes.append(net(bit))
        label = spice_name(name) if not cell.get("hide_name") else ""
        label = f"X{label}" if label else f"Xcell{count}"
        while label in names:
            label += "_"
        names.add(label)
        lines.append(" ".join([label] + nodes + [kind]))

    # every net used must be driven
    for bit, user in inputs.items():
        if bit not in driven:
            raise NetlistError(f"net {net(bit)} into {user} is undriven")
    for name in signal_ports:
        bit = ports[name]["bits"][0]
        if ports[name]["direction"] == "output" and bit not in driven:
            raise NetlistError(f"output {name} is undriven")

    text = [f"* generated by {source} from the Yosys netlist of {top}, do not edit",
            f".subckt {top} " + " ".join(wanted)]
    text += lines
    text += [f".ends {top}", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path, help="Yosys write_json output")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    parser.add_argument("--cells", type=Path, help="kit standard-cell SPICE")
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)
    try:
        cell_pins = read_cell_pins(args.cells or default_cell_file())
        try:
            design = json.loads(args.json.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.json} is not JSON: {error}") from error
        text = convert(design, cell_pins, args.top)
    except (NetlistError, OSError, KeyError, TypeError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
