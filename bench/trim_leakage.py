# ==============================================================================
# trim_leakage.py : drift of the floating trim plates near full scale
# ==============================================================================
#
# Each run preloads one trim code and converts a level near +0.95 and one near
# -0.95 of full scale. A deselected trim plate floats on y through its Ct, so
# in the bit cycles it follows y by a fixed ratio. A fit of each plate to
# a + ratio * y + rate * t over those cycles leaves the leakage as the rate.
# The rate over the bit cycles, times the plate's capacitance, is the charge
# it takes from y, given in LSB of the LSB array (one Cu switched by the
# 0.8 V reference span).

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench.decks import (BITS, CODE_VECTORS, PRELOADED_FIRST_SAMPLE_S, SAMPLE_BEFORE_VALID_CYCLES, TRIM_BITS,
                         command, deck, pin, preload_lines, preloaded_adc_line, printed, run)
from model import measure

CODES = (0, 16, 31, 32)
LEVELS_FS = (0.95, -0.95)
FULL_SCALE_V = 0.8
WORKERS = 2

# Ct and Cu as drawn, and the reference span
TRIM_UNIT_F = 14.9e-15
LSB_UNIT_F = 38.3e-15
SPAN_V = 0.8

LEVEL_START_S = PRELOADED_FIRST_SAMPLE_S - 0.5e-6
HOLD_S = 1e-6
# bit cycles: from a cycle after the top plates open to the last decision
WINDOW_START_CYCLES = 1
WINDOW_END_CYCLES = 1


def plate(side, bit):
    return f"xadc.xcore.xcdac_{side}.t{bit}"


def drift_fit(time, y, plate_v):
    """Ratio to y and drift rate in V/s of a plate, from a least-squares fit."""
    if len(time) < 8:
        raise measure.MeasureError(f"{len(time)} points in the bit cycles, too few to fit")
    basis = np.column_stack([np.ones_like(time), y, time - time[0]])
    (_, ratio, rate), *_ = np.linalg.lstsq(basis, plate_v, rcond=None)
    return ratio, rate


def leakage_lsb(rate_v_s, span_s, bit):
    """Charge that a plate's drift over span_s moves, in LSB of the LSB array."""
    return (2 ** bit) * TRIM_UNIT_F * rate_v_s * span_s / (LSB_UNIT_F * SPAN_V)


def run_code(folder, code, period):
    run_folder = folder / f"code_{code:02d}"
    run_folder.mkdir(exist_ok=True)
    points_p, points_n = [], []
    for index, level_fs in enumerate(LEVELS_FS):
        level = level_fs * FULL_SCALE_V + measure.LSB_V / 2
        start, end = LEVEL_START_S + index * HOLD_S, LEVEL_START_S + (index + 1) * HOLD_S
        points_p += [f"{start + 10e-9:.4e} {0.6 + level / 2:.6f}", f"{end:.4e} {0.6 + level / 2:.6f}"]
        points_n += [f"{start + 10e-9:.4e} {0.6 - level / 2:.6f}", f"{end:.4e} {0.6 - level / 2:.6f}"]
    first = LEVELS_FS[0] * FULL_SCALE_V + measure.LSB_V / 2
    stop = LEVEL_START_S + len(LEVELS_FS) * HOLD_S + 0.3e-6
    nodes = ["v(xadc.xcore.y_p)", "v(xadc.xcore.y_n)"] + \
        [f"v({plate(side, bit)})" for side in "pn" for bit in range(TRIM_BITS)]
    stimulus = "\n".join([
        f"vinp inp_src 0 pwl(0 {0.6 + first / 2:.6f} " + " ".join(points_p) + ")",
        f"vinn inn_src 0 pwl(0 {0.6 - first / 2:.6f} " + " ".join(points_n) + ")",
        "rinp inp_src vin_p 200", "rinn inn_src vin_n 200",
        ".param tr={14.25/fclk}",
        *pin("rst_n", "pwl(0 0 {tr} 0 {tr+200p} {vdd})"),
        preload_lines(code),
        preloaded_adc_line()])
    control = "\n".join([
        f"save {CODE_VECTORS} " + " ".join(nodes),
        f"tran 10n {stop:.4e} uic",
        f"linearize {CODE_VECTORS} " + " ".join(nodes),
        f"wrdata leakage.data {CODE_VECTORS} " + " ".join(nodes)])
    log = run(run_folder, "leakage", deck(f"trim_leakage: trim code {code} near full scale", stimulus, control))

    names = ["valid", "cal_done", *BITS, "y_p", "y_n",
             *[f"{side}{bit}" for side in "pn" for bit in range(TRIM_BITS)]]
    table = measure.read_wrdata(run_folder / "leakage.data", names)
    codes, stamps = measure.codes_at_strobes(table, BITS)
    rows = []
    for index, level_fs in enumerate(LEVELS_FS):
        start = LEVEL_START_S + index * HOLD_S
        taken = [(c, s) for c, s in zip(codes, stamps) if start < s - SAMPLE_BEFORE_VALID_CYCLES * period
                 < start + HOLD_S]
        if len(taken) != 1:
            raise measure.MeasureError(f"{len(taken)} conversions of level {level_fs:+.2f} at trim code {code}")
        converted, valid = taken[0]
        begin = valid - (SAMPLE_BEFORE_VALID_CYCLES - WINDOW_START_CYCLES) * period
        end = valid - WINDOW_END_CYCLES * period
        inside = (table["time"] >= begin) & (table["time"] <= end)
        worst = 0.0
        for side in "pn":
            for bit in range(TRIM_BITS):
                if code >> bit & 1:
                    continue
                _, rate = drift_fit(table["time"][inside], table[f"y_{side}"][inside],
                                    table[f"{side}{bit}"][inside])
                moved = leakage_lsb(rate, end - begin, bit)
                worst = moved if abs(moved) > abs(worst) else worst
                rows.append((level_fs, side, bit, rate))
        print(f"trim {code:2d} level {level_fs:+.2f} FS: code {converted}, worst plate leakage {worst:+.4f} LSB")
    return code, log, rows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    os.environ["OMP_NUM_THREADS"] = "1"
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda code: run_code(folder, code, period), CODES))
    worst = 0.0
    for code, log, rows in results:
        print(f"code {code:2d}: {printed(log, 'ngspice_cpu_s'):.0f} s CPU")
        for level_fs, side, bit, rate in rows:
            moved = leakage_lsb(rate, (SAMPLE_BEFORE_VALID_CYCLES - 2) * period, bit)
            print(f"  level {level_fs:+.2f} side {side} plate t{bit}: {rate * 1e-3:+.3f} mV/us, {moved:+.4f} LSB")
            worst = moved if abs(moved) > abs(worst) else worst
    print(f"worst_leakage_lsb = {worst:.4f}")


if __name__ == "__main__":
    command(main)
