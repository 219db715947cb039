# ==============================================================================
# convert_run.py : calibration, then 32 conversions of a 490 kHz sine
# ==============================================================================
#
# The whole circuit runs from reset through calibration and 16 conversions of
# the sine. A second run starts from reset with the trim code of the first
# preloaded and converts 16 more samples of the same sine, taken later than
# those of the first run. One fit over the 32 codes and their instants gives
# SNDR and the worst error. Two runs keep each ngspice process under 10 minutes of CPU.

import math
import os
from pathlib import Path

import numpy as np

from model import measure
from model.decks import (CODE_VECTORS, PRELOADED_FIRST_SAMPLE_S, RESET, SAMPLE_BEFORE_VALID_CYCLES, TRIM_VECTORS,
                         adc_line, command, deck, preload_lines, printed, project_text, read_codes, run,
                         trim_code_lines)

INPUT_HZ = 490e3
# -0.5 dBFS: each input swings 0.4 V at full scale, 0.8 V differential
SIDE_AMPLITUDE_V = 0.4 * 10 ** (-0.5 / 20)
PER_RUN = 16
CYCLES_PER_CONVERSION = 14

# Valid rises one cycle after the last decision. The first run calibrates for
# 51 cycles after reset release, the second converts at once.
CALIBRATED_STOP_S = 20.7e-6
PRELOADED_STOP_S = 17.1e-6

PLATES = [f"v(xadc.xcore.xcdac_{side}.t{bit})" for side in "pn" for bit in range(4, -1, -1)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def stimulus(phase_s, trim_code=None):
    degrees = (360.0 * INPUT_HZ * phase_s) % 360.0
    lines = [
        f"vinp inp_src 0 sin(0.6 {SIDE_AMPLITUDE_V:.6f} {INPUT_HZ:.0f} 0 0 {degrees:.6f})",
        f"vinn inn_src 0 sin(0.6 {-SIDE_AMPLITUDE_V:.6f} {INPUT_HZ:.0f} 0 0 {degrees:.6f})",
        "rinp inp_src vin_p 200", "rinn inn_src vin_n 200", RESET]
    if trim_code is None:
        lines.append(adc_line("low", ["low"] * 5))
    else:
        lines += [preload_lines(trim_code), adc_line("tload", [f"ti{bit}" for bit in range(4, -1, -1)])]
    return "\n".join(lines)


def control(stop_s):
    return "\n".join([
        f"save {CODE_VECTORS} " + " ".join(PLATES) + f" {TRIM_VECTORS} v(par_vdd)",
        f"tran 10n {stop_s:.4e} uic",
        *trim_code_lines(stop_s - 20e-9),
        project_text("bench/trim_plates.inc"),
        f"linearize {CODE_VECTORS}",
        f"wrdata codes.data {CODE_VECTORS}"])


def conversions(folder, period):
    """Codes and their sampling instants, counted in clock periods."""
    codes, stamps = read_codes(folder / "codes.data")
    if len(codes) < PER_RUN:
        raise measure.MeasureError(f"{len(codes)} conversions in {folder.name}, {PER_RUN} needed")
    cycles = np.round(stamps / period) - SAMPLE_BEFORE_VALID_CYCLES
    return codes[:PER_RUN], cycles[:PER_RUN]


def convert_twice(folder, period):
    first = folder / "calibrated"
    first.mkdir(exist_ok=True)
    log = run(first, "convert", deck("convert: calibration, then the sine", stimulus(0.0),
                                     control(CALIBRATED_STOP_S)))
    trim_code = int(round(printed(log, "trim_code")))
    plate_min = printed(log, "trim_plate_min_v")
    codes_a, cycles_a = conversions(first, period)
    print(f"calibrated_cpu_s = {printed(log, 'ngspice_cpu_s'):.0f}")

    # The second run's sine is the same one a whole number of input periods
    # later, past the first run's last sample, so both runs start it at
    # mid-scale. A sine already off mid-scale while the supply ramped up
    # stopped the run at ss_cold.
    after_s = (cycles_a[-1] + CYCLES_PER_CONVERSION) * period - PRELOADED_FIRST_SAMPLE_S
    phase_s = math.ceil(after_s * INPUT_HZ) / INPUT_HZ
    second = folder / "preloaded"
    second.mkdir(exist_ok=True)
    log = run(second, "convert", deck("convert: the sine with the trim preloaded", stimulus(phase_s, trim_code),
                                      control(PRELOADED_STOP_S)))
    plate_min = min(plate_min, printed(log, "trim_plate_min_v"))
    codes_b, cycles_b = conversions(second, period)
    print(f"preloaded_cpu_s = {printed(log, 'ngspice_cpu_s'):.0f}")

    codes = np.concatenate([codes_a, codes_b])
    times = np.concatenate([cycles_a, cycles_b + phase_s / period]) / CYCLES_PER_CONVERSION
    return trim_code, plate_min, codes, times


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    trim_code, plate_min, codes, times = convert_twice(folder, period)
    ratio = INPUT_HZ * period * CYCLES_PER_CONVERSION
    with open(folder / "codes.txt", "w") as table:
        for time, code in zip(times, codes):
            table.write(f"{time:.6f} {code}\n")
    print(f"trim_code = {trim_code}")
    print(f"trim_plate_min_v = {plate_min:.5g}")
    print(f"conversions = {len(codes)}")
    print(f"amplitude_lsb = {measure.sine_fit(codes, ratio, times)[0]:.2f}")
    print(f"sndr_db = {measure.sndr_db(codes, ratio, times):.3f}")
    print(f"worst_error_lsb = {measure.worst_error(codes, ratio, times):.4f}")
    print("codes: " + " ".join(map(str, codes)))


if __name__ == "__main__":
    command(main)
