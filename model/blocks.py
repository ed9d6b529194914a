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

# switch bench: Ron staircase while tracking, then a hold at each level
STAIRCASE = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
STAIRCASE_START = 4.5e-6
STAIRCASE_STEP = 0.6e-6
TEST_CURRENT = 10e-6
FIRST_TRACK = 4e-6
TRACK_TIME = 6.5e-6
PERIOD = 20e-6
HELD_VOLTS = [0.8, 0.6, 0.4, 0.2, 0.0, -0.2, -0.4, -0.6, -0.8]
HOLD_STARTS = [FIRST_TRACK + TRACK_TIME + PERIOD * index for index in range(len(HELD_VOLTS))]
OFFSET_READ = 0.15e-6
DISTURB = 0.2e-6
DROOP_START = 0.45e-6
SWITCH_STOP = HOLD_STARTS[-1] + DROOP_START + HOLD_TIME + 0.05e-6
# The droop that this deck reads depends on the step cap and does not settle as
# it shrinks. Hand runs of the +0.8 V hold at tt gave -0.17, +0.02, +0.15, -0.34,
# -0.18 and +0.15 LSB for 0.5, 1, 2, 5, 10 and 20 ns, where the offsets agreed
# within 0.01 LSB. 5 ns is kept from the three-level deck for its run time.
SWITCH_TMAX = 5e-9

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
    input just before, the droop the change over HOLD_TIME from DROOP_START in.
    A record that ends before the last hold does, or holds a value that is not
    a number, fails rather than be read at its end.
    """
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in (*inputs, *plates)]
    if time.ndim != 1 or time.size < 2 or any(column.shape != time.shape for column in columns):
        raise MeasurementError("the switch record's time and waveforms differ in length")
    if not all(np.all(np.isfinite(column)) for column in (time, *columns)):
        raise MeasurementError("the switch record holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the switch record's time runs backwards")
    needed = (min(starts) - 5e-9, max(starts) + DROOP_START + HOLD_TIME)
    if time[0] > needed[0] or time[-1] < needed[1]:
        raise MeasurementError(f"the switch record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                               f"the holds {needed[0]:.4g} to {needed[1]:.4g} s")

    input_difference = columns[0] - columns[1]
    plate_difference = columns[2] - columns[3]
    offsets, droops = [], []
    for start in starts:
        sampled = np.interp(start - 5e-9, time, input_difference)
        held = np.interp(start + OFFSET_READ, time, plate_difference)
        first = np.interp(start + DROOP_START, time, plate_difference)
        last = np.interp(start + DROOP_START + HOLD_TIME, time, plate_difference)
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


def far_end(level):
    """The opposite full-scale end, which the input moves to while a level is held. Zero moves to the negative end."""
    return -HELD_VOLTS[0] if level >= 0 else HELD_VOLTS[0]


def input_points():
    """(time, differential input) corners of the source: staircase, then each level held and disturbed."""
    points = [(0.0, 2 * STAIRCASE[0])]
    for index in range(1, len(STAIRCASE)):
        change = STAIRCASE_START + 0.1e-6 + STAIRCASE_STEP * (index - 1)
        points += [(change, 2 * STAIRCASE[index - 1]), (change + 2e-9, 2 * STAIRCASE[index])]
    if 2 * STAIRCASE[-1] != HELD_VOLTS[0]:
        raise MeasurementError(f"the staircase ends at {2 * STAIRCASE[-1]} V, the first hold is of {HELD_VOLTS[0]} V")

    # move to the far end in each hold, and to the next level as its track starts
    level = HELD_VOLTS[0]
    for index, start in enumerate(HOLD_STARTS):
        points += [(start + DISTURB, level), (start + DISTURB + 2e-9, far_end(level))]
        if index + 1 < len(HOLD_STARTS):
            track = start + PERIOD - TRACK_TIME + 0.1e-6
            points += [(track, far_end(level)), (track + 2e-9, HELD_VOLTS[index + 1])]
            level = HELD_VOLTS[index + 1]
    return points


def track_points():
    """smp_b corners: high with the supply ramp, low in each track."""
    points = [(0.0, "0"), (2e-6, "{vdd}")]
    for start in HOLD_STARTS:
        track = start - TRACK_TIME
        points += [(track, "{vdd}"), (track + 2e-9, "0"), (start, "0"), (start + 2e-9, "{vdd}")]
    return points


def pwl_source(name, node, points, per_line=4):
    """A PWL source to ground, its corners written a few to a line."""
    pairs = [f"{when:.6g} {value}" for when, value in points]
    lines = [f"{name} {node} 0 pwl({' '.join(pairs[:per_line])}"]
    lines += ["+ " + " ".join(pairs[index:index + per_line]) for index in range(per_line, len(pairs), per_line)]
    lines[-1] += ")"
    return lines


def switch_deck(header, netlist):
    """Both switches into their arrays: Ron staircase, then a sample and a disturbed hold at each level."""
    points = input_points()
    sources = {side: [(when, f"{{vcm{sign * level / 2:+g}}}") for when, level in points]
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
        f"* track {TRACK_TIME * 1e6:g} us every {PERIOD * 1e6:g} us from {FIRST_TRACK * 1e6:g} us, "
        "through the kit buffers",
        f"vtrack track_in 0 pulse(0 {{vdd}} {FIRST_TRACK:g} 2n 2n {TRACK_TIME - 2e-9:.6g} {PERIOD:g})",
        *pwl_source("vtrack_b", "track_b_in", track_points()),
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
        *pwl_source("vsourcep", "sourcep", sources["p"]),
        *pwl_source("vsourcen", "sourcen", sources["n"]),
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
        ".save v(vinp) v(vinn) v(topp) v(topn)",
        "* start every node at 0 V, the state before the supplies ramp",
        f".tran 1n {SWITCH_STOP:.6g} 0 {SWITCH_TMAX:g} uic",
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
