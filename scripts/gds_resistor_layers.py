"""Adds the resistor layers that Magic leaves out of its IHP SG13G2 GDS: EXTBlock on rppd and rhigh, nSD on rhigh.

usage: python3 scripts/gds_resistor_layers.py CELL.gds [OUT.gds]
"""
import sys

import klayout.db as db

GATPOLY, POLYRES, PSD, NSD, EXTBLOCK = (5, 0), (128, 0), (14, 0), (7, 0), (111, 0)
# Rppd.d and Rhi.e want 0.18 um of EXTBlock round the resistor poly, Rhi.b and Rhi.c nSD equal to pSD
GROW_UM = 0.18


def fix(layout):
    """Add the missing layers in place; return the names of the cells changed."""
    poly, body, psd = layout.layer(*GATPOLY), layout.layer(*POLYRES), layout.layer(*PSD)
    nsd, extb = layout.layer(*NSD), layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    changed = []
    for cell in layout.each_cell():
        name = cell.name
        if not (name.startswith("rhigh_") or name.startswith("rppd_")):
            continue
        if cell.shapes(extb).is_empty():
            # magic writes the resistor body as PolyRes and only the heads as GatPoly
            region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged()
            cell.shapes(extb).insert(region.sized(grow).merged())
            changed.append(name)
        if name.startswith("rhigh_") and cell.shapes(nsd).is_empty():
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).merged())
            changed.append(name)
    return changed


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    changed = fix(layout)
    layout.write(argv[2] if len(argv) == 3 else argv[1])
    print(f"gds_resistor_layers: {len(set(changed))} resistor cells given EXTBlock/nSD")


if __name__ == "__main__":
    main(sys.argv)
