# ==============================================================================
# rule_cases.py : small GDS cases at the edges of LU.b and wide-metal spacing
# ==============================================================================
#
# The cases are written at test time into a temporary folder, so no GDS is
# committed. Every size is in um on a 1 nm grid.

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie(drawing, left=0.0, bottom=0.0, size=1.0):
    drawing.box(ACTIV, left, bottom, left + size, bottom + size)
    drawing.box(PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)


def latchup_in_line(reach):
    """Tie at 0..1 um, N+ strip beside it whose far end is reach from the tie."""
    drawing = Drawing()
    tie(drawing)
    drawing.box(ACTIV, 2.0, 0.0, 1.0 + reach, 1.0)
    return drawing


def latchup_diagonal(offset):
    """N+ square whose far corner sits offset along x and y from the tie's corner."""
    drawing = Drawing()
    tie(drawing)
    drawing.box(ACTIV, 1.5, 1.5, 1.0 + offset, 1.0 + offset)
    return drawing


def latchup_well_nplus():
    """N+ far from every tie but inside NWell, where it is a well tap."""
    drawing = Drawing()
    tie(drawing)
    drawing.box(NWELL, 29.0, -1.0, 41.0, 2.0)
    drawing.box(ACTIV, 30.0, 0.0, 40.0, 1.0)
    return drawing


def latchup_tie_in_well():
    """N+ whose only P+ neighbour lies in NWell, so it has no substrate tie."""
    drawing = Drawing()
    drawing.box(NWELL, -1.0, -1.0, 2.0, 2.0)
    tie(drawing)
    drawing.box(ACTIV, 5.0, 0.0, 6.0, 1.0)
    return drawing


def latchup_without_nplus():
    drawing = Drawing()
    tie(drawing)
    drawing.box(LAYERS["Metal1"], 0.0, 0.0, 1.0, 1.0)
    return drawing


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def spacing(layer, width, gap, run):
    """A line of width, and a minimum-width line beside it at gap over a run."""
    drawing = Drawing()
    length = run + 4.0
    drawing.box(LAYERS[layer], 0.0, 0.0, length, width)
    thin = MIN_WIDTH[layer]
    drawing.box(LAYERS[layer], 2.0, width + gap, 2.0 + run, width + gap + thin)
    return drawing


def facing(layer, width, gap, run):
    """Two lines of width face each other at gap over a run, so both are wide."""
    drawing = Drawing()
    drawing.box(LAYERS[layer], 0.0, 0.0, run, width)
    drawing.box(LAYERS[layer], 0.0, width + gap, run, 2 * width + gap)
    return drawing


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# name: (drawing, rule it is aimed at, violations expected, worst distance)
CASES = {
    "lu_line_19p9":     (lambda: latchup_in_line(19.9),           "LU.b",   0, 19.9),
    "lu_line_20p1":     (lambda: latchup_in_line(20.1),           "LU.b",   1, 20.1),
    "lu_diagonal_14p0": (lambda: latchup_diagonal(14.0),          "LU.b",   0, 14.0 * 2 ** 0.5),
    "lu_diagonal_14p3": (lambda: latchup_diagonal(14.3),          "LU.b",   1, 14.3 * 2 ** 0.5),
    "lu_well_nplus":    (latchup_well_nplus,                      "LU.b",   0, 0.0),
    "lu_tie_in_well":   (latchup_tie_in_well,                     "LU.b",   1, "inf"),
    "lu_no_nplus":      (latchup_without_nplus,                   "LU.b",   0, 0.0),
    "m1_gap_0p22":      (lambda: spacing("Metal1", 0.5, 0.22, 2.0),   "M1.e",   0, 0.22),
    "m1_gap_0p21":      (lambda: spacing("Metal1", 0.5, 0.21, 2.0),   "M1.e",   1, 0.21),
    "m1_run_1p0":       (lambda: spacing("Metal1", 0.5, 0.21, 1.0),   "M1.e",   0, None),
    "m1_run_1p1":       (lambda: spacing("Metal1", 0.5, 0.21, 1.1),   "M1.e",   1, 0.21),
    "m1_width_0p30":    (lambda: spacing("Metal1", 0.30, 0.21, 2.0),  "M1.e",   0, None),
    "m1_width_0p31":    (lambda: spacing("Metal1", 0.31, 0.21, 2.0),  "M1.e",   1, 0.21),
    "m2_gap_0p24":      (lambda: spacing("Metal2", 0.5, 0.24, 2.0),   "M2.e",   0, 0.24),
    "m2_gap_0p23":      (lambda: spacing("Metal2", 0.5, 0.23, 2.0),   "M2.e",   1, 0.23),
    "m3_gap_0p24":      (lambda: spacing("Metal3", 0.5, 0.24, 2.0),   "M3.e",   0, 0.24),
    "m3_gap_0p23":      (lambda: spacing("Metal3", 0.5, 0.23, 2.0),   "M3.e",   1, 0.23),
    "m4_gap_0p24":      (lambda: spacing("Metal4", 0.5, 0.24, 2.0),   "M4.e",   0, 0.24),
    "m4_gap_0p23":      (lambda: spacing("Metal4", 0.5, 0.23, 2.0),   "M4.e",   1, 0.23),
    "m5_gap_0p24":      (lambda: spacing("Metal5", 0.5, 0.24, 2.0),   "M5.e",   0, 0.24),
    "m5_gap_0p23":      (lambda: spacing("Metal5", 0.5, 0.23, 2.0),   "M5.e",   1, 0.23),
    "m3_width_0p39":    (lambda: spacing("Metal3", 0.39, 0.23, 2.0),  "M3.e",   0, None),
    "m3_width_0p40":    (lambda: spacing("Metal3", 0.40, 0.23, 2.0),  "M3.e",   1, 0.23),
    "m2_wide_gap_0p60": (lambda: spacing("Metal2", 10.5, 0.60, 11.0), "M2.f",   0, 0.60),
    "m2_wide_gap_0p59": (lambda: spacing("Metal2", 10.5, 0.59, 11.0), "M2.f",   1, 0.59),
    "m1_wide_run_10p0": (lambda: spacing("Metal1", 10.5, 0.50, 10.0), "M1.f",   0, None),
    "m1_wide_run_10p1": (lambda: spacing("Metal1", 10.5, 0.50, 10.1), "M1.f",   1, 0.50),
    "m5_facing_0p60":   (lambda: facing("Metal5", 10.5, 0.60, 11.0),  "M5.f",   0, 0.60),
    "m5_facing_0p40":   (lambda: facing("Metal5", 10.5, 0.40, 11.0),  "M5.f",   1, 0.40),
    "m3_facing_0p23":   (lambda: facing("Metal3", 0.5, 0.23, 2.0),    "M3.e",   1, 0.23),
    "tm2_gap_5p0":      (lambda: spacing("TopMetal2", 5.5, 5.0, 60.0), "TM2.bR", 0, 5.0),
    "tm2_gap_4p9":      (lambda: spacing("TopMetal2", 5.5, 4.9, 60.0), "TM2.bR", 1, 4.9),
    "tm2_run_50":       (lambda: spacing("TopMetal2", 5.5, 4.9, 50.0), "TM2.bR", 0, None),
    "tm2_run_51":       (lambda: spacing("TopMetal2", 5.5, 4.9, 51.0), "TM2.bR", 1, 4.9),
}


def write(folder, name):
    """Write one case as NAME.gds in folder and return its path."""
    return CASES[name][0]().write(folder / f"{name}.gds")


def write_empty(folder):
    """A readable GDS whose top cell holds no shape."""
    return Drawing().write(folder / "empty.gds")
