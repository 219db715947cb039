# ==============================================================================
# plot_convert.py : codes of the convert bench against the fitted sine
# ==============================================================================

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import measure  # noqa: E402
from bench.convert_run import INPUT_HZ  # noqa: E402


def main(table, picture, sample_hz=1e6):
    try:
        times, codes = np.loadtxt(table, ndmin=2).T
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {table}: {error}") from None
    ratio = INPUT_HZ / sample_hz
    amplitude, phase, offset, residual = measure.sine_fit(codes, ratio, times)
    fine = np.linspace(times.min(), times.max(), 2000)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=[3, 1])
    upper.plot(fine, offset + amplitude * np.cos(2 * math.pi * ratio * fine + phase), lw=0.8, label="fitted sine")
    upper.plot(times, codes, "o", ms=3, label="code")
    upper.set_ylabel("code")
    upper.legend(loc="upper right")
    sndr = measure.sndr_db(codes, ratio, times)
    upper.set_title(f"490 kHz at 1 MS/s, SNDR {sndr:.1f} dB (convert, tt, CDAC extracted)")
    lower.stem(times, residual)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("sampling instant (conversion periods)")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
