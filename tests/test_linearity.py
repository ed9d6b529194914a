"""Linearity model and the DAC array bench's measurements"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import converter, linearity
from model.linearity import MeasurementError, Side

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("dac_lin", ROOT / "benches" / "dac_lin.py")
dac_lin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_lin)

WEIGHTS = [1, 1, 2, 3, 6, 12, 22, 40, 74, 138, 254, 472]
ODD_WEIGHTS = [1, 1, 2, 3, 6, 12, 22, 40, 74, 138, 254, 471]


def halves_of(weights):
    return {index: ((weight + 1) // 2, weight // 2) for index, weight in enumerate(weights) if index}


def ideal_side(weights, unit=1.0, parasitic=0.0):
    halves = halves_of(weights)
    return Side({index: high * unit for index, (high, _) in halves.items()},
                {index: low * unit for index, (_, low) in halves.items() if low},
                weights[0] * unit, parasitic)


def steps_with(weights, down_error=0.0, up_error=0.0, index=11):
    down, up = linearity.ideal_steps(weights)
    down[index - 1] += down_error
    up[index - 1] += up_error
    return down, up


# package and model agree
def test_package_weights():
    weights, halves = linearity.package_weights()
    print(f"package weights {weights}")
    assert weights == WEIGHTS
    assert halves == halves_of(WEIGHTS)


# ideal steps give the ideal staircase
def test_ideal_transfer_is_the_staircase():
    inputs = linearity.sweep()
    codes = linearity.transfer(inputs, *linearity.ideal_steps(WEIGHTS), WEIGHTS)
    expected = np.clip(np.floor((inputs + 1025) / 2), 0, 1023).astype(int)
    assert np.array_equal(codes, expected)


def test_ideal_weights_give_no_error():
    figures = linearity.linearity_of_steps(*linearity.ideal_steps(WEIGHTS), WEIGHTS)
    print(f"ideal figures {figures}")
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["reversals"] == 0
    assert figures["missing_codes"] == 0
    assert figures["weight_error_units"] == 0
    assert figures["lsb_units"] == pytest.approx(2.0)


def test_ideal_sides_give_no_error():
    figures = linearity.linearity(ideal_side(WEIGHTS, 3.6e-15), ideal_side(WEIGHTS, 3.6e-15), WEIGHTS, halves_of(WEIGHTS))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["parasitic_pct"] == 0


# one weight off by a known amount
def test_largest_step_large_in_both_directions():
    # With the 472 step 0.25 unit large both ways, codes at and below 511 move
    # 0.25 unit down and codes from 513 up move 0.25 unit up. Code 512 spans
    # -1.25 to 1.25, 2.5 units. T_1 = -1023.25 and T_1023 = 1021.25, so the
    # end-point LSB is 2044.5 / 1022 units.
    # DNL(512) = 2.5 * 1022 / 2044.5 - 1 = 0.249694
    # INL(512) = (-1.25 + 1023.25) * 1022 / 2044.5 - 511 = -0.124969
    # INL(513) = (1.25 + 1023.25) * 1022 / 2044.5 - 512 = +0.124725
    # Every other code is 2 units, DNL = 2 * 1022 / 2044.5 - 1 = -0.000245.
    figures = linearity.linearity_of_steps(*steps_with(WEIGHTS, 0.25, 0.25), WEIGHTS)
    print(f"472 step +0.25 unit: {figures}")
    assert figures["dnl_lsb"] == pytest.approx(2.5 * 1022 / 2044.5 - 1, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(511 - 1022 * 1022 / 2044.5, abs=1e-9)
    assert figures["lsb_units"] == pytest.approx(2044.5 / 1022, abs=1e-12)
    assert figures["weight_error_units"] == pytest.approx(0.25)
    assert figures["reversals"] == 0
    assert figures["missing_codes"] == 0


def test_last_step_leaves_the_code():
    # The 1-unit step only sets decision 12, which the code does not use.
    figures = linearity.linearity_of_steps(*steps_with(WEIGHTS, -0.5, 0.4, index=1), WEIGHTS)
    print(f"w1 step off: {figures}")
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["weight_error_units"] == pytest.approx(0.5)


# R1: odd sum reverses a code, 472 does not
@pytest.mark.parametrize("down_error, up_error", [(0.3, 0.3), (0.3, 0.4), (0.4, 0.3)])
def test_odd_sum_reverses_and_even_sum_does_not(down_error, up_error):
    odd = linearity.linearity_of_steps(*steps_with(ODD_WEIGHTS, down_error, up_error), ODD_WEIGHTS)
    even = linearity.linearity_of_steps(*steps_with(WEIGHTS, down_error, up_error), WEIGHTS)
    print(f"errors {down_error} {up_error}: 471 set {odd['reversals']} reversals, 472 set {even['reversals']}")
    assert odd["reversals"] >= 1
    assert odd["dnl_lsb"] >= 1
    assert even["reversals"] == 0
    assert even["dnl_lsb"] < 0.5


@pytest.mark.parametrize("p_error, n_error", [(0.4, 0.3), (0.3, 0.4)])
def test_unequal_sides_in_both_orders(p_error, n_error):
    def sides(weights):
        p_side, n_side = ideal_side(weights), ideal_side(weights)
        for side, error in ((p_side, p_error), (n_side, n_error)):
            side.high[11] += error
            side.low[11] += error
        return p_side, n_side

    odd = linearity.linearity(*sides(ODD_WEIGHTS), ODD_WEIGHTS, halves_of(ODD_WEIGHTS))
    even = linearity.linearity(*sides(WEIGHTS), WEIGHTS, halves_of(WEIGHTS))
    print(f"P +{p_error}, N +{n_error} a half: 471 set {odd['reversals']} reversals, 472 set {even['reversals']}")
    assert odd["reversals"] >= 1
    assert even["reversals"] == 0


# each direction takes the right halves
@pytest.mark.parametrize("larger", ["p", "n"])
def test_step_sizes_take_each_sides_halves(larger):
    p_side, n_side = ideal_side(WEIGHTS, parasitic=10.0), ideal_side(WEIGHTS, parasitic=10.0)
    wide = p_side if larger == "p" else n_side
    wide.high[11] += 1.0
    wide.parasitic -= 1.0
    down, up = linearity.step_sizes(p_side, n_side, WEIGHTS, halves_of(WEIGHTS))

    # both sides total 1035 units, and the wider high half moves its own direction
    wider, plain = 1025 * 473 / 1035, 1025 * 472 / 1035
    assert (down[10], up[10]) == pytest.approx((wider, plain) if larger == "p" else (plain, wider))
    assert down[0] == pytest.approx(1025 / 1035)
    assert up[1] == pytest.approx(2 * 1025 / 1035)


def test_weight_error_ignores_the_attenuation():
    p_side, n_side = ideal_side(WEIGHTS, parasitic=10.0), ideal_side(WEIGHTS, parasitic=10.0)
    p_side.low[9] += 0.2
    figures = linearity.linearity(p_side, n_side, WEIGHTS, halves_of(WEIGHTS))

    # one 0.2-unit error on a side of 1025.2 units
    assert figures["weight_error_units"] == pytest.approx(1025 * 69.2 / 1025.2 - 69, abs=1e-9)
    assert figures["parasitic_pct"] == pytest.approx(100 * 10 / 1024.2 * 1.0, rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.2, -0.35), (-0.35, 0.2)])
def test_weight_error_worst_in_both_orders(first, second):
    down, up = linearity.ideal_steps(WEIGHTS)
    down[4] += first
    up[7] += second
    assert linearity.weight_error(down, up, WEIGHTS) == pytest.approx(0.35)


@pytest.mark.parametrize("p_parasitic, n_parasitic", [(10.24, 20.48), (20.48, 10.24)])
def test_parasitic_share_is_the_worst_side(p_parasitic, n_parasitic):
    figures = linearity.linearity(ideal_side(WEIGHTS, parasitic=p_parasitic), ideal_side(WEIGHTS, parasitic=n_parasitic),
                                  WEIGHTS, halves_of(WEIGHTS))
    assert figures["parasitic_pct"] == pytest.approx(2.0)


def test_reversals_and_missing_codes_counted():
    assert linearity.reversals(np.array([0, 1, 2, 1, 2, 3, 2, 3])) == 2
    counts = linearity.code_counts(np.array([0, 1, 3, 1023]))
    assert linearity.missing_codes(counts) == 1020


# missing and garbled measurements fail
def broken_sides():
    side = ideal_side(WEIGHTS, parasitic=5.0)
    yield "half missing", Side({k: v for k, v in side.high.items() if k != 7}, side.low, side.termination, side.parasitic)
    yield "extra half", Side(side.high, {**side.low, 1: 0.5}, side.termination, side.parasitic)
    yield "nan half", Side({**side.high, 3: math.nan}, side.low, side.termination, side.parasitic)
    yield "negative half", Side(side.high, {**side.low, 4: -3.0}, side.termination, side.parasitic)
    yield "zero half", Side({**side.high, 11: 0.0}, side.low, side.termination, side.parasitic)
    yield "no termination", Side(side.high, side.low, None, side.parasitic)
    yield "negative parasitic", Side(side.high, side.low, side.termination, -1.0)
    yield "text value", Side(side.high, {**side.low, 2: "1.0x"}, side.termination, side.parasitic)
    yield "not a table", Side(list(side.high.values()), side.low, side.termination, side.parasitic)


@pytest.mark.parametrize("label, side", list(broken_sides()))
def test_bad_measurement_fails(label, side):
    with pytest.raises(MeasurementError):
        linearity.linearity(side, ideal_side(WEIGHTS, parasitic=5.0), WEIGHTS, halves_of(WEIGHTS))
    with pytest.raises(MeasurementError):
        linearity.linearity(ideal_side(WEIGHTS, parasitic=5.0), side, WEIGHTS, halves_of(WEIGHTS))


def test_wrongly_sized_steps_fail():
    down, up = linearity.ideal_steps(WEIGHTS)
    with pytest.raises(MeasurementError):
        linearity.linearity_of_steps(down[:-1], up[:-1], WEIGHTS)
    with pytest.raises(MeasurementError):
        linearity.linearity_of_steps(down, np.append(up, 1.0), WEIGHTS)
    down[3] = math.nan
    with pytest.raises(MeasurementError):
        linearity.linearity_of_steps(down, up, WEIGHTS)


def test_steps_far_off_full_scale_fail():
    down, up = linearity.ideal_steps(WEIGHTS)
    with pytest.raises(MeasurementError):
        linearity.linearity_of_steps(down * 1.1, up * 1.1, WEIGHTS)


# ngspice output parser
def test_parser_reads_values():
    text = "No. of Data Rows : 1\ncap_topp = 3.741291753388e-12\ncap_btp = 3.615000000000e-15\n"
    assert dac_lin.read_values(text, ["cap_topp", "cap_btp"]) == {"cap_topp": 3.741291753388e-12, "cap_btp": 3.615e-15}


def test_parser_fails_on_garbled_line():
    text = (CASES / "ngspice_garbled.log").read_text()
    with pytest.raises(MeasurementError, match="unparsed"):
        dac_lin.read_values(text, ["cap_topp", "cap_bhp11", "cap_btp"])


@pytest.mark.parametrize("text", [
    "cap_topp = 1e-12\n",
    "cap_topp = 1e-12\ncap_btp = nan\n",
    "cap_topp = 1e-12\ncap_btp = 1e-15\ncap_btp = 1e-15\n",
])
def test_parser_fails_on_missing_or_bad_value(text):
    with pytest.raises(MeasurementError):
        dac_lin.read_values(text, ["cap_topp", "cap_btp"])


def test_side_from_values_takes_the_parasitic():
    halves = halves_of(WEIGHTS)
    values = {f"cap_bhp{index}": high * 2.0 for index, (high, _) in halves.items()}
    values |= {f"cap_blp{index}": low * 2.0 for index, (_, low) in halves.items() if low}
    values |= {"cap_btp": 2.0, "cap_topp": 1025 * 2.0 + 30.0}
    side = dac_lin.side_of(values, "p", halves)
    assert side.parasitic == pytest.approx(30.0)
    assert side.high[11] == 472.0 and side.low[2] == 2.0
    del values["cap_blp5"]
    with pytest.raises(KeyError):
        dac_lin.side_of(values, "p", halves)


# half error against a lone unit
@pytest.mark.parametrize("first, second", [(0.15, -0.25), (-0.25, 0.15)])
def test_half_error_is_the_worst_half(first, second):
    halves = halves_of(WEIGHTS)
    side = ideal_side(WEIGHTS, unit=3.6e-15)
    side.high[11] += first * 3.6e-15
    side.low[6] += second * 3.6e-15
    assert dac_lin.half_error(side, 3.6e-15, halves, WEIGHTS[0]) == pytest.approx(0.25)


def test_half_error_counts_the_termination():
    side = ideal_side(WEIGHTS, unit=2.0)
    side.termination = 2.6
    assert dac_lin.half_error(side, 2.0, halves_of(WEIGHTS), WEIGHTS[0]) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        dac_lin.half_error(side, 0.0, halves_of(WEIGHTS), WEIGHTS[0])


# worst step of the nominal transfer
def heavy_sides(extra):
    """Both halves of the 472 step off by extra / 2 on each side, the termination keeping each total."""
    sides = ideal_side(WEIGHTS), ideal_side(WEIGHTS)
    for side in sides:
        side.high[11] += extra / 2
        side.low[11] += extra / 2
        side.termination -= extra
    return sides


@pytest.mark.parametrize("extra", [0.25, -0.25])
def test_worst_step_is_signed_and_in_units(extra):
    index, error = dac_lin.worst_step(*heavy_sides(extra), WEIGHTS, halves_of(WEIGHTS))
    print(f"472 step {extra:+.2f} unit both ways: worst step {index}, {error:+.4f} unit")
    assert index == 11
    assert error == pytest.approx(extra, abs=1e-12)


def test_worst_step_figures_match_the_hand_count():
    # the sides give the 472 step 0.25 unit large both ways, as in the hand count above
    figures = linearity.linearity(*heavy_sides(0.25), WEIGHTS, halves_of(WEIGHTS))
    assert figures["dnl_lsb"] == pytest.approx(2.5 * 1022 / 2044.5 - 1, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(511 - 1022 * 1022 / 2044.5, abs=1e-9)


@pytest.mark.parametrize("down_extra, up_extra, expected", [(0.06, 0.09, (8, 0.09)), (0.09, 0.06, (5, 0.09))])
def test_worst_step_in_both_orders(down_extra, up_extra, expected):
    # the P high half of w5 moves the down step 5, the N high half of w8 the up step 8
    p_side, n_side = ideal_side(WEIGHTS), ideal_side(WEIGHTS)
    p_side.high[5] += down_extra
    p_side.termination -= down_extra
    n_side.high[8] += up_extra
    n_side.termination -= up_extra
    index, error = dac_lin.worst_step(p_side, n_side, WEIGHTS, halves_of(WEIGHTS))
    assert (index, error) == (expected[0], pytest.approx(expected[1], abs=1e-12))


def test_worst_step_ignores_the_parasitic():
    p_side, n_side = ideal_side(WEIGHTS, parasitic=20.0), ideal_side(WEIGHTS, parasitic=20.0)
    index, error = dac_lin.worst_step(p_side, n_side, WEIGHTS, halves_of(WEIGHTS))
    assert error == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("label, side", list(broken_sides()))
def test_worst_step_of_a_bad_measurement_fails(label, side):
    with pytest.raises(MeasurementError):
        dac_lin.worst_step(side, ideal_side(WEIGHTS, parasitic=5.0), WEIGHTS, halves_of(WEIGHTS))


def test_nominal_mode_refuses_a_mismatch_sample(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(full_array_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(dac_lin.BenchError, match="no mismatch draw"):
        dac_lin.main("nominal")


# unit count in the simulated netlist
def full_array_text(multiplier=""):
    lines = [".subckt dac_array top bh[1] bt vss"]
    lines += [f"XC{index} top bh[1] cap_cmim w=1.5e-6 l=1.5e-6{multiplier}" for index in range(1024)]
    lines += ["XCt top bt cap_cmim w=1.5e-6 l=1.5e-6 m=1", ".ends"]
    return "\n".join(lines)


def test_unit_counter_counts_a_full_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(full_array_text(" m=1"))
    assert dac_lin.checked_units(netlist) == 1025


def test_unit_counter_fails_below_1025():
    path = CASES / "units_too_few.spice"
    assert dac_lin.count_units(path.read_text()) == 4
    with pytest.raises(MeasurementError, match="fewer than 1025"):
        dac_lin.checked_units(path)


def test_unit_counter_fails_on_m():
    with pytest.raises(MeasurementError, match="m = 2"):
        dac_lin.count_units((CASES / "units_m2.spice").read_text())
    with pytest.raises(MeasurementError):
        dac_lin.count_units(full_array_text(" m=1").replace("XC7 top bh[1] cap_cmim w=1.5e-6 l=1.5e-6 m=1",
                                                             "XC7 top bh[1] cap_cmim w=1.5e-6 l=1.5e-6 m=236"))


def test_unit_counter_skips_a_dummy_shorted_to_the_top_plate():
    text = full_array_text().replace(".ends", "XCd top top cap_cmim w=1.5e-6 l=1.5e-6\n.ends")
    assert dac_lin.count_units(text) == 1025
    short = text.replace("XC3 top bh[1]", "XC3 top top")
    assert dac_lin.count_units(short) == 1024


def test_unit_counter_follows_nested_cells():
    assert dac_lin.count_units((CASES / "units_nested.spice").read_text()) == 7


def test_unit_counter_fails_without_the_array():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        dac_lin.count_units(".subckt preamp inp inn clk outp outn vdda vss\n.ends\n")


def test_top_wire_read_from_the_core():
    assert dac_lin.top_wire() == "10f"


# SNDR of the model's sine through measured weights
def sides_with(extra_p=0.0, extra_n=0.0, index=7, unit=3.6e-15):
    sides = ideal_side(WEIGHTS, unit, 12 * unit), ideal_side(WEIGHTS, unit, 12 * unit)
    for side, extra in zip(sides, (extra_p, extra_n)):
        side.high[index] += extra * unit
    return sides


def test_ideal_weights_give_the_quantisation_limit():
    value = converter.static_sndr_db(*sides_with(), WEIGHTS, halves_of(WEIGHTS))
    print(f"ideal array: sndr {value:.3f} dB")
    assert 61.2 < value < 61.6


@pytest.mark.parametrize("extra, low, high", [(1.0, 54.5, 56.5), (-1.0, 54.5, 56.5), (0.5, 58.4, 59.8), (2.0, 48.0, 51.5)])
def test_one_weight_off_costs_its_share(extra, low, high):
    # one unit on w7 both ways costs about 6 dB, half a unit about 2.3 dB, two units about 11 dB
    value = converter.static_sndr_db(*sides_with(extra, extra), WEIGHTS, halves_of(WEIGHTS))
    print(f"w7 {extra:+.1f} unit: sndr {value:.3f} dB")
    assert low < value < high


@pytest.mark.parametrize("extra_p, extra_n", [(1.0, 0.0), (0.0, 1.0)])
def test_one_side_heavy_in_either_order(extra_p, extra_n):
    ideal = converter.static_sndr_db(*sides_with(), WEIGHTS, halves_of(WEIGHTS))
    value = converter.static_sndr_db(*sides_with(extra_p, extra_n), WEIGHTS, halves_of(WEIGHTS))
    print(f"w7 +1 unit on the {'P' if extra_p else 'N'} side alone: sndr {value:.3f} dB")
    assert 58.4 < value < 59.8
    assert value < ideal - 1.5


def test_static_codes_are_the_model_without_noise():
    p_side, n_side = sides_with(0.7, -0.4)
    codes = converter.static_codes(p_side, n_side, WEIGHTS, halves_of(WEIGHTS))
    parameters = converter.Parameters(
        p_side=p_side, n_side=n_side, vref=0.8, kelvin=300.0, tau_fall=1e-9, tau_rise=1e-9, delay_fall=0.0,
        delay_rise=0.0, settle_time=0.5e-6, ron_volts=(0.2, 1.0), ron=(150.0, 150.0),
        held_volts=tuple(np.linspace(-0.8, 0.8, 9)), droop_volts=(0.0,) * 9, injection_volts=(0.0,) * 9,
        comparator_noise=0.0)
    volts, _ = converter.sine_input(0.8)
    model = converter.convert(volts, parameters, noise=False, weights=WEIGHTS, halves=halves_of(WEIGHTS))
    assert np.array_equal(codes, model)


@pytest.mark.parametrize("label, side", list(broken_sides())[:4])
def test_static_sndr_of_a_bad_measurement_fails(label, side):
    with pytest.raises(MeasurementError):
        converter.static_sndr_db(side, ideal_side(WEIGHTS, parasitic=5.0), WEIGHTS, halves_of(WEIGHTS))
    with pytest.raises(MeasurementError):
        converter.static_sndr_db(ideal_side(WEIGHTS, parasitic=5.0), side, WEIGHTS, halves_of(WEIGHTS))
