import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN = 0.18


def main(path):
    # magic writes rppd without its extraction block, which the kit's LVS needs to see a resistor
    layout = db.Layout()
    layout.read(path)
    poly, body_layer, block = (layout.layer(*layer) for layer in (POLY, POLYRES, EXTBLOCK))
    grow = int(round(MARGIN / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(body_layer))
        if body.is_empty():
            continue
        resistor = (db.Region(cell.shapes(poly)) + body).merged().interacting(body)
        cell.shapes(block).insert(resistor.sized(grow).merged())
        count += 1
    layout.write(path)
    print(f"{path}: extraction block added in {count} resistor cells")


if __name__ == "__main__":
    main(sys.argv[1])
