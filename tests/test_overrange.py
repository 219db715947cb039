# ==============================================================================
# test_overrange.py : level plan and code picking of the over-range bench
# ==============================================================================

import numpy as np
import pytest

from bench import overrange
from model.measure import LSB_V, MeasureError

PERIOD = 1 / 14e6


def test_expected_codes():
    assert overrange.expected_code(1023) == 1023
    assert overrange.expected_code(0) == 0
    # half of full scale up is 256 LSB above mid-scale, a quarter down 128 below
    assert overrange.expected_code(0.5) == 768
    assert overrange.expected_code(-0.25) == 384


def test_applied_levels_span_past_full_scale():
    levels = overrange.applied()
    high_p, high_n = (float(value) for value in levels[0])
    assert high_p - high_n == pytest.approx(0.84)
    low_p, low_n = (float(value) for value in levels[2])
    assert low_p - low_n == pytest.approx(-0.84)
    assert levels[4] == ("{vdd}", "0")
    assert levels[6] == ("0", "{vdd}")
    # in-range levels sit half an LSB above their ideal code's transition
    after_p, after_n = (float(value) for value in levels[1])
    assert (after_p - after_n) / LSB_V == pytest.approx(-256 + 0.5, abs=0.01)


def stamps_for(count, offset_s=0.0):
    """Valid instants of one conversion per level, each sampled 0.5 us into its level."""
    samples = overrange.LEVEL_START_S + 0.5e-6 + np.arange(count) * overrange.HOLD_S + offset_s
    return samples + overrange.SAMPLE_BEFORE_VALID_CYCLES * PERIOD


def test_code_of_each_level_in_order():
    codes = [1023, 255, 0, 768]
    assert overrange.code_of_each_level(codes, stamps_for(4), PERIOD, 4) == codes


def test_code_sampled_before_settling_is_not_taken():
    codes = [1023, 255, 0, 768]
    # sampled 0.25 us early, each sample falls 0.25 us into its level, before it settles
    with pytest.raises(MeasureError):
        overrange.code_of_each_level(codes, stamps_for(4, -0.25e-6), PERIOD, 4)


def test_missing_level_fails():
    with pytest.raises(MeasureError):
        overrange.code_of_each_level([1023, 255, 0], stamps_for(3), PERIOD, 4)
