#!/usr/bin/env python3
"""Datasheet plots from sign-off run folders."""

import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import linearity  # noqa: E402
from model.measure import coherent_sndr_db  # noqa: E402

MODEL_CYCLES = 2039

spec = importlib.util.spec_from_file_location("dac_lin", ROOT / "benches" / "dac_lin.py")
dac_lin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_lin)


def linearity_plot(folder, output, label):
    """Transfer, DNL and INL of one array sample from its dac_lin run."""
    weights, halves = linearity.package_weights()
    _, names = dac_lin.converter_deck("header", "netlist")
    values = dac_lin.read_values((Path(folder) / "dac_lin.log").read_text(), names)
    p_side, n_side = (dac_lin.side_of(values, side, halves) for side in dac_lin.SIDES)
    print(f"read the capacitances of {folder}")

    # sweep the static transfer
    down, up = linearity.step_sizes(p_side, n_side, weights, halves)
    inputs = linearity.sweep()
    codes = linearity.transfer(inputs, down, up, weights)
    step = 1 / linearity.SWEEP_RESOLUTION
    counts = linearity.code_counts(codes)
    edges = linearity.transitions(counts, inputs[0] - step / 2, step)
    lsb = linearity.endpoint_lsb(edges)
    dnl = linearity.dnl(counts, step, lsb)
    inl = linearity.inl(edges, lsb)

    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.2))
    volts = inputs * 0.8 / 1025
    top.plot(volts, codes, linewidth=1)
    top.set_xlabel("differential input (V)")
    top.set_ylabel("code")
    top.grid(alpha=0.3)
    middle.plot(np.arange(1, 1023), dnl, linewidth=0.8)
    middle.set_ylabel(f"DNL (LSB), worst {np.abs(dnl).max():.3f}")
    middle.set_ylim(-0.6, 0.6)
    middle.grid(alpha=0.3)
    bottom.plot(np.arange(1, 1024), inl, linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel(f"INL (LSB), worst {np.abs(inl).max():.3f}")
    bottom.set_ylim(-1, 1)
    bottom.grid(alpha=0.3)
    top.set_title(label)
    fig.tight_layout()
    fig.savefig(output, dpi=72)
    print(f"wrote {output}")


def spectrum_plot(codes_file, output, cycles, rate_khz, label):
    """Spectrum of a coherent code record."""
    codes = np.loadtxt(codes_file)
    figure = coherent_sndr_db(codes, codes.size, cycles)
    print(f"read {codes.size} codes from {codes_file}, SNDR {figure:.2f} dB")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (1024 / 2) ** 2 * codes.size ** 2 / 4
    decibels = 10 * np.log10(np.maximum(spectrum, 1e-12) / full_scale)
    frequency = np.arange(spectrum.size) * rate_khz / codes.size

    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"{label}, SNDR {figure:.1f} dB")
    fig.tight_layout()
    fig.savefig(output, dpi=72)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "linearity":
        linearity_plot(sys.argv[2], sys.argv[3], sys.argv[4])
    elif len(sys.argv) == 5 and sys.argv[1] == "spectrum":
        spectrum_plot(sys.argv[2], sys.argv[3], MODEL_CYCLES, 50.0, sys.argv[4])
    else:
        sys.exit("usage: plot_datasheet.py linearity RUN_FOLDER OUT.png TITLE | spectrum MODEL_CODES.csv OUT.png TITLE")
