# ==============================================================================
# test_measure.py : unit tests of the measurement code
# ==============================================================================

import math

import numpy as np
import pytest

from model import measure

RATIO = 490e3 / 1e6


def sine(count, amplitude=300.0, offset=512.0, phase=0.4):
    n = np.arange(count)
    return offset + amplitude * np.cos(2 * math.pi * RATIO * n + phase)


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

def test_fit_returns_known_sine():
    amplitude, phase, offset, residual = measure.sine_fit(sine(32), RATIO)
    assert amplitude == pytest.approx(300.0, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert offset == pytest.approx(512.0, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-9


def test_sndr_of_known_noise():
    noise = np.random.default_rng(7).normal(0.0, 1.0, 4096)
    expected = 10 * math.log10(300.0 ** 2 / 2)
    assert measure.sndr_db(sine(4096) + noise, RATIO) == pytest.approx(expected, abs=0.2)
    # twice the noise power is 3 dB down
    assert measure.sndr_db(sine(4096) + math.sqrt(2) * noise, RATIO) == pytest.approx(expected - 3.01, abs=0.2)


def test_ideal_ten_bit_converter():
    # 0.49 repeats every 100 samples, so an incommensurate ratio spreads the
    # quantization error evenly
    ratio = 0.4877123
    amplitude = 512 * 10 ** (-0.5 / 20)
    n = np.arange(8192)
    codes = np.floor(512.0 + amplitude * np.cos(2 * math.pi * ratio * n + 0.123))
    assert measure.sndr_db(codes, ratio) == pytest.approx(61.5, abs=0.3)


@pytest.mark.parametrize("spike", [5.0, -5.0])
def test_worst_error_finds_spike_of_either_sign(spike):
    samples = sine(64)
    samples[17] += spike
    assert measure.worst_error(samples, RATIO) == pytest.approx(abs(spike), rel=0.1)


@pytest.mark.parametrize("bad", [[], [1.0, 2.0, 3.0], [1.0, math.nan, 3.0, 4.0, 5.0]])
def test_fit_refuses_bad_samples(bad):
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(bad, RATIO)


def test_fit_of_two_runs_with_a_gap():
    # samples 0..15 and 40..55 of one sine, as two runs would give them
    times = np.concatenate([np.arange(16), 40 + np.arange(16)]).astype(float)
    samples = 512.0 + 300.0 * np.cos(2 * math.pi * RATIO * times + 0.4)
    amplitude, phase, offset, residual = measure.sine_fit(samples, RATIO, times)
    assert amplitude == pytest.approx(300.0, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-9
    # the second run read on the wrong times no longer fits
    assert measure.worst_error(samples, RATIO, np.arange(32.0)) > 100


@pytest.mark.parametrize("times", [np.arange(31.0), np.zeros(32), np.full(32, math.nan)])
def test_fit_refuses_bad_times(times):
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(sine(32), RATIO, times)


def test_exact_sine_has_no_sndr():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(sine(32), RATIO)


# ------------------------------------------------------------------------------
# Code readout
# ------------------------------------------------------------------------------

def table_of(codes, vdd=1.2, step=1e-9, period=1000):
    """A strobe high for the middle third of each period, bits held across it."""
    count = period * len(codes)
    time = np.arange(count) * step
    valid = np.zeros(count)
    bits = {f"q{bit}": np.zeros(count) for bit in range(10)}
    for index, code in enumerate(codes):
        start = index * period
        valid[start + period // 3:start + 2 * period // 3] = vdd
        for bit in range(10):
            bits[f"q{bit}"][start:start + period] = vdd * ((code >> bit) & 1)
    return {"time": time, "valid": valid, **bits}


def test_codes_read_most_significant_first():
    names = [f"q{bit}" for bit in range(9, -1, -1)]
    codes, stamps = measure.codes_at_strobes(table_of([513, 2, 1023]), names)
    assert list(codes) == [513, 2, 1023]
    assert stamps[0] == pytest.approx(0.5e-6, rel=0.01)
    # the other order reads other codes
    reversed_codes, _ = measure.codes_at_strobes(table_of([513, 2]), names[::-1])
    assert list(reversed_codes) == [513, 256]


def test_code_read_mid_swing_fails():
    table = table_of([5])
    table["q0"][:] = 0.6
    with pytest.raises(measure.MeasureError):
        measure.codes_at_strobes(table, [f"q{bit}" for bit in range(9, -1, -1)])


def test_wrdata_reading(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("0 1.2 0 0.0\n1e-9 0.0 1e-9 1.2\n")
    table = measure.read_wrdata(path, ["valid", "q0"])
    assert list(table["valid"]) == [1.2, 0.0]
    assert list(table["q0"]) == [0.0, 1.2]


@pytest.mark.parametrize("text", ["", "0 1.2 0\n1 0 1\n", "0 1.2 0 x\n1 0 1 1\n", "0 nan 0 0\n1 0 1 1\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["valid", "q0"])


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.data", ["valid"])


# ------------------------------------------------------------------------------
# DC levels
# ------------------------------------------------------------------------------

def test_dc_errors_of_a_ramp_with_offset():
    levels = np.linspace(-0.7, 0.7, 8)
    ideal = levels / measure.LSB_V + measure.MID_CODE
    codes = np.round(ideal + 3)
    offset, errors = measure.dc_errors(levels, codes, zero_code=measure.MID_CODE + 3)
    assert offset == pytest.approx(3.0)
    assert np.max(np.abs(errors)) <= 0.5 + 1e-9
    # a gain error shows at the ends, with the sign of the gain error
    offset, errors = measure.dc_errors(levels, np.round(ideal * 1.01 - 0.01 * measure.MID_CODE), measure.MID_CODE)
    assert errors[-1] == pytest.approx(0.01 * 0.7 / measure.LSB_V, abs=0.5)
    assert errors[0] == pytest.approx(-0.01 * 0.7 / measure.LSB_V, abs=0.5)


def test_one_lsb_is_1_5625_mv():
    assert measure.LSB_V == pytest.approx(1.5625e-3)


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.5], -3.0), ([0.5, 2.0], 2.0), ([2.0, 0.5], 2.0)])
def test_worst_of_keeps_sign_in_either_order(values, worst):
    assert measure.worst_of(values) == worst


def test_dc_errors_refuse_unequal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.dc_errors([0.1, 0.2], [1], 512)
