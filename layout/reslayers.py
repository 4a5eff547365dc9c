"""Adds the poly resistor implant layers that Magic leaves out of its GDS: reslayers.py IN.gds OUT.gds"""
import sys
from pathlib import Path

import klayout.db as db

GATPOLY, POLYRES = (5, 0), (128, 0)
NSD, EXTBLOCK = (7, 0), (111, 0)

# Magic writes rhigh and rppd with the same layers, so the generator's cell name tells them apart
MARKS = {"rhigh_": (NSD, EXTBLOCK), "rppd_": (EXTBLOCK,)}

ENCLOSURE = 0.18
# gaps under the 0.31 um space of nSD and EXTBlock are filled, as between legs at the generator's pitch
CLOSE = 0.16


class LayerError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise LayerError(f"{path}: missing or empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayerError(f"{path}: unreadable ({error})".replace("\n", " "))
    if len(layout.top_cells()) != 1:
        raise LayerError(f"{path}: {len(layout.top_cells())} top cells, expected one")
    return layout


def kind(name):
    for prefix in MARKS:
        if name.startswith(prefix):
            return prefix
    return None


def mark(layout):
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return 0
    gatpoly = layout.layer(*GATPOLY)
    to_dbu = lambda value: round(value / layout.dbu)

    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        prefix = kind(cell.name)
        if prefix is None:
            raise LayerError(f"cell {cell.name} holds PolyRes but is neither an rhigh nor an rppd generator cell")

        # the bodies with their heads, grown by the enclosure
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        cover = (bodies + heads).merged().sized(to_dbu(ENCLOSURE))
        cover = cover.sized(to_dbu(CLOSE)).sized(-to_dbu(CLOSE))
        for layer in MARKS[prefix]:
            cell.shapes(layout.layer(*layer)).insert(cover)
        marked += 1
    return marked


def main(source, target):
    layout = read(source)
    marked = mark(layout)
    layout.write(str(target))
    print(f"reslayers: {marked} resistor cells marked in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: reslayers.py IN.gds OUT.gds", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except LayerError as error:
        print(f"reslayers: {error}", file=sys.stderr)
        sys.exit(1)
