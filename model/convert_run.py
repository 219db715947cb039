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
import re
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.decks import RESET, adc_line, deck, preload_lines, project_text, run

BITS = [f"q{bit}" for bit in range(9, -1, -1)]
INPUT_HZ = 490e3
# -0.5 dBFS: each input swings 0.4 V at full scale, 0.8 V differential
SIDE_AMPLITUDE_V = 0.4 * 10 ** (-0.5 / 20)
PER_RUN = 16
CYCLES_PER_CONVERSION = 14
SAMPLE_BEFORE_VALID_CYCLES = 10

# Valid rises one cycle after the last decision. The first run calibrates for
# 51 cycles after reset release, the second converts at once.
CALIBRATED_STOP_S = 20.7e-6
PRELOADED_STOP_S = 17.1e-6
PRELOADED_FIRST_SAMPLE_S = 1.29e-6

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
    vectors = "v(valid) v(cal_done) " + " ".join(f"v({bit})" for bit in BITS)
    return "\n".join([
        f"save {vectors} " + " ".join(PLATES) + " v(xadc.xcore.trim4) v(xadc.xcore.trim3)"
        " v(xadc.xcore.trim2) v(xadc.xcore.trim1) v(xadc.xcore.trim0) v(par_vdd)",
        f"tran 10n {stop_s:.4e} uic",
        "let half = v(par_vdd)[0] / 2",
        *[f"meas tran trim_b{bit} find v(xadc.xcore.trim{bit}) at={stop_s - 20e-9:.4e}" for bit in range(5)],
        "let trim_code = 16*(trim_b4 gt half) + 8*(trim_b3 gt half) + 4*(trim_b2 gt half)"
        " + 2*(trim_b1 gt half) + (trim_b0 gt half)",
        "print trim_code",
        project_text("bench/trim_plates.inc"),
        f"linearize {vectors}",
        f"wrdata codes.data {vectors}"])


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise measure.MeasureError(f"the run printed no {name}")
    return float(found[-1])


def conversions(folder, period):
    """Codes and their sampling instants, counted in clock periods."""
    table = measure.read_wrdata(folder / "codes.data", ["valid", "cal_done", *BITS])
    codes, stamps = measure.codes_at_strobes(table, BITS)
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
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
