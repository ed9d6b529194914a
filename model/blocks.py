"""Block simulations that set the model's parameters."""

import importlib.util
import os
import re
from pathlib import Path

import numpy as np

from model.converter import CLOCK_PERIOD, HOLD_TIME, Parameters
from model.linearity import MeasurementError, package_weights
from model.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TAIL_HIGH = 0.1
TAIL_LOW = 0.01

# switch bench: Ron staircase while tracking, then three holds
STAIRCASE = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
STAIRCASE_START = 4.5e-6
STAIRCASE_STEP = 0.6e-6
TEST_CURRENT = 10e-6
HOLD_STARTS = [10.5e-6, 30.5e-6, 50.5e-6]
HELD_VOLTS = [0.8, -0.8, 0.0]

# driver bench: a high half falls at 1 us, a low half rises at 6 us
FALL_EDGE = 1e-6
RISE_EDGE = 6e-6
EDGE_SPAN = 5e-6


def _dac_lin():
    spec = importlib.util.spec_from_file_location("dac_lin", ROOT / "benches" / "dac_lin.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


DAC_LIN = _dac_lin()


def expand(text):
    """Put the kit's and the project's paths into a deck, which ngspice would not expand."""
    if "PDK_ROOT" not in os.environ:
        raise MeasurementError("PDK_ROOT is not set")
    return text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$ROOT", str(ROOT))


def corner_environment():
    """vref, vcm, supply and temperature of the corner that sign-off set."""
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vref", "vcm", "vdd", "temp")}
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set: run the bench through signoff") from None
    except ValueError as error:
        raise MeasurementError(f"a corner setting is not a number: {error}") from None


# time constants

def crossing(time, values, level, after):
    """First time after `after` where the waveform crosses `level`, interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    start = np.searchsorted(time, after)
    above = values[start:] >= level
    changed = np.flatnonzero(above[1:] != above[:-1])
    if start >= len(time) or not changed.size:
        raise MeasurementError(f"the waveform never crosses {level:.6g} after {after:.3g} s")
    index = start + changed[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def time_constant(time, driven, plate, edge, span, supply):
    """Delay and time constant of the plate's settling tail, with the plate's step.

    The residue of the step is taken as exp(-(t - delay) / tau) from the
    driver input's mid-swing crossing, fitted through the 10 % and 1 %
    points of the tail, so a driver that slews first is charged with its
    delay. The plate's start is read just before the edge and its end at the
    close of the span. A step smaller than a microvolt means that nothing moved.
    """
    before = np.interp(edge - 10e-9, time, plate)
    after = np.interp(edge + span - 10e-9, time, plate)
    step = after - before
    if abs(step) < 1e-6:
        raise MeasurementError(f"the plate moves by {step:.3g} V after the edge at {edge:.3g} s")
    start = crossing(time, driven, supply / 2, edge - 5e-9)
    tenth = crossing(time, plate, before + (1 - TAIL_HIGH) * step, start)
    hundredth = crossing(time, plate, before + (1 - TAIL_LOW) * step, tenth)
    tau = (hundredth - tenth) / np.log(TAIL_HIGH / TAIL_LOW)
    if not tau > 0:
        raise MeasurementError(f"the settling tail after {edge:.3g} s gives a time constant of {tau:.3g} s")
    delay = max(0.0, tenth - start - tau * np.log(1 / TAIL_HIGH))
    return float(tau), float(delay), float(step)


def on_resistance(time, source, plate, current, instants):
    """(vin - vout) / I at each instant of the staircase."""
    return [float((np.interp(when, time, source) - np.interp(when, time, plate)) / current) for when in instants]


def worse_side(first, second):
    """The larger of two sides' figures at each level."""
    if len(first) != len(second) or not first:
        raise MeasurementError(f"the sides give {len(first)} and {len(second)} figures")
    worse = [max(a, b) for a, b in zip(first, second)]
    if not all(np.isfinite(worse)) or min(worse) <= 0:
        raise MeasurementError(f"an on-resistance is not a positive number: {worse}")
    return worse


def hold_figures(time, inputs, plates, starts):
    """Sampling offset and droop of each differential hold.

    The offset is the held difference just after the switch opens against the
    input just before, the droop the change over HOLD_TIME from 0.45 us in.
    """
    input_difference = inputs[0] - inputs[1]
    plate_difference = plates[0] - plates[1]
    offsets, droops = [], []
    for start in starts:
        sampled = np.interp(start - 5e-9, time, input_difference)
        held = np.interp(start + 0.15e-6, time, plate_difference)
        first = np.interp(start + 0.45e-6, time, plate_difference)
        last = np.interp(start + 0.45e-6 + HOLD_TIME, time, plate_difference)
        offsets.append(float(held - sampled))
        droops.append(float(last - first))
    return offsets, droops


# decks

def array_line(side, top, drive=None):
    """One array with its bottom plates on drivers at the sampled levels, or on a named input."""
    high, low, termination = DAC_LIN.array_nets(side)
    drive = drive or {}
    lines = [DAC_LIN.array_instance(side, top)]
    for net in high:
        lines.append(f"xd{net} {drive.get(net, '0')} {net} vref 0 bpdrv")
    for net in low:
        lines.append(f"xd{net} {drive.get(net, 'vdd')} {net} vref 0 bpdrv")
    lines.append(f"v{termination} {termination} 0 0")
    return lines


def core_loads(side, top, other):
    """The core's loads on a top plate: switch in hold, preamplifier in reset, route."""
    return [
        f"xsw{side} vin{side} {top} smp smp_b clk_pump vdd 0 bootswitch",
        f"vin{side} vin{side} 0 {{vcm}}",
        f"xpre{side} {top} {other} clk_cmp pre{side}p pre{side}n vdd 0 preamp",
        f"xwt{side} {top} 0 cparasitic c={DAC_LIN.top_wire()}",
    ]


def driver_deck(header, netlist):
    """One side's largest halves stepped through their drivers, the rest at the sampled levels."""
    high, low, _ = DAC_LIN.array_nets("p")
    lines = [
        "* bottom-plate drivers on the largest halves",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supplies, reference behind its 100 ohm",
        "vdd vdd 0 {vdd}",
        "vrefs vref_source 0 {vref}",
        "rref vref_source vref 100",
        "vsmp smp 0 0",
        "vsmpb smp_b 0 {vdd}",
        "vclk clk_cmp 0 0",
        "vpump clk_pump 0 0",
        "vother other 0 {vcm}",
        "",
        "* high half to 0 at 1 us, low half to vref at 6 us, 2 ns edges behind 1 kohm",
        f"vdn dn_source 0 pwl(0 0 {FALL_EDGE:g} 0 {FALL_EDGE + 2e-9:g} {{vdd}})",
        "rdn dn_source dn 1k",
        f"vup up_source 0 pwl(0 {{vdd}} {RISE_EDGE:g} {{vdd}} {RISE_EDGE + 2e-9:g} 0)",
        "rup up_source up_b 1k",
        "",
        *array_line("p", "topp", {high[0]: "dn", low[0]: "up_b"}),
        *core_loads("p", "topp", "other"),
        "",
        ".option reltol=1e-4",
        f".tran 1n {RISE_EDGE + EDGE_SPAN:g} 0 10n",
        ".control",
        "run",
        "wrdata driver.txt v(dn) v(up_b) v(topp) v(vdd)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def switch_deck(header, netlist):
    """Both switches into their arrays: Ron staircase, then three samples and holds."""
    # staircase while tracking, full scale held against the other end, then zero
    points = [(0.0, STAIRCASE[0])]
    for index in range(1, len(STAIRCASE)):
        change = STAIRCASE_START + 0.1e-6 + STAIRCASE_STEP * (index - 1)
        points += [(change, STAIRCASE[index - 1]), (change + 2e-9, STAIRCASE[index])]
    points += [(10.7e-6, 0.4), (10.702e-6, -0.4), (30.7e-6, -0.4), (30.702e-6, 0.4), (44.1e-6, 0.4), (44.102e-6, 0.0)]
    source = {side: " ".join(f"{when:.6g} {{vcm{sign * level:+g}}}" for when, level in points)
              for side, sign in (("p", 1), ("n", -1))}
    lines = [
        "* sampling switches into their arrays",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".include {STDCELLS}",
        "",
        "* supplies ramp from 0 V, hold until the first track",
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vddd vddd 0 pwl(0 0 2u {vdd})",
        "vrefs vref_source 0 {vref}",
        "rref vref_source vref 100",
        "vclk clk_cmp 0 0",
        "",
        "* track 4-10.5 us, 24-30.5 us and 44-50.5 us through the kit buffers",
        "vtrack track_in 0 pulse(0 {vdd} 4u 2n 2n 6.498u 20u)",
        "vtrack_b track_b_in 0 pwl(0 0 2u {vdd} 4u {vdd} 4.002u 0 10.5u 0 10.502u {vdd}",
        "+ 24u {vdd} 24.002u 0 30.5u 0 30.502u {vdd} 44u {vdd} 44.002u 0 50.5u 0 50.502u {vdd})",
        "xbuffer smp track_in vddd 0 sg13g2_buf_2",
        "xbuffer_b smp_b track_b_in vddd 0 sg13g2_buf_2",
        "xwire_smp smp 0 cparasitic c=10f",
        "xwire_smp_b smp_b 0 cparasitic c=10f",
        "",
        "* pump clock through a kit buffer, rising as each track starts",
        "vpump pump_in 0 pulse(0 {vdd} 0 2n 2n 498n 1u)",
        "xbuffer_pump clk_pump pump_in vddd 0 sg13g2_buf_1",
        "",
        "* inputs behind 1 kohm",
        f"vsourcep sourcep 0 pwl({source['p']})",
        f"vsourcen sourcen 0 pwl({source['n']})",
        "rsourcep sourcep vinp 1k",
        "rsourcen sourcen vinn 1k",
        "",
        "* Ron test current, off 1.1 us before the switch opens",
        f"itestp topp 0 pulse(0 {TEST_CURRENT:g} 4.1u 2n 2n 5.3u 1)",
        f"itestn topn 0 pulse(0 {TEST_CURRENT:g} 4.1u 2n 2n 5.3u 1)",
        "",
        "* switches, arrays and comparator input",
        "xswp vinp topp smp smp_b clk_pump vdd 0 bootswitch",
        "xswn vinn topn smp smp_b clk_pump vdd 0 bootswitch",
        *array_line("p", "topp"),
        *array_line("n", "topn"),
        "xpre topp topn clk_cmp prep pren vdd 0 preamp",
        f"xwtp topp 0 cparasitic c={DAC_LIN.top_wire()}",
        f"xwtn topn 0 cparasitic c={DAC_LIN.top_wire()}",
        "",
        ".option reltol=1e-4",
        "* start every node at 0 V, the state before the supplies ramp",
        ".tran 1n 64.5u 0 5n uic",
        ".control",
        "run",
        "wrdata switch.txt v(vinp) v(vinn) v(topp) v(topn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def comparator_deck(header, netlist):
    """The comparator's noise bench, with the corner's models and cells."""
    body = (ROOT / "benches" / "comp_noise.sp").read_text().splitlines()[1:]
    return "\n".join(["* comparator noise estimate", f'.include "{header}"', f'.include "{netlist}"', *body, ""])


# measure

def measure_parameters(folder, header, netlist):
    """Simulate the blocks at this corner and return the model's parameters."""
    folder = Path(folder)
    corner = corner_environment()
    weights, halves = package_weights()

    # array capacitances with the core's top-plate loads
    print("simulating the arrays by AC")
    p_side, n_side = DAC_LIN.measure_converter(folder, header, netlist, os.environ.get("SIGNOFF_SEED", ""))

    # driver time constants on the largest halves
    print("simulating the drivers on the largest halves")
    DAC_LIN.run_ngspice(expand(driver_deck(header, netlist)), folder, "model_driver")
    time, values = read_wrdata(folder / "driver.txt", 4)
    supply = float(values[-1, 3])
    tau_fall, delay_fall, fall_step = time_constant(time, values[:, 0], values[:, 2], FALL_EDGE, EDGE_SPAN, supply)
    tau_rise, delay_rise, rise_step = time_constant(time, values[:, 1], values[:, 2], RISE_EDGE, EDGE_SPAN, supply)
    if fall_step >= 0 or rise_step <= 0:
        raise MeasurementError(f"the plate moves {fall_step:.4g} V on the fall and {rise_step:.4g} V on the rise")

    # switch on-resistance, sampling offset and droop
    print("simulating the sampling switches")
    DAC_LIN.run_ngspice(expand(switch_deck(header, netlist)), folder, "model_switch")
    time, values = read_wrdata(folder / "switch.txt", 4)
    instants = [STAIRCASE_START + STAIRCASE_STEP * index for index in range(len(STAIRCASE))]
    ron_p = on_resistance(time, values[:, 0], values[:, 2], TEST_CURRENT, instants)
    ron_n = on_resistance(time, values[:, 1], values[:, 3], TEST_CURRENT, instants)
    offsets, droops = hold_figures(time, (values[:, 0], values[:, 1]), (values[:, 2], values[:, 3]), HOLD_STARTS)
    levels = [corner["vcm"] + level for level in STAIRCASE]
    ron = worse_side(ron_p, ron_n[::-1])

    # comparator noise, an estimate from .noise
    print("simulating the comparator's noise (an estimate from .noise)")
    output = DAC_LIN.run_ngspice(expand(comparator_deck(header, netlist)), folder, "model_comparator")
    noise = DAC_LIN.read_values(output, ["noise_uv"])["noise_uv"] * 1e-6

    order = np.argsort(HELD_VOLTS)
    return Parameters(
        p_side=p_side,
        n_side=n_side,
        vref=corner["vref"],
        kelvin=corner["temp"] + 273.15,
        tau_fall=tau_fall,
        tau_rise=tau_rise,
        delay_fall=delay_fall,
        delay_rise=delay_rise,
        settle_time=CLOCK_PERIOD / 2,
        ron_volts=tuple(levels),
        ron=tuple(ron),
        held_volts=tuple(np.array(HELD_VOLTS)[order]),
        droop_volts=tuple(np.array(droops)[order]),
        injection_volts=tuple(np.array(offsets)[order]),
        comparator_noise=noise,
        vcm=corner["vcm"],
    )


def describe(parameters, weights=None):
    """Lines that give the parameters, figures as 'name = number'."""
    if weights is None:
        weights, _ = package_weights()
    unit = parameters.vref / sum(weights)
    return [
        f"tau_fall_ns = {parameters.tau_fall * 1e9:.4f}",
        f"tau_rise_ns = {parameters.tau_rise * 1e9:.4f}",
        f"delay_fall_ns = {parameters.delay_fall * 1e9:.4f}",
        f"delay_rise_ns = {parameters.delay_rise * 1e9:.4f}",
        f"ron_max_ohm = {max(parameters.ron):.2f}",
        "held inputs (V): " + " ".join(f"{value:+.2f}" for value in parameters.held_volts),
        "droop in 13 us (LSB): " + " ".join(f"{value / (2 * unit):+.4f}" for value in parameters.droop_volts),
        "sampling offset (LSB): " + " ".join(f"{value / (2 * unit):+.4f}" for value in parameters.injection_volts),
        f"droop_max_lsb = {max(abs(value) for value in parameters.droop_volts) / (2 * unit):.4f}",
        f"comparator_noise_uv = {parameters.comparator_noise * 1e6:.2f}",
        "comparator noise is an estimate from .noise: ngspice's devices are silent in transient",
    ]
