"""DAC linearity from measured array capacitances."""

import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FULL_CODE = 1023

# The sweep runs to 1100 units either side, a little beyond full scale (1025
# units) with room for a few percent of top-plate attenuation. Its grid of
# 1/256 unit places every code edge within 1/512 LSB, against codes about 2
# units wide, and resolves any reversal wider than the grid. The grid is offset
# by half its step, so that no point lies on an ideal code edge, where a
# rounding residue would decide the tie.
SWEEP_LIMIT = 1100
SWEEP_RESOLUTION = 256


class MeasurementError(ValueError):
    """A measurement that is missing, garbled or out of range."""


@dataclasses.dataclass
class Side:
    """Capacitances of one array side, all in one unit (farads or units).

    high[i] is the half on bh[i] (i = 1..11), low[i] the half on bl[i] for
    each weight with a low half. parasitic is the top-plate capacitance that
    no bottom plate takes.
    """

    high: dict
    low: dict
    termination: float
    parasitic: float


def package_weights(package=ROOT / "rtl" / "sar_pkg.sv"):
    """Weights w0..w11 and halves {i: (high, low)} from the logic's package."""
    spec = importlib.util.spec_from_file_location("gen_dac_array", ROOT / "xschem" / "gen_dac_array.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator.read_weights(package)


def _value(number, what):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is {number!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{what} is {number}")
    if number < 0:
        raise MeasurementError(f"{what} is negative ({number:g})")
    return number


def check_side(side, halves, name="side"):
    """Return the side with its values as floats, or raise on any missing, extra or bad value."""
    high_keys = sorted(halves)
    low_keys = sorted(index for index, (_, low) in halves.items() if low)
    for label, table, keys in (("high", side.high, high_keys), ("low", side.low, low_keys)):
        if not isinstance(table, dict) or sorted(table) != keys:
            found = sorted(table) if isinstance(table, dict) else table
            raise MeasurementError(f"{name}: {label} halves {found}, expected indices {keys}")
    high = {index: _value(side.high[index], f"{name} high half {index}") for index in high_keys}
    low = {index: _value(side.low[index], f"{name} low half {index}") for index in low_keys}
    termination = _value(side.termination, f"{name} termination")
    if 0 in high.values() or 0 in low.values() or termination == 0:
        raise MeasurementError(f"{name}: a half or the termination measures 0")
    parasitic = _value(side.parasitic, f"{name} parasitic")
    return Side(high, low, termination, parasitic)


def side_capacitance(side):
    """C_side: every unit of the side and its top-plate parasitic."""
    return sum(side.high.values()) + sum(side.low.values()) + side.termination + side.parasitic


def half_step(half, total, units):
    """Top-plate move of a half stepping by vref, in units of vref/units differential."""
    return units * half / total


def step_sizes(p_side, n_side, weights, halves):
    """Both directions of each step i = 1..11, in units of vref/1025 differential.

    down[i - 1] is taken after P > N (P high half to 0, N low half to vref),
    up[i - 1] after P < N (N high half to 0, P low half to vref).
    """
    p_side = check_side(p_side, halves, "P side")
    n_side = check_side(n_side, halves, "N side")
    units = sum(weights)
    p_total, n_total = side_capacitance(p_side), side_capacitance(n_side)
    down, up = [], []
    for index in sorted(halves):
        down.append(half_step(p_side.high[index], p_total, units) + half_step(n_side.low.get(index, 0.0), n_total, units))
        up.append(half_step(n_side.high[index], n_total, units) + half_step(p_side.low.get(index, 0.0), p_total, units))
    return np.array(down), np.array(up)


def ideal_steps(weights):
    switched = np.array(weights[1:], dtype=float)
    return switched.copy(), switched.copy()


def decisions(inputs, down, up):
    """Decisions 1..11 for inputs in units, as rows of booleans (decision 1 first).

    A residue of exactly 0 counts as P > N, as in the logic's check.
    """
    residue = np.array(inputs, dtype=float)
    taken = []
    for index in range(len(down) - 1, -1, -1):
        high = residue >= 0
        taken.append(high)
        residue = np.where(high, residue - down[index], residue + up[index])
    return np.array(taken)


def reweight(taken, weights):
    """Code = sum over j of d_j * w(12 - j), held at 1023."""
    order = np.array(weights[1:][::-1], dtype=np.int64)
    codes = order @ taken.astype(np.int64)
    return np.minimum(codes, FULL_CODE)


def transfer(inputs, down, up, weights):
    return reweight(decisions(inputs, down, up), weights)


def sweep(limit=SWEEP_LIMIT, resolution=SWEEP_RESOLUTION):
    """Inputs in units on a grid of 1/resolution unit, half a step off the integers, exact in binary."""
    return (np.arange(-limit * resolution, limit * resolution) + 0.5) / resolution


def code_edges(inputs, codes):
    """Midpoints between grid points where the code changes, with the codes either side."""
    changed = np.flatnonzero(np.diff(codes))
    return (inputs[changed] + inputs[changed + 1]) / 2, codes[changed], codes[changed + 1]


def code_counts(codes):
    return np.bincount(codes, minlength=FULL_CODE + 1)


def transitions(counts, start, step):
    """T_k, k = 0..1023: the input where code k begins, from the cumulative histogram."""
    return start + step * np.concatenate(([0], np.cumsum(counts)[:-1]))


def endpoint_lsb(edges):
    """End-point LSB: the span from T_1 to T_1023 over 1022 codes."""
    return (edges[FULL_CODE] - edges[1]) / (FULL_CODE - 1)


def dnl(counts, step, lsb):
    """DNL of codes 1..1022 in LSB."""
    return counts[1:FULL_CODE] * step / lsb - 1


def inl(edges, lsb):
    """End-point INL of transitions 1..1023 in LSB."""
    index = np.arange(1, FULL_CODE + 1)
    return (edges[1:] - edges[1]) / lsb - (index - 1)


def reversals(codes):
    """Code edges where the code falls as the input rises."""
    return int(np.count_nonzero(np.diff(codes) < 0))


def missing_codes(counts):
    return int(np.count_nonzero(counts == 0))


def weight_error(down, up, weights):
    """Largest error in units of either direction of a step against its ideal weight."""
    ideal = np.array(weights[1:], dtype=float)
    return float(max(np.abs(down - ideal).max(), np.abs(up - ideal).max()))


def parasitic_share(side):
    """Top-plate parasitic in percent of the side's switched capacitance (the termination is not switched)."""
    return 100 * side.parasitic / (sum(side.high.values()) + sum(side.low.values()))


def linearity_of_steps(down, up, weights, limit=SWEEP_LIMIT, resolution=SWEEP_RESOLUTION):
    """Figures of the static transfer for given step sizes in units."""
    down, up = np.asarray(down, dtype=float), np.asarray(up, dtype=float)
    if down.shape != (len(weights) - 1,) or up.shape != down.shape:
        raise MeasurementError(f"expected {len(weights) - 1} steps each way, got {down.shape} and {up.shape}")
    if not (np.all(np.isfinite(down)) and np.all(np.isfinite(up))) or np.any(down <= 0) or np.any(up <= 0):
        raise MeasurementError("a step size is not a positive number")

    # sweep and histogram
    inputs = sweep(limit, resolution)
    codes = transfer(inputs, down, up, weights)
    if codes[0] != 0 or codes[-1] != FULL_CODE:
        raise MeasurementError(f"the sweep over +-{limit} units reads {codes[0]} to {codes[-1]}, not 0 to {FULL_CODE}")
    step = 1 / resolution
    counts = code_counts(codes)
    edges = transitions(counts, inputs[0] - step / 2, step)
    lsb = endpoint_lsb(edges)

    # reversals count as a DNL of at least 1 LSB
    falls = reversals(codes)
    worst_dnl = float(np.abs(dnl(counts, step, lsb)).max())
    if falls:
        worst_dnl = max(worst_dnl, 1.0)
    return {
        "dnl_lsb": worst_dnl,
        "inl_lsb": float(np.abs(inl(edges, lsb)).max()),
        "reversals": falls,
        "missing_codes": missing_codes(counts),
        "weight_error_units": weight_error(down, up, weights),
        "lsb_units": float(lsb),
    }


def linearity(p_side, n_side, weights=None, halves=None):
    """Figures of the converter on measured capacitances of both sides."""
    if weights is None:
        weights, halves = package_weights()
    down, up = step_sizes(p_side, n_side, weights, halves)
    figures = linearity_of_steps(down, up, weights)

    # weigh the steps without the parasitic, so the attenuation is no weight error
    bare = [dataclasses.replace(check_side(side, halves), parasitic=0.0) for side in (p_side, n_side)]
    figures["weight_error_units"] = weight_error(*step_sizes(*bare, weights, halves), weights)
    figures["parasitic_pct"] = max(parasitic_share(check_side(side, halves)) for side in (p_side, n_side))
    return figures
