"""Behavioural model and its block measurements"""

import dataclasses
import math

import numpy as np
import pytest

from model import blocks, converter
from model.converter import Parameters, convert, ideal_code
from model.linearity import MeasurementError, Side, package_weights
from model.measure import RecordError, coherent_sndr_db

WEIGHTS, HALVES = package_weights()
VREF = 0.8
LSB = 2 * VREF / 1025
UNIT = 3.9e-15


def side(parasitic_units=0.0, scale=1.0, halves=HALVES):
    return Side({index: high * UNIT * scale for index, (high, _) in halves.items()},
                {index: low * UNIT * scale for index, (_, low) in halves.items() if low},
                WEIGHTS[0] * UNIT * scale, parasitic_units * UNIT)


def ideal(**changes):
    """Parameters of a converter with settled steps, an ideal switch and no noise."""
    parameters = Parameters(p_side=side(), n_side=side(), vref=VREF, kelvin=300.0, tau_fall=5e-9, tau_rise=5e-9,
                            delay_fall=0.0, delay_rise=0.0, settle_time=0.5e-6, ron_volts=(0.2, 1.0), ron=(150.0, 150.0),
                            held_volts=(-0.8, 0.8), droop_volts=(0.0, 0.0), injection_volts=(0.0, 0.0),
                            comparator_noise=0.0)
    return dataclasses.replace(parameters, **changes)


def ramp():
    """Inputs 1/16 unit apart over full scale and beyond, off the code edges."""
    return (np.arange(-1100 * 16, 1100 * 16) + 0.5) / 16 * VREF / 1025


def sine_sndr(parameters, seed=1):
    amplitude = VREF * 10 ** (-0.5 / 20)
    volts, slope = converter.coherent_sine(4096, 2039, amplitude, 50e3)
    codes = convert(volts, parameters, slope=slope, rng=np.random.default_rng(seed))
    return coherent_sndr_db(codes, 4096, 2039)


# known ramp

def test_ideal_ramp_gives_the_binary_staircase():
    print("ramp through the ideal model")
    volts = ramp()
    codes = convert(volts, ideal(), noise=False)
    assert np.array_equal(codes, ideal_code(volts, VREF))
    assert codes[0] == 0 and codes[-1] == 1023
    assert ideal_code(0.7, VREF) == 960 and ideal_code(-0.7, VREF) == 64


def test_sign_of_the_input():
    codes = convert([-0.5, 0.5], ideal(), noise=False)
    assert codes[0] == 192 and codes[1] == 832


def test_attenuation_moves_the_range_ends_by_the_hand_figure():
    # 16 units of top-plate parasitic scale every step by 1025 / 1041, so the
    # last transition (ideal at 1021 units) comes at 1021 x 1025 / 1041 = 1005.31
    # units, 15.69 units (7.8 LSB) early, and the first one (ideal at -1023) as
    # far late.
    parameters = ideal(p_side=side(16.0), n_side=side(16.0))
    unit = VREF / 1025
    last = 1021 * 1025 / 1041 * unit
    first = -1023 * 1025 / 1041 * unit
    codes = convert([last - 0.01 * unit, last + 0.01 * unit, first - 0.01 * unit, first + 0.01 * unit],
                    parameters, noise=False)
    assert list(codes) == [1022, 1023, 0, 1]
    assert abs((1021 - 1021 * 1025 / 1041) - 15.69) < 0.01


# known sine

def test_ideal_sine_is_quantisation_limited():
    print("sine through the ideal model")
    value = sine_sndr(ideal())
    assert 60.7 < value < 61.8


def test_comparator_noise_of_half_a_millivolt_gives_58_db():
    value = sine_sndr(ideal(comparator_noise=0.5e-3))
    assert 57.4 < value < 58.6
    assert sine_sndr(ideal(comparator_noise=1e-3)) < 55


def test_ktc_noise_known_value():
    assert math.isclose(converter.ktc_noise(1e-12, 300.0), 91.0e-6, rel_tol=0.01)
    assert converter.ktc_noise(0.25e-12, 300.0) > 1.9 * converter.ktc_noise(1e-12, 300.0)


def test_truncated_record_fails():
    codes = convert(np.zeros(10), ideal(), noise=False)
    with pytest.raises(RecordError):
        coherent_sndr_db(codes, 4096, 2039)
    with pytest.raises(RecordError):
        coherent_sndr_db(np.zeros(4095), 4096, 2039)


def test_noisy_conversion_needs_a_seed():
    with pytest.raises(MeasurementError):
        convert([0.1], ideal(comparator_noise=1e-4))
    with pytest.raises(MeasurementError):
        convert([float("nan")], ideal(), noise=False)


# weights in both orders

def test_halves_in_reversed_order_give_the_same_codes():
    reversed_halves = dict(reversed(list(HALVES.items())))
    parameters = ideal(p_side=side(halves=reversed_halves), n_side=side(halves=reversed_halves))
    volts = ramp()[::7]
    assert np.array_equal(convert(volts, parameters, noise=False), convert(volts, ideal(), noise=False))


def test_unequal_sides_mirror_when_swapped():
    volts = ramp()[::5]
    heavy = side()
    heavy.high[11] += 1.5 * UNIT
    forward = convert(volts, ideal(p_side=heavy, n_side=side()), noise=False)
    swapped = convert(-volts, ideal(p_side=side(), n_side=heavy), noise=False)
    # the switched codes run 0 to 1024, so a mirrored code is 1024 less the other, held at 1023
    kept = swapped < 1023
    mirrored = np.minimum(1024 - swapped[kept], 1023)
    assert np.count_nonzero(forward[kept] != mirrored) < 0.01 * volts.size
    assert np.count_nonzero(forward != convert(volts, ideal(), noise=False)) > 0


# settling against the redundancy

@pytest.mark.parametrize("error, lost", [(40.5, False), (44.0, False), (46.0, True)])
def test_first_step_settling_error_at_decision_two(error, lost):
    volts = ramp()
    codes = convert(volts, ideal(), noise=False, decision_error={2: error})
    wrong = np.count_nonzero(codes != ideal_code(volts, VREF))
    print(f"{error} units at decision 2: {wrong} wrong codes")
    assert (wrong > 0) == lost


def test_slow_low_half_driver_loses_codes():
    volts = ramp()[::3]
    slow = ideal(tau_rise=0.5e-6)
    assert np.count_nonzero(convert(volts, slow, noise=False) != ideal_code(volts, VREF)) > 100
    assert np.count_nonzero(convert(volts, ideal(tau_rise=20e-9), noise=False) != ideal_code(volts, VREF)) == 0


def test_droop_pulls_a_held_input_toward_zero():
    # 4 LSB of droop over the hold at +0.8 V, about half of it by the middle decisions
    parameters = ideal(droop_volts=(4 * LSB, -4 * LSB))
    codes = convert([0.7, -0.7], parameters, noise=False)
    assert 957 <= codes[0] <= 959 and 65 <= codes[1] <= 67


def test_phi_figures():
    assert math.isclose(converter.phi_nominal(), 1.8471, abs_tol=1e-4)
    assert math.isclose(converter.phi_rounded(), 1890 / 1023, abs_tol=1e-9)
    assert math.isclose(converter.phi_built(WEIGHTS), 1.8490, abs_tol=1e-3)


# block measurements

def exponential(tau, delay, step, start=1e-6, stop=6e-6, before=0.6):
    time = np.linspace(0, stop, 60001)
    driven = np.where(time < start, 0.0, 1.2)
    plate = before + step * (1 - np.exp(-np.clip(time - start - delay, 0, None) / tau))
    return time, driven, plate


@pytest.mark.parametrize("step", [0.18, -0.18])
def test_time_constant_known_answer(step):
    time, driven, plate = exponential(40e-9, 100e-9, step)
    tau, delay, measured = blocks.time_constant(time, driven, plate, 1e-6, 5e-6, 1.2)
    assert math.isclose(tau, 40e-9, rel_tol=0.02)
    assert math.isclose(delay, 100e-9, rel_tol=0.02)
    assert math.isclose(measured, step, rel_tol=1e-3)


def test_time_constant_of_a_plate_that_never_moves_fails():
    time, driven, plate = exponential(40e-9, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        blocks.time_constant(time, driven, plate, 1e-6, 5e-6, 1.2)
    with pytest.raises(MeasurementError):
        blocks.crossing(time, plate, 5.0, 0.0)


def test_on_resistance_and_holds():
    time = np.array([0.0, 1e-6, 2e-6])
    assert blocks.on_resistance(time, [1.0, 1.0, 1.0], [0.998, 0.998, 0.997], 10e-6, [1e-6]) == [pytest.approx(200.0)]

    # one hold at 1 us: 1 mV of offset, then 2 mV lost over the hold
    time = np.linspace(0, 20e-6, 20001)
    inputs = (np.full_like(time, 1.0), np.full_like(time, 0.2))
    held = np.where(time < 1e-6, 0.8, 0.801 - 2e-3 * np.clip(time - 1.45e-6, 0, None) / converter.HOLD_TIME)
    plates = (0.6 + held / 2, 0.6 - held / 2)
    offsets, droops = blocks.hold_figures(time, inputs, plates, [1e-6])
    assert offsets[0] == pytest.approx(1e-3, abs=1e-5)
    assert droops[0] == pytest.approx(-2e-3, abs=1e-5)


def test_worse_on_resistance_of_either_side_is_kept():
    assert blocks.worse_side([100.0, 200.0], [300.0, 50.0]) == [300.0, 200.0]
    assert blocks.worse_side([300.0, 50.0], [100.0, 200.0]) == [300.0, 200.0]
    with pytest.raises(MeasurementError):
        blocks.worse_side([100.0], [100.0, 200.0])
