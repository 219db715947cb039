# ==============================================================================
# agreement.py : model against transistors on the boundary step error
# ==============================================================================

import os
from functools import partial
from pathlib import Path

from bench import model_params as params
from bench.decks import (TRIM_BITS, TRIM_VECTORS, command, deck, pin, preload_lines, printed, run,
                         test_port_adc_line, test_port_lines, test_port_reads, trim_code_lines)
from bench.model_run import block_runs, nominal_side
from model import cdac_measure as cm
from model import cdac_model, measure

CODES = (0, 16, 32, 48, 63)

# Test-port reading with the trim preloaded. Reset is released early, the
# first rising edge after it loads the code, and the top-plate reset then
# returns every deselected trim plate to vcm before state A is read. The
# reads follow the top-plate release and each step by the intervals of the
# cdac_trim bench, from which the model takes its weights, because at trim
# code 0 and ff_hot the floating plates drift after the LSB array rises.
RELEASE_CYCLES = 2.25
TOP_ON_S = 0.25e-6
TOP_OFF_S = 0.5e-6
MSB_FALL_S = 0.53e-6
LSB_RISE_S = 0.57e-6
READS_S = (0.52e-6, 0.56e-6, 0.60e-6)
STOP_S = 0.62e-6


def test_port_deck(code):
    stimulus = "\n".join([
        "vin in_src 0 0.6", "rinp in_src vin_p 200", "rinn in_src vin_n 200",
        f".param tr={{{RELEASE_CYCLES}/fclk}}",
        *pin("rst_n", "pwl(0 0 {tr} 0 {tr+200p} {vdd})"),
        preload_lines(code),
        *test_port_lines(TOP_ON_S, TOP_OFF_S, MSB_FALL_S, LSB_RISE_S),
        test_port_adc_line("tload", [f"ti{bit}" for bit in range(TRIM_BITS - 1, -1, -1)]),
    ])
    control = "\n".join([
        f"save v(par_vdd) v(xadc.xcore.x_p) v(xadc.xcore.x_n) {TRIM_VECTORS}",
        f"tran 10n {STOP_S:.4e} uic",
        *test_port_reads(READS_S),
        *trim_code_lines(READS_S[-1]),
    ])
    return deck(f"agreement: test-port reading at trim code {code}", stimulus, control)


def transistor_error(folder, code):
    """Boundary step error of the whole converter at a preloaded trim code."""
    log = run(folder, "test_port", test_port_deck(code))
    held = int(printed(log, "trim_code"))
    if held != code:
        raise measure.MeasureError(f"trim code {held} held where {code} was preloaded")
    return cm.boundary_error_lsb(printed(log, "read_a"), printed(log, "read_msb"), printed(log, "read_b"))


def worst_difference(model, transistors):
    """Largest |model - transistors| over the trim codes, which both must hold."""
    if sorted(model) != sorted(transistors):
        raise measure.MeasureError("the model and the transistors hold different trim codes")
    return abs(measure.worst_of([model[code] - transistors[code] for code in model]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = block_runs(folder, {
        "weights": params.weight_run,
        "capacitance": params.capacitance_run,
        "loads": params.load_run,
        **{f"code_{code:02d}": partial(transistor_error, code=code) for code in CODES},
    })
    nominal, _, load_y = nominal_side(found)
    print(f"y_load_added_ff = {load_y * 1e15:.3f}")

    model = {code: float(cdac_model.boundary_error(nominal, nominal, code)[0]) for code in CODES}
    transistors = {code: found[f"code_{code:02d}"] for code in CODES}
    for code in CODES:
        print(f"code {code:2d}: model {model[code]:+.4f} LSB, transistors {transistors[code]:+.4f} LSB")
        print(f"step_error_diff_code_{code:02d}_lsb = {model[code] - transistors[code]:.4f}")
    print(f"step_error_diff_lsb = {worst_difference(model, transistors):.4f}")


if __name__ == "__main__":
    command(main)
