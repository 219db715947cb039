# ==============================================================================
# ramp.py : code transitions, widths and boundary step from a ramp
# ==============================================================================

import numpy as np

from model.measure import LSB_V, MeasureError

# The MSB-to-LSB boundary below code 32: code 31 holds the whole LSB array,
# code 32 the first MSB unit alone.
BOUNDARY_CODE = 32


def check_ramp(levels_v, codes):
    """Levels as a uniform rising staircase and codes as integers; the step in volts."""
    levels_v = np.asarray(levels_v, dtype=float)
    codes = np.asarray(codes)
    if levels_v.ndim != 1 or len(levels_v) < 3 or levels_v.shape != codes.shape:
        raise MeasureError("a ramp needs at least three levels, each with one code")
    if not np.all(np.isfinite(levels_v)) or not np.all(np.isfinite(codes.astype(float))):
        raise MeasureError("a level or a code is not a number")
    if np.any(codes.astype(float) != np.round(codes.astype(float))):
        raise MeasureError("a code is not a whole number")
    steps = np.diff(levels_v)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("the levels do not rise in equal steps")
    return levels_v, codes.astype(int), step


def transitions(levels_v, codes, first, last):
    """Input level of each transition from code k to k + 1, for k = first .. last.

    Each transition is placed half a step below the first level above it,
    counting how many levels gave code k or lower, so a code that reads
    differently from one level to the next still gives its share of the ramp.
    """
    levels_v, codes, step = check_ramp(levels_v, codes)
    if codes[0] > first or codes[-1] <= last:
        raise MeasureError(f"the ramp reads codes {codes[0]} to {codes[-1]}, so it does not span "
                           f"the transitions from {first} to {last + 1}")
    found = {}
    for code in range(first, last + 1):
        below = int(np.count_nonzero(codes <= code))
        if below == 0 or below == len(codes):
            raise MeasureError(f"the transition from code {code} lies outside the ramp")
        found[code] = levels_v[0] - step / 2 + below * step
    return found


def code_widths(levels_v, codes, first, last):
    """Width in volts of each code from first to last, from its two transitions."""
    edges = transitions(levels_v, codes, first - 1, last)
    widths = {code: edges[code] - edges[code - 1] for code in range(first, last + 1)}
    for code, width in widths.items():
        if width <= 0:
            raise MeasureError(f"code {code} never appears on the ramp")
    return widths


def boundary_step(levels_v, codes, boundary=BOUNDARY_CODE):
    """Widths of the codes on each side of the boundary, in LSB, and the step error.

    The step error is the width of the code below the boundary over the width
    of the code above it, less one, so it is in units of the local LSB as the
    test-port reading is.
    """
    widths = code_widths(levels_v, codes, boundary - 1, boundary)
    below, above = widths[boundary - 1], widths[boundary]
    return {"width_below_lsb": below / LSB_V, "width_above_lsb": above / LSB_V,
            "step_error_lsb": below / above - 1}
