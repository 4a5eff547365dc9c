"""Generates doc/layout.png, the drawn core side by side: $PYTHON_EXE layout/picture.py [--out PNG] [GDS ...]"""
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


def compose(paths):
    picture = db.Layout()
    picture.dbu = 0.001
    top = picture.create_cell("picture")
    note = top.shapes(picture.layer(*NOTE))

    placed = []
    for path in paths:
        if not path.is_file():
            sys.exit(f"picture: {path}: no such file")
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            sys.exit(f"picture: {path}: unreadable ({error})")
        cell = picture.create_cell(path.stem)
        cell.copy_tree(top_cell(source, path))
        placed.append(cell)

    # cells side by side on one baseline, a tenth of the tallest apart
    tallest = max(cell.bbox().height() for cell in placed)
    gap = tallest // 10
    x = 0
    for cell in placed:
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        name = lettering(cell.name, tallest / 14, box.width() + gap / 2, picture.dbu)
        note.insert(name.moved(x + (box.width() - name.bbox().width()) // 2, tallest + gap // 2))
        x += box.width() + gap

    # scale bar below the first cell
    span = top.bbox()
    length = scale_length(span.width() * picture.dbu)
    bar = db.Box(0, -gap, round(length / picture.dbu), -gap + max(tallest // 100, 1))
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
