# ==============================================================================
# rsil_area.py : rsil squares and drawn area of every cell
# ==============================================================================
#
# Reads the hand-written cells and prints, for every rsil instance, its squares
# and an estimate of its drawn area, then a total for each cell. The squares
# follow the kit's rsil subcircuit: the body is b + 1 straight pieces of length
# l joined by b bends, and each bend counts as 2 / kappa squares of its width
# plus the poly spacing. The area is that of the serpentine: b + 1 stripes of
# width w at the poly space, with the EXTBlock enclosure around them and a
# contact head at each end. Its rules are those of the kit's DRC deck (Rsil.a,
# Rsil.e, GatPoly space).
#
#     python3 -m layout.rsil_area spice/*.spice

import re
import sys
from pathlib import Path

SHEET_OHM = 7.0          # rshspec of the kit's rsil, ohm per square
HEAD_OHM_M = 4.5e-6      # rzspec, ohm metre: each contact head adds rz = rzspec / w
KAPPA = 1.85             # squares of a bend over its width, from the kit's rsil
BEND_SPACE_M = 0.18e-6   # ps of the kit's rsil, the gap that a bend spans
WIDTH_GROWTH_M = 0.01e-6 # weff = w + 0.01 um
POLY_SPACE_M = 0.18e-6   # space between stripes of the serpentine
ENCLOSURE_M = 0.18e-6    # Rsil.e, EXTBlock enclosure of GatPoly
HEAD_M = 0.86e-6         # lhead of the kit's rsil, contact head at each end
MIN_WIDTH_M = 0.5e-6     # Rsil.a

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class RsilError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale letter, in SI units."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([munp]?)", text.lower())
    if not match:
        raise RsilError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def resistor(w, l, bends):
    """Squares, ohms and area in um2 of one rsil of width w, piece length l, b bends."""
    if w < MIN_WIDTH_M or l <= 0 or bends < 0:
        raise RsilError(f"rsil outside the kit's rules: w={w} l={l} b={bends}")
    weff = w + WIDTH_GROWTH_M
    leff = (bends + 1) * l + (2 / KAPPA * weff + BEND_SPACE_M) * bends
    squares = leff / weff
    ohms = SHEET_OHM * squares + 2 * HEAD_OHM_M / w
    stripes = bends + 1
    width = stripes * w + bends * POLY_SPACE_M + 2 * ENCLOSURE_M
    length = l + 2 * HEAD_M + 2 * ENCLOSURE_M
    return squares, ohms, width * length * 1e12


def cell_resistors(text, path="netlist"):
    """(cell, instance, squares, ohms, area_um2) for every rsil in a netlist."""
    rows, cell = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif words[0].lower().startswith("x") and "rsil" in [word.lower() for word in words]:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                w, l = value(params["w"]), value(params["l"])
                bends = int(value(params.get("b", "0")))
            except KeyError as missing:
                raise RsilError(f"{path}:{number}: rsil without {missing}") from None
            if cell is None:
                raise RsilError(f"{path}:{number}: rsil outside a subcircuit")
            rows.append((cell, words[0], *resistor(w, l, bends)))
    return rows


def main(paths):
    if not paths:
        raise RsilError("no netlist given")
    totals = {}
    for path in paths:
        for cell, name, squares, ohms, area in cell_resistors(Path(path).read_text(), path):
            print(f"{cell:18s} {name:8s} {squares:8.1f} sq {ohms / 1e3:7.2f} kOhm {area:8.1f} um2")
            total = totals.setdefault(cell, [0.0, 0.0])
            total[0] += squares
            total[1] += area
    for cell, (squares, area) in sorted(totals.items()):
        print(f"{cell:18s} total    {squares:8.1f} sq {'':12s} {area:8.1f} um2")
    if not totals:
        print("no rsil in the netlists")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RsilError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
