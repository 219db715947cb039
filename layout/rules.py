# ==============================================================================
# rules.py : LU.b and wide-metal spacing measured on a GDS
# ==============================================================================
#
# Layer numbers follow the IHP SG13G2 layer map (sg13g2.map in the kit's
# KLayout technology), and the derived layers follow the kit's DRC deck: N+ is
# Activ without pSD or nSD block, a substrate tie is Activ with pSD, and both
# count only in PWell (outside NWell and PWell block).
#
# A layout with no N+ outside a well has nothing to tie down, so LU.b holds
# there with a worst distance of 0 um. N+ with no tie at all prints inf.
# A spacing rule prints none when no long run beside a wide line comes
# within twice its space.

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LATCHUP_UM = 20.0

# rule, layer, line wider than, parallel run above, space (um)
SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00),
]

# Sides of the polygon that stands for a disc. Its corners lie on the circle,
# so it sits inside the disc and the distance it proves is never too kind
# (1.5 nm short at 20 um).
DISC_SIDES = 256


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one needed")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_SIDES))) for k in range(DISC_SIDES)]
    return db.Polygon(points)


def covered(nplus, ties, radius):
    if radius <= 0:
        return nplus.not_(ties).is_empty()
    return nplus.not_(ties.minkowski_sum(disc(radius))).is_empty()


def latchup(layout, top):
    """Worst distance (um) from N+ in PWell to a tie, and N+ areas beyond the limit."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    extent = db.Region(top.bbox())
    pwell = extent.not_(region(layout, top, PWELL_BLOCK)).not_(region(layout, top, NWELL))
    nplus = activ.not_(psd + region(layout, top, NSD_BLOCK)).and_(pwell)
    ties = activ.and_(psd).and_(pwell)
    nplus.merge()
    ties.merge()
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    limit = round(LATCHUP_UM / layout.dbu)
    reach = ties.minkowski_sum(disc(limit))
    violations = nplus.interacting(nplus.not_(reach)).count()

    # Bisection on the radius of the grown ties, to one database unit.
    low, high = 0, limit
    while not covered(nplus, ties, high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    worst = 0 if covered(nplus, ties, 0) else high
    return worst * layout.dbu, violations


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def spacing(layout, metal, wider_um, run_um, space_um):
    """Smallest space (um) beside a wide line over a long run, and violations."""
    dbu = layout.dbu
    half = round(wider_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    wide.merge()
    if wide.is_empty():
        return None, 0

    # A run counts only above its bound, so the shortest run checked is one
    # database unit longer. Shielding is off: a line that is wide itself has
    # an edge in both inputs, and with shielding on that edge hides the pair
    # it makes with a wide line beside it. Without shielding a pair may also
    # span a line between the two, which only Metal1's 0.6 um rule leaves
    # room for, and that middle line then stands within the space itself.
    def pairs(limit):
        return metal.separation_check(wide, round(limit / dbu), False, db.Region.Euclidian, None,
                                      round(run_um / dbu) + 1, None, False)

    near = pairs(2 * space_um)
    if near.is_empty():
        return None, 0
    worst = min(pair.distance() for pair in near.each()) * dbu
    markers = pairs(space_um).polygons(1)
    markers.merge()
    return worst, markers.count()


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def line(rule, worst, limit, violations):
    shown = "none" if worst is None else ("inf" if math.isinf(worst) else f"{worst:.3f}")
    return f"{rule:<7} worst_um = {shown:>8}  limit_um = {limit:<5}  violations = {violations}"


def check(path):
    layout, top = load(path)
    needed = [ACTIV, PSD, NWELL, *METALS.values()]
    if all(region(layout, top, layer).is_empty() for layer in needed):
        raise RuleError(f"{path}: no shape on Activ, pSD, NWell or any metal, nothing to judge")

    lines, failed = [], 0
    worst, count = latchup(layout, top)
    lines.append(line("LU.b", worst, LATCHUP_UM, count))
    failed += count

    for rule, layer, wider, run, space in SPACING:
        worst, count = spacing(layout, region(layout, top, METALS[layer]), wider, run, space)
        lines.append(line(rule, worst, space, count))
        failed += count
    return lines, failed


def main(arguments):
    if len(arguments) != 1:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        lines, failed = check(arguments[0])
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"violations = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
