# ==============================================================================
# test_midscale.py : level, code picking and error of the mid-scale bench
# ==============================================================================

import re

import numpy as np
import pytest

from bench import midscale
from bench.decks import TRIM_BITS
from model import measure
from model.measure import LSB_V, MeasureError


def test_level_is_half_an_lsb_above_mid_scale():
    text = midscale.stimulus()
    high = float(re.search(r"^vinp inp_src 0 (\S+)$", text, re.M).group(1))
    low = float(re.search(r"^vinn inn_src 0 (\S+)$", text, re.M).group(1))
    assert (high - low) / LSB_V == pytest.approx(0.5, abs=1e-3)
    assert (high + low) / 2 == pytest.approx(0.6)


def test_converter_line_has_every_trim_input_low():
    line = [row for row in midscale.stimulus().splitlines() if row.startswith("xadc")][0]
    assert line.split()[7:8 + TRIM_BITS] == ["low"] * (TRIM_BITS + 1)


def test_calibration_end_is_the_first_rise():
    table = {"time": np.array([0.0, 1.0, 2.0, 3.0, 4.0]), "cal_done": np.array([0.0, 0.0, 1.2, 1.2, 1.2])}
    assert midscale.calibration_end(table) == 2.0


def test_cal_done_that_never_rises_fails():
    table = {"time": np.array([0.0, 1.0]), "cal_done": np.array([0.0, 0.0])}
    with pytest.raises(MeasureError):
        midscale.calibration_end(table)


def test_codes_during_calibration_are_left_out():
    codes = midscale.codes_after([100, 512, 513], [1.0, 3.0, 4.0], 2.0)
    assert list(codes) == [512, 513]


def test_too_few_conversions_fail():
    with pytest.raises(MeasureError):
        midscale.codes_after([512, 512], [1.0, 3.0], 2.0)


@pytest.mark.parametrize("codes, error", [
    ([512, 512], 0.0),
    ([512, 514], 2.0),
    ([514, 512], 2.0),
    ([510, 513], -2.0),
    ([513, 510], -2.0),
    ([1024 // 2 - 256, 512], -256.0),
])
def test_error_keeps_the_sign_of_the_worst(codes, error):
    assert midscale.error_lsb(codes) == error


def test_no_codes_fail():
    with pytest.raises(MeasureError):
        midscale.error_lsb([])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "midscale.data"
    path.write_text("0 0 0\n1 1 nan\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["valid", "cal_done"])
