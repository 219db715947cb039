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
from model.convert_post import BITS, CONVERSIONS, INPUT_HZ  # noqa: E402


def main(data, picture, sample_hz=1e6):
    table = measure.read_wrdata(data, ["valid", "cal_done", *BITS])
    codes, _ = measure.codes_at_strobes(table, BITS)
    codes = codes[-CONVERSIONS:]
    ratio = INPUT_HZ / sample_hz
    amplitude, phase, offset, residual = measure.sine_fit(codes, ratio)
    fine = np.linspace(0, len(codes) - 1, 2000)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=[3, 1])
    upper.plot(fine, offset + amplitude * np.cos(2 * math.pi * ratio * fine + phase), lw=0.8, label="fitted sine")
    upper.plot(codes, "o", ms=3, label="code")
    upper.set_ylabel("code")
    upper.legend(loc="upper right")
    upper.set_title(f"490 kHz at 1 MS/s, SNDR {measure.sndr_db(codes, ratio):.1f} dB (schematic, tt)")
    lower.stem(residual)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("conversion")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
