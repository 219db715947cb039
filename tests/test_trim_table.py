# ==============================================================================
# test_trim_table.py : the controller's trim table and the fit in E
# ==============================================================================

import numpy as np
import pytest

from model import trim_table
from model.measure import MeasureError


def linear_table(step=0.25, centre=31.5):
    return step * (np.arange(trim_table.CODES) - centre)


def write(tmp_path, errors, extra=""):
    path = tmp_path / "table.txt"
    path.write_text("# test table\n" + "".join(f"{code} {value:.6f}\n" for code, value in enumerate(errors)) + extra)
    return path


def test_read_table_round_trip(tmp_path):
    errors = linear_table()
    assert trim_table.read_table(write(tmp_path, errors)) == pytest.approx(errors, abs=1e-6)


@pytest.mark.parametrize("text", ["", "0 1.0\n", "0 x\n", "0 1.0 2.0\n", "64 1.0\n"])
def test_read_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        trim_table.read_table(path)


def test_read_table_rejects_missing_and_falling(tmp_path):
    with pytest.raises(MeasureError):
        trim_table.read_table(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        trim_table.read_table(write(tmp_path, -linear_table()))


def test_pair_sums_hold_midpoints_and_extrapolate():
    errors = linear_table()
    sums = trim_table.pair_sums(errors)
    # E(0) = -7.875 LSB and E(1) = -7.625 LSB, so P(0) = -15.5 LSB = -992 units
    assert sums[0] == -992
    # E(64) extrapolated from the last step: 8.125 LSB, P(63) = 16.0 LSB
    assert sums[63] == 1024


def test_fit_without_offset_is_the_search_code():
    errors = linear_table()
    # both searches end on t, so the mean is the middle of t and t + 1, a tie,
    # which goes to the higher code
    assert trim_table.fit(errors, 20, 20) == 21


def test_fit_averages_in_e_not_in_code():
    # steps of 0.5 LSB below code 32 and 0.1 LSB above
    steps = np.where(np.arange(trim_table.CODES - 1) < 32, 0.5, 0.1)
    errors = np.concatenate([[0.0], np.cumsum(steps)])
    errors -= errors[32]
    # midpoints -2.25 (t 27) and +0.45 (t 36): mean -0.9 LSB, nearest E is
    # -1.0 at code 30; the mean of the codes would give 32
    assert trim_table.fit(errors, 27, 36) == 30
    assert trim_table.fit(errors, 36, 27) == 30


def test_fit_moves_with_offset_sign():
    errors = linear_table()
    # an offset of +1 LSB moves the first search down 4 codes and the second up 4
    assert trim_table.fit(errors, 16, 24) == trim_table.fit(errors, 20, 20)
    assert trim_table.fit(errors, 12, 24) == 19


def test_rtl_holds_the_committed_table():
    assert trim_table.main(["--check"]) == 0


def test_rtl_check_fails_on_another_table(tmp_path):
    path = write(tmp_path, linear_table(step=0.3))
    assert trim_table.main(["--check", "--table", str(path)]) == 1
