"""Latch-up distance (LU.b) and wide-line spacing of SG13G2 GDS files, printed as `name = number` lines."""
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, INDUCTOR = (31, 0), (46, 21), (27, 0)

# layer, then (space, width, run) in um, each rule applying where width and run are strictly above its values
WIDE_SPACE = {
    "metal1": ((8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    "metal2": ((10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "metal3": ((30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "metal4": ((50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "metal5": ((67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "topmetal2": ((134, 0), [(5.0, 5.0, 50.0)]),
}

# The disc is a polygon with a vertex on each axis, so a distance along an axis is exact and any
# other reads within about 1 nm.
DISC_VERTICES = 512


class RuleError(Exception):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})".replace("\n", " "))

    tops = layout.top_cells()
    if len(tops) > 1:
        tops = [cell for cell in tops if cell.name == path.stem]
    if len(tops) != 1:
        raise RuleError(f"{path}: no single top cell")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disc(radius):
    step = 2 * math.pi / DISC_VERTICES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_VERTICES)])


def grown(ties, radius):
    # Sweeping the disc along each tie edge is far faster than KLayout's Minkowski sum of a ring
    # (a polygon with a hole), which took seconds a step.
    shape = disc(radius)
    region = ties.dup()
    for edge in ties.edges().each():
        region.insert(shape.minkowski_sum(edge, False))
    return region


def uncovered(nplus, ties, radius):
    nearby = ties.interacting(nplus.sized(radius))
    return nplus - grown(nearby, radius)


def farthest(nplus, ties, start):
    """Largest distance in dbu from a point of nplus to its nearest tie."""
    # Only the N+ left uncovered at a radius, and the ties within reach of it, go on to the next
    # radius, as the farthest point lies there. Growing every tie of a cell at once took minutes.
    low, high = 0, start
    rest = uncovered(nplus, ties, high)
    while not rest.is_empty():
        low, high, nplus = high, 2 * high, rest
        rest = uncovered(nplus, ties, high)

    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(nplus, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, nplus = middle, rest
    return high


def latchup(path, layout, top):
    layer = lambda spec: flat(layout, top, spec)
    substrate = lambda region: region - layer(NWELL) - layer(PWELL_BLOCK)
    nplus = substrate(layer(ACTIV) - layer(PSD) - layer(NSD_BLOCK)).merged()
    ties = substrate(layer(ACTIV) & layer(PSD)).merged()

    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        raise RuleError(f"{path}: N+ area outside a well but no substrate tie")
    return farthest(nplus, ties, round(1 / layout.dbu)) * layout.dbu, nplus.count()


def wide_space(layout, top, name):
    spec, rules = WIDE_SPACE[name]
    metal = flat(layout, top, spec)
    to_dbu = lambda value: round(value / layout.dbu)

    # inductor TopMetal2 is exempt as a wide line but still counts as a neighbour
    candidates = metal - flat(layout, top, INDUCTOR) if name == "topmetal2" else metal

    # Shielding stays off: with it, a wide line's own copy in `wide` hides the gap between two wide
    # lines, and the kit's deck misses those gaps for that reason.
    markers = db.Region()
    for space, width, run in rules:
        wide = candidates.sized(-to_dbu(width / 2)).sized(to_dbu(width / 2))
        pairs = metal.separation_check(wide, to_dbu(space), False, db.Region.Euclidian, None,
                                       to_dbu(run) + 1, None, False)
        markers += pairs.polygons(1)

    # one count per gap, as a pair of wide lines flags it from both sides and under both rules
    return markers.merged().count()


# the specification's limits, for --check
LUB_MAX_UM = 20.0
WIDE_SPACE_MAX = 0


def main(arguments):
    check = arguments[:1] == ["--check"]
    paths = arguments[1:] if check else arguments
    if not paths:
        raise RuleError("usage: kit_rules.py [--check] GDS [GDS ...]")

    worst, areas = 0.0, 0
    counts = dict.fromkeys(WIDE_SPACE, 0)
    for path in paths:
        layout, top = read_top(path)
        distance, found = latchup(path, layout, top)
        if found:
            worst = max(worst, distance)
            areas += found
        for name in WIDE_SPACE:
            counts[name] += wide_space(layout, top, name)

    # a cell of resistors and capacitors has no N+ of its own, but a core with none was misread
    if not areas:
        raise RuleError("no N+ area outside a well in any file")

    print(f"lub_max_um = {worst:.3f}")
    print(f"lub_nplus_areas = {areas}")
    print(f"wide_space_violations = {sum(counts.values())}")
    for name, count in counts.items():
        print(f"wide_space_{name} = {count}")

    if check and (round(worst, 3) > LUB_MAX_UM or sum(counts.values()) > WIDE_SPACE_MAX):
        raise RuleError(f"over the limits: LU.b at most {LUB_MAX_UM:g} um, "
                        f"at most {WIDE_SPACE_MAX} wide-space violations")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        sys.exit(1)
