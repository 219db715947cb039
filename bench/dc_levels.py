# ==============================================================================
# dc_levels.py : calibration, mid-scale, then DC levels preloaded
# ==============================================================================

import os
from pathlib import Path

from bench import midscale
from bench.decks import (BITS, CODE_VECTORS, PRELOADED_FIRST_SAMPLE_S, RESET, SAMPLE_BEFORE_VALID_CYCLES,
                         TRIM_VECTORS, command, deck, preload_lines, preloaded_adc_line, printed, read_codes, run,
                         trim_code_lines)
from model import measure

LEVELS_V = [-0.7, -0.5, -0.3, -0.1, 0.0, 0.1, 0.3, 0.5, 0.7]

# Each level is applied half an LSB higher, so it sits in the middle of a
# code rather than on a transition. The shift drops out with the offset.
SHIFT_V = measure.LSB_V / 2
# Samples fall every microsecond from the first, so each level starts 0.5 us
# ahead of its sample.
LEVEL_START_S = PRELOADED_FIRST_SAMPLE_S - 0.5e-6
HOLD_S = 1e-6
SETTLE_S = 0.3e-6

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def calibrate(folder):
    """Calibration from reset with a mid-scale input, then two conversions of it.

    Returns the trim code and the worst error of those conversions against
    the mid code.
    """
    control = "\n".join([
        f"save v(par_vdd) {CODE_VECTORS} {TRIM_VECTORS}",
        f"tran 10n {midscale.STOP_S:.4e}",
        *trim_code_lines(midscale.STOP_S - 20e-9),
        f"linearize {CODE_VECTORS}",
        f"wrdata calibrate.data {CODE_VECTORS}"])
    log = run(folder, "calibrate", deck("dc_levels calibration, then a mid-scale input", midscale.stimulus(), control))
    table = measure.read_wrdata(folder / "calibrate.data", ["valid", "cal_done", *BITS])
    codes, stamps = measure.codes_at_strobes(table, BITS)
    after = midscale.codes_after(codes, stamps, midscale.calibration_end(table))
    print("mid-scale codes after calibration: " + " ".join(str(code) for code in after))
    return int(round(printed(log, "trim_code"))), midscale.error_lsb(after)


def run_levels(folder, name, title, applied_v, trim_code):
    """Convert each differential level in turn with the trim preloaded.

    Every level is held for one conversion. Returns the log, the codes and
    their valid instants.
    """
    points_p, points_n = [], []
    for index, level in enumerate(applied_v):
        start, end = LEVEL_START_S + index * HOLD_S, LEVEL_START_S + (index + 1) * HOLD_S
        points_p += [f"{start + 10e-9:.4e} {0.6 + level / 2:.7f}", f"{end:.4e} {0.6 + level / 2:.7f}"]
        points_n += [f"{start + 10e-9:.4e} {0.6 - level / 2:.7f}", f"{end:.4e} {0.6 - level / 2:.7f}"]
    stop = LEVEL_START_S + len(applied_v) * HOLD_S + 0.4e-6
    stimulus = "\n".join([
        f"vinp inp_src 0 pwl(0 {0.6 + applied_v[0] / 2:.7f} " + " ".join(points_p) + ")",
        f"vinn inn_src 0 pwl(0 {0.6 - applied_v[0] / 2:.7f} " + " ".join(points_n) + ")",
        "rinp inp_src vin_p 200", "rinn inn_src vin_n 200", RESET,
        preload_lines(trim_code),
        preloaded_adc_line()])
    control = "\n".join([
        f"save {CODE_VECTORS}", f"tran 10n {stop:.4e}", f"linearize {CODE_VECTORS}",
        f"wrdata {name}.data {CODE_VECTORS}"])
    log = run(folder, name, deck(title, stimulus, control))
    return (log, *read_codes(folder / f"{name}.data"))


def code_of_each_level(codes, stamps, period, count):
    """The last code whose sample was taken on a settled level, for each of count levels."""
    found = {}
    for code, stamp in zip(codes, stamps):
        sampled = stamp - SAMPLE_BEFORE_VALID_CYCLES * period - LEVEL_START_S
        index = max(int(sampled // HOLD_S), 0)
        if index < count and sampled - index * HOLD_S > SETTLE_S:
            found[index] = code
    if len(found) != count:
        raise measure.MeasureError(f"codes for {len(found)} of {count} levels")
    return [found[index] for index in range(count)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    trim_code, midscale_error = calibrate(folder)
    _, codes, stamps = run_levels(folder, "levels", "dc_levels with the trim preloaded",
                                  [level + SHIFT_V for level in LEVELS_V], trim_code)
    per_level = code_of_each_level(codes, stamps, period, len(LEVELS_V))
    zero = per_level[LEVELS_V.index(0.0)]
    others = [(level, code) for level, code in zip(LEVELS_V, per_level) if level != 0.0]
    offset, errors = measure.dc_errors([level for level, _ in others], [code for _, code in others], zero)
    print(f"trim_code = {trim_code}")
    print(f"midscale_error_lsb = {midscale_error:+.0f}")
    print(f"midscale_offset_lsb = {offset - SHIFT_V / measure.LSB_V:.2f}")
    for (level, code), error in zip(others, errors):
        print(f"level {level:+.2f} V: code {code}, error {error:+.2f} LSB")
    print(f"worst_error_lsb = {max(abs(error) for error in errors):.3f}")


if __name__ == "__main__":
    command(main)
