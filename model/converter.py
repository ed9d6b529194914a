"""SAR converter behavioural model."""

import dataclasses
import math

import numpy as np

from model.linearity import (FULL_CODE, MeasurementError, Side, check_side, package_weights, reweight,
                             side_capacitance, step_sizes, transfer)
from model.measure import coherent_sndr_db

BOLTZMANN = 1.380649e-23
ALPHA = 1.85
BITS = 10
CLOCK_PERIOD = 1e-6
DECISIONS = 12
# Each conversion holds for 13 clocks from the switch opening to the last
# decision, which is the span over which the switch bench measures the droop.
HOLD_TIME = 13e-6
HELD_LEVELS = 9
SOURCE_RESISTANCE = 1e3

# near-Nyquist sine of the model's records
CONVERSIONS = 4096
CYCLES = 2039
RATE = 50e3
LEVEL_DBFS = -0.5


@dataclasses.dataclass
class Parameters:
    """Block figures at one corner, in SI units.

    p_side and n_side hold capacitances in farads with the top-plate
    parasitic. tau_fall and delay_fall give the settling of a high half
    pulled to 0, tau_rise and delay_rise that of a low half pulled to vref,
    both measured on the largest half.
    ron is the switch's on-resistance at each of ron_volts (the input level
    of one side). held_volts holds HELD_LEVELS differential inputs in rising
    order across full scale, and droop_volts[k] and injection_volts[k] are the
    differential hold droop in HOLD_TIME and the sampling offset at
    held_volts[k].
    """

    p_side: Side
    n_side: Side
    vref: float
    kelvin: float
    tau_fall: float
    tau_rise: float
    delay_fall: float
    delay_rise: float
    settle_time: float
    ron_volts: tuple
    ron: tuple
    held_volts: tuple
    droop_volts: tuple
    injection_volts: tuple
    comparator_noise: float
    comparator_offset: float = 0.0
    vcm: float = 0.6


# weights

def phi_nominal(alpha=ALPHA, decisions=DECISIONS, bits=BITS):
    """phi = (alpha^k - 1) / ((2^n - 1)(alpha - 1))."""
    return (alpha ** decisions - 1) / ((2 ** bits - 1) * (alpha - 1))


def phi_rounded(alpha=ALPHA, decisions=DECISIONS, bits=BITS):
    """phi with C0 of one unit and every weight rounded to whole units."""
    return sum(round(alpha ** index) for index in range(decisions)) / (2 ** bits - 1)


def phi_built(weights, alpha=ALPHA, bits=BITS):
    """phi of the array: its units over C0 (2^n - 1).

    C0 is the first weight of the geometric series whose k terms sum to the
    switched units.
    """
    switched = sum(weights[1:])
    first = switched * (alpha - 1) / (alpha ** len(weights) - 1)
    return sum(weights) / (first * (2 ** bits - 1))


def unit_volts(vref, units):
    """One unit in differential volts: vref / units."""
    return vref / units


def half_steps(parameters, weights, halves):
    """Each step's share from each half, in units: (P high, N low, N high, P low).

    The top plate of a side moves by units * C_half / C_side when its half
    steps by vref, so the top-plate parasitic attenuates every step.
    """
    p_side = check_side(parameters.p_side, halves, "P side")
    n_side = check_side(parameters.n_side, halves, "N side")
    units = sum(weights)
    p_total, n_total = side_capacitance(p_side), side_capacitance(n_side)
    indices = sorted(halves)
    p_high = np.array([units * p_side.high[index] / p_total for index in indices])
    n_low = np.array([units * n_side.low.get(index, 0.0) / n_total for index in indices])
    n_high = np.array([units * n_side.high[index] / n_total for index in indices])
    p_low = np.array([units * p_side.low.get(index, 0.0) / p_total for index in indices])
    return p_high, n_low, n_high, p_low


# sampling

def ktc_noise(capacitance, kelvin):
    """Differential sampled noise in volts rms: sqrt(2 kT / C), C a side."""
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def on_resistance(volts, parameters):
    """Switch on-resistance at one side's input level, interpolated on the measured staircase."""
    return np.interp(volts, parameters.ron_volts, parameters.ron)


def tracking_error(differential, slope, parameters):
    """Sampled minus true input in volts: -tau(v) dv/dt on each side.

    A side tracks through the source and the switch into its whole top
    plate, so tau = (Rs + Ron(v)) C_side, and Ron's change with the input
    level makes the error distort.
    """
    capacitances = side_capacitance(parameters.p_side), side_capacitance(parameters.n_side)
    level_p = parameters.vcm + differential / 2
    level_n = parameters.vcm - differential / 2
    tau_p = (SOURCE_RESISTANCE + on_resistance(level_p, parameters)) * capacitances[0]
    tau_n = (SOURCE_RESISTANCE + on_resistance(level_n, parameters)) * capacitances[1]
    return -(tau_p * slope / 2 + tau_n * slope / 2)


def check_holds(parameters):
    """Raise unless the hold figures hold HELD_LEVELS finite values a level, levels rising across full scale."""
    tables = {name: np.asarray(getattr(parameters, name), dtype=float)
              for name in ("held_volts", "injection_volts", "droop_volts")}
    for name, values in tables.items():
        if values.shape != (HELD_LEVELS,):
            raise MeasurementError(f"{name} holds {values.size} values, expected {HELD_LEVELS}")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds a value that is not a number: {values}")
    levels = tables["held_volts"]
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"held levels do not rise: {levels}")

    # a level range short of full scale would leave np.interp holding its end values
    if levels[0] > -0.999 * parameters.vref or levels[-1] < 0.999 * parameters.vref:
        raise MeasurementError(f"held levels {levels[0]:+.3f} to {levels[-1]:+.3f} V fall short of +-{parameters.vref} V")


def sampled(volts, slope, parameters):
    """Held differential input before kT/C noise: the input, its tracking error and the sampling offset."""
    check_holds(parameters)
    return volts + tracking_error(volts, slope, parameters) + injection(volts, parameters)


def injection(differential, parameters):
    """Sampling offset of the switch pair at a held input, interpolated."""
    return np.interp(differential, parameters.held_volts, parameters.injection_volts)


def droop(differential, elapsed, parameters):
    """Change of the held input after `elapsed` seconds of hold, linear in time."""
    return np.interp(differential, parameters.held_volts, parameters.droop_volts) * elapsed / HOLD_TIME


# DAC settling

def settling_residue(high_share, low_share, elapsed, parameters):
    """Part of a step not yet on the top plate: each half's share times exp(-(t - delay) / tau)."""
    high = math.exp(-max(0.0, elapsed - parameters.delay_fall) / parameters.tau_fall)
    low = math.exp(-max(0.0, elapsed - parameters.delay_rise) / parameters.tau_rise)
    return high_share * high + low_share * low


# comparator

def comparator(seen, parameters, offset_units, noise_units, rng):
    """Decision P > N on the seen residue, with offset and Gaussian noise in units."""
    noise = rng.standard_normal(seen.shape) * noise_units if noise_units > 0 else 0.0
    return seen + offset_units + noise >= 0


# conversion

def convert(volts, parameters, slope=None, rng=None, noise=True, decision_error=None, weights=None, halves=None):
    """Codes of held differential inputs in volts.

    slope is dv/dt of the differential input at each sampling instant (0 for
    DC). decision_error {decision: units} adds a settling error of the step
    before that decision, in the direction that the step moved, to the residue
    that the decision sees. With noise, kT/C and the comparator's noise are
    drawn from rng.
    """
    if weights is None:
        weights, halves = package_weights()
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    slope = np.zeros_like(volts) if slope is None else np.broadcast_to(np.asarray(slope, dtype=float), volts.shape)
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(slope)):
        raise MeasurementError("an input or its slope is not a number")
    if noise and rng is None:
        raise MeasurementError("a noisy conversion needs a seeded generator")
    units = sum(weights)
    unit = unit_volts(parameters.vref, units)
    p_high, n_low, n_high, p_low = half_steps(parameters, weights, halves)
    decision_error = decision_error or {}

    # sample
    held = sampled(volts, slope, parameters)
    if noise:
        sides = side_capacitance(parameters.p_side), side_capacitance(parameters.n_side)
        sampled_noise = ktc_noise(2 / (1 / sides[0] + 1 / sides[1]), parameters.kelvin)
        held = held + rng.standard_normal(held.shape) * sampled_noise
    residue = held / unit

    # decide and step, largest weight first
    offset_units = parameters.comparator_offset / unit
    noise_units = parameters.comparator_noise / unit if noise else 0.0
    steps = []
    taken = []
    for decision in range(1, DECISIONS + 1):
        elapsed_hold = (decision - 0.5) * CLOCK_PERIOD
        seen = residue + droop(held, elapsed_hold, parameters) / unit
        for age, (index, down) in enumerate(reversed(steps)):
            elapsed = parameters.settle_time + age * CLOCK_PERIOD
            moved_down = settling_residue(p_high[index], n_low[index], elapsed, parameters)
            moved_up = settling_residue(n_high[index], p_low[index], elapsed, parameters)
            seen = seen + np.where(down, moved_down, -moved_up)
        if decision in decision_error and steps:
            seen = seen + np.where(steps[-1][1], 1.0, -1.0) * decision_error[decision]
        high = comparator(seen, parameters, offset_units, noise_units, rng)
        taken.append(high)
        if decision < DECISIONS:
            index = len(p_high) - decision
            residue = residue - np.where(high, p_high[index] + n_low[index], -(n_high[index] + p_low[index]))
            steps.append((index, high))

    # re-weight as the logic does
    return reweight(np.array(taken[:-1]), weights)


def ideal_code(volts, vref, units=1025):
    """floor((x + 1025) / 2) held to 0..1023, x in units."""
    value = np.floor((np.asarray(volts, dtype=float) / unit_volts(vref, units) + units) / 2)
    return np.clip(value, 0, FULL_CODE).astype(int)


# sine record

def coherent_sine(conversions, cycles, amplitude, rate):
    """Input and its slope at each sampling instant of a coherent sine."""
    if math.gcd(conversions, cycles) != 1:
        raise MeasurementError(f"{cycles} cycles in {conversions} conversions share a factor, so codes repeat")
    phase = 2 * math.pi * cycles * np.arange(conversions) / conversions
    frequency = cycles * rate / conversions
    return amplitude * np.sin(phase), 2 * math.pi * frequency * amplitude * np.cos(phase)


def sine_input(full_scale):
    """The model's near-Nyquist record at LEVEL_DBFS of a full scale, with its slope."""
    return coherent_sine(CONVERSIONS, CYCLES, full_scale * 10 ** (LEVEL_DBFS / 20), RATE)


def static_codes(p_side, n_side, weights=None, halves=None):
    """Codes of the sine through the static transfer of two measured sides, with no noise, offset or settling."""
    if weights is None:
        weights, halves = package_weights()
    down, up = step_sizes(p_side, n_side, weights, halves)
    inputs, _ = sine_input(sum(weights))
    return transfer(inputs, down, up, weights)


def static_sndr_db(p_side, n_side, weights=None, halves=None):
    """SNDR of the sine through the measured sides' weights and quantisation alone."""
    return coherent_sndr_db(static_codes(p_side, n_side, weights, halves), CONVERSIONS, CYCLES)
