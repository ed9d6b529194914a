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
LEVELS = tuple(np.linspace(-0.8, 0.8, 9))
FLAT = (0.0,) * 9


def side(parasitic_units=0.0, scale=1.0, halves=HALVES):
    return Side({index: high * UNIT * scale for index, (high, _) in halves.items()},
                {index: low * UNIT * scale for index, (_, low) in halves.items() if low},
                WEIGHTS[0] * UNIT * scale, parasitic_units * UNIT)


def ideal(**changes):
    """Parameters of a converter with settled steps, an ideal switch and no noise."""
    parameters = Parameters(p_side=side(), n_side=side(), vref=VREF, kelvin=300.0, tau_fall=5e-9, tau_rise=5e-9,
                            delay_fall=0.0, delay_rise=0.0, settle_time=0.5e-6, ron_volts=(0.2, 1.0), ron=(150.0, 150.0),
                            held_volts=LEVELS, droop_volts=FLAT, injection_volts=FLAT, comparator_noise=0.0)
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
    parameters = ideal(droop_volts=tuple(-4 * LSB * level / 0.8 for level in LEVELS))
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


# offset and droop between the nine held levels

def curved_offset(volts):
    """A sampling offset with slope and curvature at 0: 0.5 + 1.0 x - 2.0 x^2 LSB, x = v / 0.8."""
    x = np.asarray(volts) / 0.8
    return (0.5 + 1.0 * x - 2.0 * x ** 2) * LSB


def curved_droop(volts):
    """A droop in 13 us that is odd and bends: -1.5 x - 0.8 x^3 LSB."""
    x = np.asarray(volts) / 0.8
    return (-1.5 * x - 0.8 * x ** 3) * LSB


def between_levels():
    """Inputs across full scale, most of them off the nine levels."""
    return np.linspace(-0.8, 0.8, 321)


def test_sampled_value_follows_a_curved_offset():
    print("curved offset at nine levels")
    parameters = ideal(injection_volts=tuple(curved_offset(LEVELS)))
    volts = between_levels()
    error = (converter.sampled(volts, np.zeros_like(volts), parameters) - volts - curved_offset(volts)) / LSB
    print(f"largest departure from the curve {np.abs(error).max():.4f} LSB")
    assert np.abs(error).max() < 0.05

    # the same tolerance fails a three-level table, with its kink at 0, and a curve twice as strong
    three = np.interp(volts, [-0.8, 0.0, 0.8], curved_offset([-0.8, 0.0, 0.8]))
    assert np.abs(three - curved_offset(volts)).max() / LSB > 0.4
    doubled = ideal(injection_volts=tuple(2 * curved_offset(LEVELS)))
    assert np.abs(converter.sampled(volts, 0.0, doubled) - volts - curved_offset(volts)).max() / LSB > 1.0


def test_slopes_either_side_of_zero_are_the_chords():
    # Between the levels at -0.2, 0 and +0.2 V the chords of 0.5 + x - 2 x^2 have
    # slopes of 1.5 and 0.5 LSB a unit of x (x = v / 0.8), a kink of 1.0 about
    # the curve's slope of 1.0. Levels at -0.8, 0 and +0.8 V give 3.0 and -1.5.
    parameters = ideal(injection_volts=tuple(curved_offset(LEVELS)))
    step = 0.1

    def slope(low, high):
        return (converter.injection(high, parameters) - converter.injection(low, parameters)) / LSB / ((high - low) / 0.8)

    left, right = slope(-step, 0.0), slope(0.0, step)
    print(f"slope left of 0 {left:.3f}, right {right:.3f} LSB a unit of x")
    assert left == pytest.approx(1.5, abs=0.02)
    assert right == pytest.approx(0.5, abs=0.02)


def test_droop_follows_a_curved_droop_in_time():
    print("curved droop at nine levels")
    parameters = ideal(droop_volts=tuple(curved_droop(LEVELS)))
    volts = between_levels()
    for share in (1.0, 0.5):
        error = (converter.droop(volts, share * converter.HOLD_TIME, parameters) - share * curved_droop(volts)) / LSB
        print(f"{share:.1f} of the hold: largest departure {np.abs(error).max():.4f} LSB")
        assert np.abs(error).max() < 0.05
    halved = ideal(droop_volts=tuple(curved_droop(LEVELS) / 2))
    assert np.abs(converter.droop(volts, converter.HOLD_TIME, halved) - curved_droop(volts)).max() / LSB > 1.0
    three = np.interp(volts, [-0.8, 0.0, 0.8], curved_droop([-0.8, 0.0, 0.8]))
    assert np.abs(three - curved_droop(volts)).max() / LSB > 0.2


def test_codes_follow_the_curved_offset():
    volts = between_levels() * 0.99
    codes = convert(volts, ideal(injection_volts=tuple(curved_offset(LEVELS))), noise=False)
    shifted = volts + curved_offset(volts)
    expected = ideal_code(shifted, VREF)

    # a point within 0.05 LSB of a code edge may go either way
    position = shifted / LSB + 1025 / 2
    near_edge = np.abs(position - np.round(position)) < 0.05
    wrong = np.count_nonzero((codes != expected) & ~near_edge)
    print(f"{wrong} codes off the curve, {np.count_nonzero(near_edge)} inputs near an edge")
    assert wrong == 0
    assert np.count_nonzero(codes != ideal_code(volts, VREF)) > 100


def garbled_holds():
    curve = tuple(curved_offset(LEVELS))
    yield "three levels", dict(held_volts=(-0.8, 0.0, 0.8), injection_volts=curve[::4], droop_volts=(0.0,) * 3)
    yield "eight levels", dict(held_volts=LEVELS[:8], injection_volts=curve[:8], droop_volts=FLAT[:8])
    yield "ten levels", dict(held_volts=LEVELS + (0.9,), injection_volts=curve + (0.0,), droop_volts=FLAT + (0.0,))
    yield "offset missing", dict(injection_volts=curve[:8])
    yield "droop missing", dict(droop_volts=FLAT[:8])
    yield "nan offset", dict(injection_volts=curve[:4] + (math.nan,) + curve[5:])
    yield "nan droop", dict(droop_volts=FLAT[:2] + (math.nan,) + FLAT[3:])
    yield "nan level", dict(held_volts=LEVELS[:6] + (math.nan,) + LEVELS[7:])
    yield "levels falling", dict(held_volts=LEVELS[::-1])
    yield "level twice", dict(held_volts=LEVELS[:4] + (LEVELS[3],) + LEVELS[5:])
    yield "short of full scale", dict(held_volts=tuple(np.linspace(-0.6, 0.6, 9)))


@pytest.mark.parametrize("label, changes", list(garbled_holds()), ids=[label for label, _ in garbled_holds()])
def test_garbled_hold_figures_fail(label, changes):
    with pytest.raises(MeasurementError):
        convert([0.1, -0.3], ideal(**changes), noise=False)


# switch deck and its reading

def test_switch_source_holds_each_level_then_moves_to_the_far_end():
    points = blocks.input_points()
    times, levels = np.array([when for when, _ in points]), np.array([level for _, level in points])
    assert len(blocks.HOLD_STARTS) == converter.HELD_LEVELS == len(blocks.STAIRCASE)
    assert sorted(blocks.HELD_VOLTS) == pytest.approx(LEVELS)
    for index, (start, level) in enumerate(zip(blocks.HOLD_STARTS, blocks.HELD_VOLTS)):
        far = np.interp(start + 1e-6, times, levels)
        print(f"hold at {start * 1e6:.1f} us: {level:+.1f} V, then {far:+.1f} V")
        assert np.interp(start - 5e-9, times, levels) == pytest.approx(level)
        if index:
            assert np.interp(start - blocks.TRACK_TIME + 0.5e-6, times, levels) == pytest.approx(level)
        assert np.interp(start + blocks.OFFSET_READ, times, levels) == pytest.approx(level)
        assert abs(far - level) >= 0.8 and abs(far) == pytest.approx(0.8)
    assert blocks.SWITCH_STOP >= blocks.HOLD_STARTS[-1] + blocks.DROOP_START + converter.HOLD_TIME


def test_switch_deck_saves_its_four_waveforms_with_a_time_step_cap():
    deck = blocks.switch_deck("header.spice", "cells.spice")
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert tran == [f".tran 1n {blocks.SWITCH_STOP:.6g} 0 {blocks.SWITCH_TMAX:g} uic"]
    assert ".save v(vinp) v(vinn) v(topp) v(topn)" in deck.splitlines()
    assert deck.count("+ ") > 10 and "pwl(" in deck


def hold_record(offsets, droops, starts):
    """Waveforms of holds at the given starts with known offsets and droops, levels from blocks.HELD_VOLTS."""
    time = np.arange(0.0, starts[-1] + 14e-6, 5e-9)
    held = np.zeros_like(time)
    source = np.zeros_like(time)
    for start, level, offset, droop in zip(starts, blocks.HELD_VOLTS, offsets, droops):
        track = (time >= start - 6.5e-6) & (time < start)
        hold = (time >= start) & (time < start + 13.5e-6)
        source[track] = level
        held[track] = level
        source[hold] = -np.sign(level + 1e-9) * 0.8
        elapsed = np.clip(time[hold] - start - blocks.DROOP_START, 0, None)
        held[hold] = level + offset + droop * elapsed / converter.HOLD_TIME
    return time, (0.6 + source / 2, 0.6 - source / 2), (0.6 + held / 2, 0.6 - held / 2)


def test_hold_figures_at_nine_levels_known_answer():
    offsets = curved_offset(blocks.HELD_VOLTS)
    droops = curved_droop(blocks.HELD_VOLTS)
    time, inputs, plates = hold_record(offsets, droops, blocks.HOLD_STARTS)
    measured_offsets, measured_droops = blocks.hold_figures(time, inputs, plates, blocks.HOLD_STARTS)
    assert np.array(measured_offsets) / LSB == pytest.approx(offsets / LSB, abs=1e-3)
    assert np.array(measured_droops) / LSB == pytest.approx(droops / LSB, abs=1e-3)


def test_short_or_garbled_switch_record_fails():
    time, inputs, plates = hold_record(np.zeros(9), np.zeros(9), blocks.HOLD_STARTS)
    short = time < blocks.HOLD_STARTS[-1] + 10e-6
    with pytest.raises(MeasurementError, match="spans"):
        blocks.hold_figures(time[short], [column[short] for column in inputs], [column[short] for column in plates],
                            blocks.HOLD_STARTS)
    broken = plates[0].copy()
    broken[len(broken) // 2] = math.nan
    with pytest.raises(MeasurementError, match="not a number"):
        blocks.hold_figures(time, inputs, (broken, plates[1]), blocks.HOLD_STARTS)
    with pytest.raises(MeasurementError, match="length"):
        blocks.hold_figures(time, inputs, (plates[0][:-3], plates[1]), blocks.HOLD_STARTS)


@pytest.mark.parametrize("first, last", [(3.0, -4.0), (-4.0, 3.0)])
def test_described_droop_is_the_worst_level(first, last):
    droops = np.zeros(9)
    droops[0], droops[-1] = first * LSB, last * LSB
    lines = blocks.describe(ideal(droop_volts=tuple(droops)), WEIGHTS)
    assert "droop_max_lsb = 4.0000" in lines
    assert len([line for line in lines if line.startswith("held inputs")][0].split(":")[1].split()) == 9
