# ==============================================================================
# plot_model.py : INL, DNL and spectrum of the model's worst draws
# ==============================================================================

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.linearity import CODES  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
        header = Path(path).read_text().splitlines()[0]
    except (OSError, ValueError, IndexError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != columns or len(table) < 16:
        raise MeasureError(f"{path} holds {table.shape} values, {columns} columns expected")
    return table, header


def linearity(path, picture, title):
    table, _ = read_table(path, 3)
    if len(table) != CODES - 1:
        raise MeasureError(f"{path} holds {len(table)} transitions, {CODES - 1} expected")
    transition, inl, dnl = table.T
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    upper.plot(transition, inl, lw=0.7)
    upper.set_ylabel("INL (LSB)")
    upper.set_title(f"{title}, worst INL {np.max(np.abs(inl)):.2f} LSB", fontsize=10)
    lower.plot(transition[:-1] + 1, dnl[:-1], lw=0.7)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def spectrum(path, picture, title):
    table, header = read_table(path, 2)
    found = re.search(r"signal_bin=(\d+)", header)
    if not found:
        raise MeasureError(f"{path} names no signal bin")
    signal = int(found.group(1))
    bins, power = table.T
    samples = 2 * (len(bins) - 1)
    if not 0 < signal < len(bins) or not np.all(power >= 0):
        raise MeasureError(f"{path} holds a garbled spectrum")
    full_scale = (CODES / 2) ** 2 / 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(bins[1:] / samples, level[1:], lw=0.6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (of the sample rate)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"{title}, {samples} samples", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def main(folder, output, label):
    folder, output = Path(folder), Path(output)
    linearity(folder / "model_inl.txt", output / "model_inl.png", f"Model, worst of 100 draws ({label})")
    spectrum(folder / "model_spectrum.txt", output / "model_spectrum.png", f"Model, 490 kHz at -0.5 dBFS ({label})")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (MeasureError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
