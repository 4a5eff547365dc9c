"""Generates doc/layout.png, the drawn core side by side and again below Metal5: $PYTHON_EXE layout/picture.py [--out PNG] [GDS ...]"""
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "build" / "layout" / f"{name}.gds" for name in ("csa", "fbnet")]
NOTE = (255, 100)
WIDTH_PX = 800


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) > 1:
        tops = [cell for cell in tops if cell.name == path.stem]
    if len(tops) != 1 or tops[0].bbox().empty():
        sys.exit(f"picture: {path}: no single top cell with shapes")
    return tops[0]


def lettering(text, height, width, dbu):
    """Text as polygons, `height` dbu high unless that makes it wider than `width`."""
    shapes = db.TextGenerator.default_generator().text(text, dbu)
    box = shapes.bbox()
    return shapes.transformed(db.ICplxTrans(min(height / box.height(), width / box.width())))


def scale_length(span_um):
    """A 1, 2 or 5 times a power of ten near a fifth of the span."""
    decade = 10 ** math.floor(math.log10(span_um / 5))
    return max(step * decade for step in (1, 2, 5) if step * decade <= span_um / 5)


# MIM, Vmim, Via4 and above: the second view leaves them out, so that the devices under the capacitors show
UPPER_LAYERS = [(36, 0), (129, 0), (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]


def strip_upper(picture, cell):
    for layer in UPPER_LAYERS:
        index = picture.find_layer(*layer)
        if index is None:
            continue
        for called in [cell.cell_index()] + list(cell.called_cells()):
            picture.cell(called).shapes(index).clear()


def compose(paths):
    picture = db.Layout()
    picture.dbu = 0.001
    top = picture.create_cell("picture")
    note = top.shapes(picture.layer(*NOTE))

    sources = []
    for path in paths:
        if not path.is_file():
            sys.exit(f"picture: {path}: no such file")
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            sys.exit(f"picture: {path}: unreadable ({error})")
        sources.append((path, source))

    # two rows of the cells side by side: as drawn, and below it without the capacitors and top metals
    rows = []
    for suffix in ("", "_below_metal5"):
        row = []
        for path, source in sources:
            cell = picture.create_cell(path.stem + suffix)
            cell.copy_tree(top_cell(source, path))
            if suffix:
                strip_upper(picture, cell)
            row.append(cell)
        rows.append(row)

    tallest = max(cell.bbox().height() for cell in rows[0])
    gap = tallest // 10
    widest = 0
    for number, row in enumerate(rows):
        x = 0
        base = -number * (tallest + 3 * gap)
        for cell in row:
            box = cell.bbox()
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, base - box.bottom)))
            title = cell.name.upper() if number == 0 else f"{cell.name.split('_below')[0].upper()} BELOW METAL5"
            name = lettering(title, tallest / 14, box.width() + gap / 2, picture.dbu)
            note.insert(name.moved(x + (box.width() - name.bbox().width()) // 2, base + tallest + gap // 2))
            x += box.width() + gap
        widest = max(widest, x)

    # scale bar below the last row
    span = top.bbox()
    length = scale_length(span.width() * picture.dbu)
    bottom = span.bottom - gap
    bar = db.Box(0, bottom, round(length / picture.dbu), bottom + max(tallest // 100, 1))
    note.insert(bar)
    label = lettering(f"{length:g} um", tallest / 30, span.width(), picture.dbu)
    note.insert(label.moved(bar.right + gap // 3, bar.bottom))
    return picture


def render(picture, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.show_layout(picture, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

    marks = lay.LayerPropertiesNode()
    marks.source = f"{NOTE[0]}/{NOTE[1]}"
    marks.fill_color = marks.frame_color = 0x000000
    marks.dither_pattern = 0
    view.insert_layer(view.end_layers(), marks)
    view.max_hier()

    span = picture.top_cell().dbbox()
    span = span.enlarged(span.width() * 0.02, span.height() * 0.02)
    height = round(WIDTH_PX * span.height() / span.width())
    view.save_image_with_options(str(out), WIDTH_PX, height, 0, 1, 0, span, False)


def main():
    parser = argparse.ArgumentParser(description="Picture of the drawn core")
    parser.add_argument("gds", nargs="*", type=Path, default=CELLS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "layout.png")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("picture: PDK_ROOT is not set, so the kit's layer colours are unknown")

    render(compose(arguments.gds), arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
