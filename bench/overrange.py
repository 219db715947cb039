# ==============================================================================
# overrange.py : inputs beyond full scale, and a reset in mid-conversion
# ==============================================================================
#
# The first run holds the trim preloaded and converts one level per
# conversion: 1.05 of full scale and each rail on either side, each followed
# by an in-range level of the other sign. The second run starts preloaded,
# takes reset low in the middle of a conversion with trim_load low, and then
# calibrates and converts an in-range level.

import os
from pathlib import Path

from bench.decks import (CODE_VECTORS, PRELOADED_FIRST_SAMPLE_S, SAMPLE_BEFORE_VALID_CYCLES, TRIM_BITS,
                         command, deck, pin, preload_lines, preloaded_adc_line, printed, read_codes, run,
                         trim_code_lines)
from model import measure

TRIM_CODE = 32
FULL_SCALE_V = 0.8
OVER = 1.05 * FULL_SCALE_V

# (name, vin_p, vin_n, expected code or None for an in-range level)
LEVELS = [
    ("over_high", f"{0.6 + OVER / 2:.6f}", f"{0.6 - OVER / 2:.6f}", 1023),
    ("after_over_high", None, None, -0.5),
    ("over_low", f"{0.6 - OVER / 2:.6f}", f"{0.6 + OVER / 2:.6f}", 0),
    ("after_over_low", None, None, 0.5),
    ("rail_high", "{vdd}", "0", 1023),
    ("after_rail_high", None, None, -0.25),
    ("rail_low", "0", "{vdd}", 0),
    ("after_rail_low", None, None, 0.25),
]
IN_RANGE_LIMIT_LSB = 2.0

# Each level starts 0.5 us ahead of its sample and a code counts only if its
# sample came 0.3 us or more into the level.
LEVEL_START_S = PRELOADED_FIRST_SAMPLE_S - 0.5e-6
HOLD_S = 1e-6
SETTLE_S = 0.3e-6

# Reset run: reset falls 0.5 us into the first conversion and rises 0.2 us
# later on a clock period's quarter, then calibration takes 69 cycles.
RESET_LEVEL_FS = 0.3
RESET_FALL_CYCLES = 25.25
RESET_RISE_CYCLES = 28.25
RESET_STOP_S = 8.1e-6


def side_levels(level_fs):
    differential = level_fs * FULL_SCALE_V
    return f"{0.6 + differential / 2:.6f}", f"{0.6 - differential / 2:.6f}"


def applied():
    """vin_p and vin_n of each level, with the in-range levels placed mid-code."""
    levels = []
    for name, positive, negative, expected in LEVELS:
        if positive is None:
            level = expected * FULL_SCALE_V + measure.LSB_V / 2
            positive, negative = f"{0.6 + level / 2:.6f}", f"{0.6 - level / 2:.6f}"
        levels.append((positive, negative))
    return levels


def expected_code(expected):
    """An over-range level's code, or an in-range level's ideal code."""
    if isinstance(expected, int):
        return expected
    return int(expected * FULL_SCALE_V / measure.LSB_V + 512)


def level_waves(levels):
    points_p, points_n = [], []
    for index, (positive, negative) in enumerate(levels):
        start, end = LEVEL_START_S + index * HOLD_S, LEVEL_START_S + (index + 1) * HOLD_S
        points_p += [f"{start + 10e-9:.4e} {positive}", f"{end:.4e} {positive}"]
        points_n += [f"{start + 10e-9:.4e} {negative}", f"{end:.4e} {negative}"]
    return (f"pwl(0 {levels[0][0]} " + " ".join(points_p) + ")",
            f"pwl(0 {levels[0][1]} " + " ".join(points_n) + ")")


def code_of_each_level(codes, stamps, period, count):
    """The last code whose sample was taken on a settled level, for each of count levels."""
    found = {}
    for code, stamp in zip(codes, stamps):
        sampled = stamp - SAMPLE_BEFORE_VALID_CYCLES * period - LEVEL_START_S
        index = int(sampled // HOLD_S)
        if 0 <= index < count and sampled - index * HOLD_S > SETTLE_S:
            found[index] = code
    if len(found) != count:
        raise measure.MeasureError(f"codes for {len(found)} of {count} levels")
    return [found[index] for index in range(count)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def levels_run(folder, period):
    levels = applied()
    wave_p, wave_n = level_waves(levels)
    stop = LEVEL_START_S + len(levels) * HOLD_S + 0.4e-6
    stimulus = "\n".join([
        f"vinp inp_src 0 {wave_p}", f"vinn inn_src 0 {wave_n}",
        "rinp inp_src vin_p 200", "rinn inn_src vin_n 200",
        ".param tr={14.25/fclk}",
        *pin("rst_n", "pwl(0 0 {tr} 0 {tr+200p} {vdd})"),
        preload_lines(TRIM_CODE),
        preloaded_adc_line()])
    control = "\n".join([
        f"save {CODE_VECTORS}", f"tran 10n {stop:.4e} uic", f"linearize {CODE_VECTORS}",
        f"wrdata levels.data {CODE_VECTORS}"])
    log = run(folder, "levels", deck("overrange: levels beyond full scale", stimulus, control))
    codes, stamps = read_codes(folder / "levels.data")
    return log, code_of_each_level(codes, stamps, period, len(levels))


def reset_run(folder):
    positive, negative = side_levels(RESET_LEVEL_FS + measure.LSB_V / 2 / FULL_SCALE_V)
    stimulus = "\n".join([
        f"vinp inp_src 0 {positive}", f"vinn inn_src 0 {negative}",
        "rinp inp_src vin_p 200", "rinn inn_src vin_n 200",
        ".param tr={14.25/fclk}",
        f".param tf={{{RESET_FALL_CYCLES}/fclk}} tr2={{{RESET_RISE_CYCLES}/fclk}}",
        *pin("rst_n", "pwl(0 0 {tr} 0 {tr+200p} {vdd} {tf} {vdd} {tf+200p} 0 {tr2} 0 {tr2+200p} {vdd})"),
        *pin("tload", "pwl(0 {vdd} {tf} {vdd} {tf+200p} 0)"),
        *[line for bit in range(TRIM_BITS)
          for line in pin(f"ti{bit}", "{vdd}" if TRIM_CODE >> bit & 1 else "0")],
        preloaded_adc_line()])
    control = "\n".join([
        f"save {CODE_VECTORS} v(rst_n) v(par_vdd) " +
        " ".join(f"v(xadc.xcore.trim{bit})" for bit in range(TRIM_BITS - 1, -1, -1)),
        f"tran 10n {RESET_STOP_S:.4e} uic",
        *trim_code_lines(RESET_STOP_S - 20e-9),
        "meas tran released when v(rst_n)=$&half rise=2",
        "meas tran done_at when v(cal_done)=$&half rise=1 from=$&released",
        "print released done_at",
        f"linearize {CODE_VECTORS}",
        f"wrdata reset.data {CODE_VECTORS}"])
    log = run(folder, "reset", deck("overrange: reset in mid-conversion, then calibration", stimulus, control))
    codes, stamps = read_codes(folder / "reset.data")
    released, done = printed(log, "released"), printed(log, "done_at")
    after = [code for code, stamp in zip(codes, stamps) if stamp > done]
    if not after:
        raise measure.MeasureError("no conversion after the calibration that followed the reset")
    return log, after[0], released, done


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    os.environ["OMP_NUM_THREADS"] = "1"
    period = 1 / float(os.environ["SIGNOFF_FCLK"])

    log, codes = levels_run(folder, period)
    wrong_over, worst_in_range = 0, 0.0
    for (name, _, _, expected), code in zip(LEVELS, codes):
        want = expected_code(expected)
        if isinstance(expected, int):
            wrong_over += code != want
            print(f"{name}: code {code}, expected {want}")
        else:
            error = code - want
            worst_in_range = max(worst_in_range, abs(error))
            print(f"{name}: code {code}, ideal {want}, error {error:+d} LSB")
    print(f"levels_cpu_s = {printed(log, 'ngspice_cpu_s'):.0f}")
    print(f"over_range_wrong = {wrong_over}")
    print(f"after_over_range_error_lsb = {worst_in_range:.0f}")

    log, code, released, done = reset_run(folder)
    want = expected_code(RESET_LEVEL_FS)
    print(f"reset released at {released * 1e6:.3f} us, calibration done at {done * 1e6:.3f} us")
    print(f"reset_cpu_s = {printed(log, 'ngspice_cpu_s'):.0f}")
    print(f"reset_trim_code = {int(round(printed(log, 'trim_code')))}")
    print(f"reset_cal_cycles = {(done - released) / period:.1f}")
    print(f"after_reset_error_lsb = {abs(code - want):.0f}")


if __name__ == "__main__":
    command(main)
