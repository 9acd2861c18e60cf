# ---------------------------------------------------------------------------
# extblock.py  EXTBlock layer added over every rppd body of a GDS
# ---------------------------------------------------------------------------

# Magic writes IHP's poly resistors without EXTBlock (111/0), so the kit's
# LVS and extraction see no resistor there. The layer is copied from the
# PolyRes marker (128/0) that Magic does write.

import sys

import klayout.db as db

POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    marker = layout.find_layer(*POLYRES)
    if marker is None:
        return 0
    target = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        cell.shapes(target).clear()
        for shape in cell.shapes(marker).each():
            cell.shapes(target).insert(shape)
            count += 1
    layout.write(path)
    print(f"extblock: {path}: {count} PolyRes shapes copied to EXTBlock")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
