"""Add EXTBlock (111/0) to every rppd cell of a GDS written by Magic.

Magic writes rppd without EXTBlock, and the kit's DRC and LVS then see no resistor. The kit's
own rppd PCell draws EXTBlock over the same area as the resistor's pSD, so that area is used.

Usage: $PYTHON_EXE layout/extblock.py build/layout/integrator_iq.gds
"""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    if psd is None:
        sys.exit(f"{path} has no pSD layer")
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"rppd cell {cell.name} has no pSD")
        cell.shapes(extblock).insert(region.merged())
        marked += 1
    layout.write(path)
    print(f"EXTBlock added to {marked} rppd cells of {path}")


if __name__ == "__main__":
    main()
