# ==============================================================================
# test_trim_leakage.py : drift fit of the floating trim plates
# ==============================================================================

import numpy as np
import pytest

from bench import trim_leakage
from model.measure import MeasureError


def synthetic(rate_v_s, ratio=0.9):
    time = np.linspace(0, 0.6e-6, 200)
    y = 0.6 + 0.05 * np.sign(np.sin(2 * np.pi * time / 0.14e-6))
    return time, y, 0.1 + ratio * y + rate_v_s * time


@pytest.mark.parametrize("rate", [2e3, -2e3, 0.0])
def test_drift_fit_recovers_ratio_and_rate(rate):
    time, y, plate = synthetic(rate)
    ratio, found = trim_leakage.drift_fit(time, y, plate)
    assert ratio == pytest.approx(0.9, abs=1e-6)
    assert found == pytest.approx(rate, abs=1e-3)


def test_leakage_lsb_scales_with_the_plate():
    # 32 Ct of 14.9 fF drifting 1 mV moves 32 * 14.9 / 38.3 / 800 LSB
    assert trim_leakage.leakage_lsb(1e3, 1e-6, 5) == pytest.approx(32 * 14.9 / 38.3 / 800)
    assert trim_leakage.leakage_lsb(1e3, 1e-6, 0) == pytest.approx(14.9 / 38.3 / 800)
    assert trim_leakage.leakage_lsb(-1e3, 1e-6, 0) < 0


def test_too_few_points_fail():
    time, y, plate = synthetic(0.0)
    with pytest.raises(MeasureError):
        trim_leakage.drift_fit(time[:5], y[:5], plate[:5])
