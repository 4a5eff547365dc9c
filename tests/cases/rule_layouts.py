"""Small GDS cases for layout/kit_rules.py, written into a folder: rule_layouts.py FOLDER"""
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, INDUCTOR = (31, 0), (46, 21), (27, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
         "topmetal2": (134, 0)}

# name: layer, space, width, run and the neighbour's width, all in um
WIDE_RULES = {
    "m1e": ("metal1", 0.22, 0.3, 1.0, 0.2),
    "m1f": ("metal1", 0.6, 10.0, 10.0, 0.2),
    "mne": ("metal2", 0.24, 0.39, 1.0, 0.2),
    "mnf": ("metal5", 0.6, 10.0, 10.0, 0.2),
    "tm2": ("topmetal2", 5.0, 5.0, 50.0, 2.0),
}
STEP = 0.01

# case suffix: gap, width and run less their limits; the failing set is gap_under, width_over, run_over
WIDE_VARIANTS = {
    "gap_under": (-STEP, STEP, STEP),
    "gap_at": (0, STEP, STEP),
    "gap_over": (STEP, STEP, STEP),
    "width_under": (-STEP, -STEP, STEP),
    "width_at": (-STEP, 0, STEP),
    "width_over": (-STEP, STEP, STEP),
    "run_under": (-STEP, STEP, -STEP),
    "run_at": (-STEP, STEP, 0),
    "run_over": (-STEP, STEP, STEP),
}


def box(layer, x1, y1, x2, y2):
    return [(layer, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return box(ACTIV, x1, y1, x2, y2) + box(PSD, x1, y1, x2, y2)


def nplus(x1, y1, x2, y2):
    return box(ACTIV, x1, y1, x2, y2)


def ring(outer, inner):
    return (tie(-outer, -outer, outer, -inner) + tie(-outer, inner, outer, outer)
            + tie(-outer, -inner, -inner, inner) + tie(inner, -inner, outer, inner))


def lines(layer, width, gap, run, neighbour, x=0.0, y=0.0):
    """A line `width` wide and its neighbour `gap` to the right, running beside it for exactly `run`."""
    return (box(METAL[layer], x, y, x + width, y + run + 1)
            + box(METAL[layer], x + width + gap, y + 1, x + width + gap + neighbour, y + run + 2))


def failing(rule):
    layer, space, width, run, neighbour = WIDE_RULES[rule]
    return lines(layer, width + STEP, space - STEP, run + STEP, neighbour)


# N+ area 3 um from its tie, kept clear of every metal case
DEVICE = tie(-40, 0, -39, 1) + nplus(-37, 0, -36, 1)

CASES = {
    "lub_19p9": tie(0, 0, 1, 1) + nplus(5, 0, 20.9, 1),
    "lub_20p1": tie(0, 0, 1, 1) + nplus(5, 0, 21.1, 1),
    "lub_corner_15": tie(0, 0, 1, 1) + nplus(4, 5, 10, 13),
    "lub_ring_12": ring(14, 12) + nplus(-1, -1, 1, 1),
    "lub_far_first": tie(0, 0, 1, 1) + nplus(-14, 0, -5, 1) + nplus(6, 0, 10, 1),
    "lub_far_last": tie(0, 0, 1, 1) + nplus(-9, 0, -5, 1) + nplus(6, 0, 15, 1),
    "lub_nwell": tie(0, 0, 1, 1) + nplus(3, 0, 6, 1) + nplus(40, 0, 42, 1) + box(NWELL, 39, -1, 43, 2),
    "lub_pwell_block": tie(0, 0, 1, 1) + nplus(3, 0, 6, 1) + nplus(40, 0, 42, 1) + box(PWELL_BLOCK, 39, -1, 43, 2),
    "lub_nsd_block": tie(0, 0, 1, 1) + nplus(3, 0, 6, 1) + nplus(40, 0, 42, 1) + box(NSD_BLOCK, 39, -1, 43, 2),
    "lub_tie_in_nwell": tie(0, 0, 1, 1) + nplus(3, 0, 6, 1) + tie(7, 0, 8, 1) + box(NWELL, 6.5, -1, 10, 2),
    "lub_no_tie": nplus(0, 0, 1, 1),
    "lub_no_nplus": tie(0, 0, 1, 1),
    "lub_nplus_in_wells": tie(0, 0, 1, 1) + nplus(3, 0, 6, 1) + box(NWELL, 2, -1, 7, 2)
                          + nplus(10, 0, 12, 1) + box(PWELL_BLOCK, 9, -1, 13, 2),
    "metal_only": failing("m1e"),

    "m1_both_wide": DEVICE + lines("metal1", 0.35, 0.21, 1.5, 0.35),
    "m1_between_two": DEVICE + lines("metal1", 0.35, 0.21, 1.5, 0.2) + box(METAL["metal1"], -0.41, 1, -0.21, 3.5),
    "m1_over_m2": DEVICE + box(METAL["metal1"], 0, 0, 0.35, 2.5) + box(METAL["metal2"], 0.45, 1, 0.65, 3.5),
    "mn_layers": DEVICE + [shape for number, layer in enumerate(("metal2", "metal3", "metal4", "metal5"), 1)
                           for copy in range(number)
                           for shape in lines(layer, 0.4, 0.23, 1.5, 0.2, x=5 * copy, y=5 * number)],
    "mnf_layers": DEVICE + [shape for number, layer in enumerate(("metal2", "metal3", "metal4", "metal5"), 1)
                            for copy in range(number)
                            for shape in lines(layer, 10.01, 0.59, 10.01, 0.2, x=15 * copy, y=15 * number)],
    "tm2_inductor": DEVICE + failing("tm2") + box(INDUCTOR, -1, -1, 5.5, 53),
    "tm2_neighbour_in_inductor": DEVICE + failing("tm2") + box(INDUCTOR, 9, -1, 12, 54),
}

for rule, (layer, space, width, run, neighbour) in WIDE_RULES.items():
    for suffix, (gap_change, width_change, run_change) in WIDE_VARIANTS.items():
        CASES[f"{rule}_{suffix}"] = DEVICE + lines(layer, width + width_change, space + gap_change,
                                                   run + run_change, neighbour)


def add(layout, cell, shapes):
    for (layer, datatype), corners in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))


def write(path, shapes, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    add(layout, layout.create_cell(path.stem), shapes)
    layout.write(str(path))


def write_hierarchical(folder):
    # N+ of 0..4 x 0..1 um in a subcell turned by 90 degrees and moved to x = 10 um
    layout = db.Layout()
    top, child = layout.create_cell("lub_rotated"), layout.create_cell("device")
    add(layout, top, tie(0, 0, 1, 1))
    add(layout, child, nplus(0, 0, 4, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, 90, False, 10, 0)))
    layout.write(str(folder / "lub_rotated.gds"))

    # of two top cells, the one named after the file is read
    layout = db.Layout()
    add(layout, layout.create_cell("named_top"), CASES["lub_19p9"])
    add(layout, layout.create_cell("other"), tie(0, 0, 1, 1) + nplus(30, 0, 31, 1))
    layout.write(str(folder / "named_top.gds"))

    layout = db.Layout()
    add(layout, layout.create_cell("first"), CASES["lub_19p9"])
    add(layout, layout.create_cell("second"), CASES["lub_19p9"])
    layout.write(str(folder / "two_tops.gds"))


def write_broken(folder):
    db.Layout().write(str(folder / "no_cell.gds"))
    layout = db.Layout()
    layout.create_cell("empty_cell")
    layout.write(str(folder / "empty_cell.gds"))

    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbage.gds").write_text("this is not a GDS stream\n")
    whole = (folder / "lub_19p9.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder / f"{name}.gds", shapes)
    write(folder / "lub_19p9_half_nm.gds", CASES["lub_19p9"], dbu=0.0005)
    write_hierarchical(folder)
    write_broken(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    write_cases(sys.argv[1])
