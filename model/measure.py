# ==============================================================================
# measure.py : sine fit, SNDR, DC error and code readout
# ==============================================================================

import math
import warnings

import numpy as np

FULL_SCALE_V = 1.6
LSB_V = FULL_SCALE_V / 1024
MID_CODE = 511.5


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tables written by ngspice
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: array} with 'time' first.

    wrdata writes a scale column before every vector, so a file of n vectors
    has 2 n columns.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    table = {"time": rows[:, 0]}
    for index, name in enumerate(names):
        table[name] = rows[:, 2 * index + 1]
    return table


def codes_at_strobes(table, bits, strobe="valid", threshold=0.6):
    """Codes read at the middle of each high pulse of the strobe.

    bits lists the vectors from the most significant bit down.
    """
    time, level = table["time"], table[strobe] > threshold
    rises = np.flatnonzero(~level[:-1] & level[1:]) + 1
    falls = np.flatnonzero(level[:-1] & ~level[1:]) + 1
    codes, stamps = [], []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        middle = (time[rise] + time[later[0]]) / 2
        code = 0
        for name in bits:
            value = np.interp(middle, time, table[name])
            if threshold * 0.5 < value < threshold * 1.5:
                raise MeasureError(f"{name} is at {value:.3f} V when read at {middle:.4e} s")
            code = 2 * code + int(value > threshold)
        codes.append(code)
        stamps.append(middle)
    return np.array(codes), np.array(stamps)


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

def sine_fit(samples, cycles_per_sample, times=None):
    """Three-parameter least-squares fit at a known frequency.

    times are the instants of the samples in sample periods (default: 0, 1,
    2 ...), so samples from more than one run can share one fit.
    Returns (amplitude, phase, offset, residual).
    """
    samples = np.asarray(samples, dtype=float)
    times = np.arange(len(samples), dtype=float) if times is None else np.asarray(times, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 or not np.all(np.isfinite(samples)):
        raise MeasureError("a sine fit needs at least four finite samples")
    if times.shape != samples.shape or not np.all(np.isfinite(times)) or len(np.unique(times)) < len(times):
        raise MeasureError("a sine fit needs one distinct finite time for each sample")
    angle = 2 * math.pi * cycles_per_sample * times
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ np.array([a, b, offset])
    return math.hypot(a, b), math.atan2(-b, a), offset, residual


def sndr_db(samples, cycles_per_sample, times=None):
    """Fitted sine power over the power of what the fit leaves."""
    amplitude, _, _, residual = sine_fit(samples, cycles_per_sample, times)
    noise = np.mean(residual ** 2)
    if noise <= 1e-24 * amplitude ** 2:
        raise MeasureError("the samples lie exactly on a sine, so SNDR is undefined")
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def worst_error(samples, cycles_per_sample, times=None):
    """Largest distance of a sample from the fitted sine."""
    return float(np.max(np.abs(sine_fit(samples, cycles_per_sample, times)[3])))


# ------------------------------------------------------------------------------
# DC levels
# ------------------------------------------------------------------------------

def dc_errors(levels_v, codes, zero_code):
    """Error of each code against the ideal, after removing the mid-scale offset.

    levels_v are differential inputs in volts, zero_code is the code at 0 V.
    Returns (offset_lsb, errors_lsb).
    """
    levels_v, codes = np.asarray(levels_v, dtype=float), np.asarray(codes, dtype=float)
    if len(levels_v) != len(codes) or not len(codes):
        raise MeasureError("each DC level needs exactly one code")
    offset = zero_code - MID_CODE
    ideal = levels_v / LSB_V + MID_CODE
    return offset, codes - ideal - offset


def worst_of(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])
