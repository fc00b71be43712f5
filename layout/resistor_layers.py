#!/usr/bin/env python3
"""Add the resistor layers that Magic leaves out of its GDS"""

# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so the kit's
# decks would see neither as a device. Both layers are drawn over each resistor cell's pSD.

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    added = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"resistor cell {cell.name} has no pSD to copy")
        layers = [EXTBLOCK] + ([NSD] if kind == "rhigh" else [])
        for layer in layers:
            cell.shapes(layout.layer(*layer)).insert(region)
        added += 1
    if added == 0:
        sys.exit(f"{source} holds no rppd or rhigh cell")
    layout.write(target)
    print(f"added EXTBlock to {added} resistor cells, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: resistor_layers.py RAW.gds OUT.gds")
    main(*sys.argv[1:])
