# ==============================================================================
# calibrate_offset.py : calibration with an offset source at the comparator
# ==============================================================================
#
# A source in series with the comparator's positive input adds a known offset
# to the converter's own. Each case calibrates from reset and then reads the
# boundary step through the test port, which probes x_p - x_n ahead of the
# source, so the reading is the calibrated error itself. The case without a
# source is the calibrate bench.

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench.decks import (TRIM_BITS, TRIM_VECTORS, command, includes, pin, printed, project_text, run,
                         test_port_adc_line, test_port_lines, test_port_reads, trim_code_after_done_lines)
from model import cdac_measure as cm
from model import measure

# Offset sigma at the top plates, comparator and top-plate switch injection
# together, the largest of the model bench's three corners (1.50 mV at
# ss_cold, 32 draws).
SIGMA_V = 1.5e-3
CASES = {"m3": -3, "m2": -2, "p2": 2, "p3": 3}
# all four cases at once, so that the bench is one calibration long
WORKERS = 4

RELEASE_CYCLES = 14.25
TEST_ON_S = 5.9e-6
TOP_OFF_S = 6.1e-6
MSB_FALL_S = 6.13e-6
LSB_RISE_S = 6.17e-6
READS_S = (6.12e-6, 6.16e-6, 6.20e-6)
STOP_S = 6.22e-6


def core_with_offset(offset_v):
    """tapir_core with a source between x_p and the comparator's positive input."""
    text = project_text("spice/tapir_core.spice")
    comparator = re.compile(r"^xcmp x_p x_n ", re.M)
    if len(comparator.findall(text)) != 1:
        raise measure.MeasureError("tapir_core holds no single comparator on x_p and x_n")
    return comparator.sub(f"vos x_p x_os dc {offset_v:.6e}\nxcmp x_os x_n ", text)


def case_deck(offset_v):
    stimulus = [
        "vin in_src 0 0.6", "rinp in_src vin_p 200", "rinn in_src vin_n 200",
        f".param tr={{{RELEASE_CYCLES}/fclk}}",
        *pin("rst_n", "pwl(0 0 {tr} 0 {tr+200p} {vdd})"),
        *test_port_lines(TEST_ON_S, TOP_OFF_S, MSB_FALL_S, LSB_RISE_S, test_on_s=TEST_ON_S),
        test_port_adc_line("low", ["low"] * TRIM_BITS),
    ]
    control = [
        f"save v(par_vdd) v(par_fclk) v(rst_n) v(cal_done) v(xadc.xcore.x_p) v(xadc.xcore.x_n) {TRIM_VECTORS}",
        f"tran 10n {STOP_S:.4e} uic",
        *test_port_reads(READS_S),
        *trim_code_after_done_lines(),
        "meas tran cal_time trig v(rst_n) val=$&half rise=1 targ v(cal_done) val=$&half rise=1",
        "let cal_cycles = ceil(cal_time * v(par_fclk)[0])",
        "print cal_cycles",
    ]
    return "\n".join([
        f"calibrate_offset: calibration with {offset_v * 1e3:+.2f} mV in series with the comparator",
        includes(),
        core_with_offset(offset_v),
        project_text("bench/supplies.inc"),
        *stimulus,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def calibrate_case(folder, name, multiple):
    case_folder = folder / name
    case_folder.mkdir(exist_ok=True)
    log = run(case_folder, "calibrate", case_deck(multiple * SIGMA_V))
    error = cm.boundary_error_lsb(printed(log, "read_a"), printed(log, "read_msb"), printed(log, "read_b"))
    return error, int(round(printed(log, "trim_code"))), int(round(printed(log, "cal_cycles"))), \
        printed(log, "ngspice_cpu_s")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    os.environ["OMP_NUM_THREADS"] = "1"
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(calibrate_case, folder, name, multiple) for name, multiple in CASES.items()}
        found = {name: future.result() for name, future in futures.items()}
    print(f"offset_sigma_mv = {SIGMA_V * 1e3:.3f}")
    for name, (error, trim_code, cycles, cpu) in found.items():
        print(f"case {name}: {CASES[name] * SIGMA_V * 1e3:+.2f} mV, trim {trim_code}, {cycles} cycles,"
              f" E {error:+.4f} LSB, {cpu:.0f} s")
        print(f"step_error_{name}_lsb = {error:.4f}")
        print(f"trim_code_{name} = {trim_code}")
    print(f"worst_step_error_lsb = {measure.worst_of([case[0] for case in found.values()]):.4f}")


if __name__ == "__main__":
    command(main)
