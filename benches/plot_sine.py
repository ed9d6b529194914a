#!/usr/bin/env python3
"""Plot a sine record's codes and spectrum."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import sndr_db  # noqa: E402


def main(folder, output):
    codes = np.loadtxt(Path(folder) / "codes.csv")
    print(f"read {codes.size} codes from {folder}")
    figure = sndr_db(codes)

    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (1024 / 2) ** 2 * codes.size ** 2 / 4
    decibels = 10 * np.log10(np.maximum(spectrum, 1e-12) / full_scale)
    frequency = np.arange(spectrum.size) * 50.0 / codes.size

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    top.plot(np.arange(codes.size), codes, "o", markersize=4)
    top.set_xlabel("conversion")
    top.set_ylabel("code")
    top.set_ylim(0, 1023)
    top.grid(alpha=0.3)
    bottom.stem(frequency[1:], decibels[1:], basefmt=" ", bottom=-100)
    bottom.set_xlabel("frequency (kHz)")
    bottom.set_ylabel("power (dBFS)")
    bottom.set_ylim(-100, 5)
    bottom.grid(alpha=0.3)
    top.set_title(f"top_sine at tt, extracted array, {codes.size} conversions, SNDR {figure:.1f} dB")
    fig.tight_layout()
    fig.savefig(output, dpi=80)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
