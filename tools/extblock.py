"""Add the EXTBlock layer that Magic leaves out of rppd cells when it writes GDS."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        resistor = db.Region(cell.shapes(body))
        if resistor.is_empty():
            continue
        # the body with its contact heads, grown as the kit's output rule grows it
        heads = db.Region(cell.shapes(poly)).interacting(resistor.sized(10))
        cell.shapes(block).insert((resistor + heads).merged().sized(180))
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
