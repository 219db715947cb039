# ==============================================================================
# midscale.py : mid-scale DC input converted right after calibration
# ==============================================================================

import numpy as np

from model import measure
from bench.decks import RESET, TRIM_BITS, adc_line

# Half an LSB above mid-scale, so the input sits in the middle of code 512
# rather than on the transition from 511.
LEVEL_V = measure.LSB_V / 2
EXPECTED_CODE = 512

# Calibration ends 69 cycles after reset release at 1 us, at 5.89 us, and two
# whole conversions follow by 7.95 us.
STOP_S = 7.95e-6
MIN_CONVERSIONS = 2


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stimulus():
    return "\n".join([
        f"vinp inp_src 0 {0.6 + LEVEL_V / 2:.7f}",
        f"vinn inn_src 0 {0.6 - LEVEL_V / 2:.7f}",
        "rinp inp_src vin_p 200",
        "rinn inn_src vin_n 200",
        RESET,
        adc_line("low", ["low"] * TRIM_BITS)])


# ------------------------------------------------------------------------------
# Readout
# ------------------------------------------------------------------------------

def calibration_end(table, threshold=0.6):
    """Time at which cal_done first rises."""
    high = np.flatnonzero(table["cal_done"] > threshold)
    if not len(high) or high[0] == 0:
        raise measure.MeasureError("cal_done never rose from low")
    return float(table["time"][high[0]])


def codes_after(codes, stamps, done_at):
    """Codes whose valid strobe comes after calibration ended."""
    codes, stamps = np.asarray(codes), np.asarray(stamps)
    after = codes[stamps > done_at]
    if len(after) < MIN_CONVERSIONS:
        raise measure.MeasureError(f"{len(after)} conversions after calibration, {MIN_CONVERSIONS} needed")
    return after


def error_lsb(codes):
    """Worst code error against the mid code, with its sign."""
    return measure.worst_of(np.asarray(codes, dtype=float) - EXPECTED_CODE)
