# ==============================================================================
# midscale.py : mid-scale DC input converted right after calibration
# ==============================================================================

import os
from pathlib import Path

import numpy as np

from model import measure
from bench.decks import BITS, CODE_VECTORS, RESET, TRIM_BITS, adc_line, command, deck, run

# Half an LSB above mid-scale, so the input sits in the middle of code 512
# rather than on the transition from 511.
LEVEL_V = measure.LSB_V / 2
EXPECTED_CODE = 512

# Calibration ends within 80 cycles of reset release at 1 us, so 8.6 us
# leaves at least two whole conversions after it.
STOP_S = 8.6e-6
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


def control():
    return "\n".join([
        f"save {CODE_VECTORS}",
        f"tran 10n {STOP_S:.4e}",
        f"linearize {CODE_VECTORS}",
        f"wrdata midscale.data {CODE_VECTORS}"])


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = run(folder, "midscale", deck("midscale: calibration, then a mid-scale DC input", stimulus(), control()))
    table = measure.read_wrdata(folder / "midscale.data", ["valid", "cal_done", *BITS])
    codes, stamps = measure.codes_at_strobes(table, BITS)
    done_at = calibration_end(table)
    after = codes_after(codes, stamps, done_at)
    print(f"calibration_end_us = {1e6 * done_at:.3f}")
    print("codes after calibration: " + " ".join(str(code) for code in after))
    print(f"midscale_error_lsb = {error_lsb(after):+.0f}")
    print(log.strip().splitlines()[-1])


if __name__ == "__main__":
    command(main)
