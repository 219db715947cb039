# ==============================================================================
# test_ramp.py : code transitions and boundary step from a ramp
# ==============================================================================

import math

import numpy as np
import pytest

from model.measure import LSB_V, MeasureError
from model.ramp import boundary_step, code_widths, transitions


def converter(levels_v, step_error=0.0, offset_lsb=0.0):
    """Codes of a converter whose code 31 is step_error LSB wider than the rest."""
    codes = []
    for level in levels_v:
        position = level / LSB_V + 512 - offset_lsb
        if position >= 32:
            position -= step_error
        elif position >= 31:
            position = 31 + (position - 31) / (1 + step_error)
        codes.append(math.floor(position))
    return np.array(codes)


def ramp(steps_per_lsb=8, low=-486, high=-474):
    count = (high - low) * steps_per_lsb
    return (low + (np.arange(count) + 0.5) / steps_per_lsb) * LSB_V


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_ramp_gives_unit_widths_and_no_step():
    levels = ramp()
    result = boundary_step(levels, converter(levels))
    assert result["width_below_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert result["width_above_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert result["step_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_ideal_transitions_sit_on_the_code_edges():
    levels = ramp(steps_per_lsb=16)
    edges = transitions(levels, converter(levels), 30, 32)
    for code in (30, 31, 32):
        assert edges[code] / LSB_V == pytest.approx(code + 1 - 512, abs=1 / 32 + 1e-9)


def test_wide_boundary_code_gives_a_positive_step():
    levels = ramp()
    result = boundary_step(levels, converter(levels, step_error=0.5))
    assert result["width_below_lsb"] == pytest.approx(1.5, abs=1 / 8)
    assert result["width_above_lsb"] == pytest.approx(1.0, abs=1 / 8)
    assert result["step_error_lsb"] == pytest.approx(0.5, abs=0.15)


def test_narrow_boundary_code_gives_a_negative_step():
    levels = ramp(steps_per_lsb=16)
    result = boundary_step(levels, converter(levels, step_error=-0.25))
    assert result["step_error_lsb"] == pytest.approx(-0.25, abs=0.08)


def test_step_scales_with_the_error():
    levels = ramp(steps_per_lsb=16)
    small = boundary_step(levels, converter(levels, step_error=0.25))["step_error_lsb"]
    large = boundary_step(levels, converter(levels, step_error=0.5))["step_error_lsb"]
    assert large / small == pytest.approx(2.0, rel=0.2)


def test_widths_follow_the_step_not_the_level_count():
    coarse, fine = ramp(steps_per_lsb=8), ramp(steps_per_lsb=16)
    assert code_widths(coarse, converter(coarse), 31, 32)[31] == pytest.approx(LSB_V, rel=1e-9)
    assert code_widths(fine, converter(fine), 31, 32)[31] == pytest.approx(LSB_V, rel=1e-9)


def test_offset_moves_transitions_but_not_widths():
    levels = ramp()
    shifted = boundary_step(levels, converter(levels, step_error=0.5, offset_lsb=1.5))
    assert shifted["step_error_lsb"] == pytest.approx(0.5, abs=0.15)
    edges = transitions(levels, converter(levels, offset_lsb=1.5), 31, 31)
    assert edges[31] / LSB_V == pytest.approx(-480 + 1.5, abs=1 / 16 + 1e-9)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_code_fails():
    levels = ramp()
    codes = converter(levels)
    codes[codes == 32] = 33
    with pytest.raises(MeasureError):
        boundary_step(levels, codes)


def test_ramp_that_misses_a_transition_fails():
    levels = ramp(low=-480, high=-474)
    with pytest.raises(MeasureError):
        boundary_step(levels, converter(levels))


def test_falling_ramp_fails():
    levels = ramp()[::-1]
    with pytest.raises(MeasureError):
        boundary_step(levels, converter(levels))


def test_uneven_levels_fail():
    levels = ramp()
    levels[5] += 0.3 * LSB_V / 8
    with pytest.raises(MeasureError):
        boundary_step(levels, converter(levels))


@pytest.mark.parametrize("levels, codes", [
    ([], []),
    ([0.0, 1e-3], [30, 31]),
    ([0.0, 1e-3, 2e-3], [30, 31]),
    ([0.0, float("nan"), 2e-3], [30, 31, 33]),
    ([0.0, 1e-3, 2e-3], [30, 31.5, 33]),
])
def test_garbled_or_empty_input_fails(levels, codes):
    with pytest.raises(MeasureError):
        boundary_step(levels, codes)
