# ==============================================================================
# test_offset_comparator.py : trip points of the lone comparator's ramp
# ==============================================================================

import numpy as np
import pytest

from bench import offset_comparator_post as post
from model import measure


def ramp_table(offset_mv, hysteresis_mv, swing_mv=1.0, legs=20):
    """Samples once a period of an ideal comparator on a rising then falling ramp.

    Each rising decision is high above -offset + hysteresis/2, each falling
    one stays high down to -offset - hysteresis/2.
    """
    points = [(0, -swing_mv), (1, -swing_mv), (1 + legs, swing_mv), (2 + legs, swing_mv), (2 + 2 * legs, -swing_mv)]
    count = 3 + 2 * legs
    times = np.arange(count + 1)
    level = np.interp(times, *zip(*points)) * 1e-3
    comp = np.zeros(count + 1)
    up = -offset_mv * 1e-3 + hysteresis_mv * 0.5e-3
    down = -offset_mv * 1e-3 - hysteresis_mv * 0.5e-3
    state = False
    for index in range(1, count + 1):
        decided = (level[index] + level[index - 1]) / 2
        rising = index <= 2 + legs
        state = decided > (up if rising else down)
        comp[index] = 1.2 if state else 0.0
    return {"time": times / 14e6, "comp": comp, "diff": level, "high": np.full(count + 1, 1.2)}


@pytest.mark.parametrize("offset", [0.43, -0.61])
def test_offset_sign_and_size(offset):
    found, hysteresis = post.offset_and_hysteresis(ramp_table(offset, 0.0))
    assert found * 1e3 == pytest.approx(offset, abs=0.05)
    assert hysteresis == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("hysteresis", [0.4, -0.3])
def test_hysteresis_is_rising_less_falling(hysteresis):
    found_offset, found = post.offset_and_hysteresis(ramp_table(0.2, hysteresis))
    assert found * 1e3 == pytest.approx(hysteresis, abs=0.1)
    assert found_offset * 1e3 == pytest.approx(0.2, abs=0.05)


def test_trip_outside_the_ramp_fails():
    with pytest.raises(measure.MeasureError):
        post.offset_and_hysteresis(ramp_table(1.5, 0.0))


def test_chatter_fails():
    table = ramp_table(0.0, 0.0)
    table["comp"][15] = 1.2 - table["comp"][15]
    with pytest.raises(measure.MeasureError):
        post.offset_and_hysteresis(table)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "offset_comparator.data").write_text("0 1.2 0 0.001\n1e-7 0 1e-7 0.002\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "offset_comparator.data", post.COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "offset_comparator.data", post.COLUMNS)
