#!/usr/bin/env python3
"""DAC array capacitances by AC: linearity, half error and top-plate parasitic."""

import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.converter import CONVERSIONS, CYCLES, LEVEL_DBFS, static_sndr_db  # noqa: E402
from model.linearity import (MeasurementError, Side, check_side, linearity, package_weights,  # noqa: E402
                             parasitic_share, step_sizes)

CELL = "dac_array"
UNIT_MODEL = "cap_cmim"
UNIT_W = "1.5e-6"
UNIT_L = "1.5e-6"
FREQUENCY = 1e6
CORE = ROOT / "spice" / "pot_radix_core.spice"
SIDES = ("p", "n")
# Mismatch of a side is about 0.67 % a unit, so a P/N difference below this
# share means that the draws did not act, and one above it at nominal means
# that the two sides are not built alike.
ALIKE = 1e-9


class BenchError(RuntimeError):
    """A simulation or a netlist that the bench can't use."""


# read the simulated netlist

def statements(text):
    """The netlist's lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] in "*$":
            continue
        line = re.sub(r"\s+(\$|;).*", "", line)
        if line[0] == "+":
            if not lines:
                raise MeasurementError(f"a continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, instances)} with each instance as (name, nodes, model, parameters), names in lower case."""
    found, current = {}, None
    for line in statements(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        first = words[0].lower()
        if first == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[current] = (ports, [])
        elif first == ".ends":
            current = None
        elif current is not None and first.startswith("x"):
            positional = [word.lower() for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(positional) < 3:
                raise MeasurementError(f"instance without nodes or model in {current}: {line!r}")
            found[current][1].append((positional[0], positional[1:-1], positional[-1], parameters))
    return found


def multiplier(parameters, where):
    word = parameters.get("m", parameters.get("mult", "1"))
    try:
        return float(word)
    except ValueError:
        raise MeasurementError(f"{where}: m = {word!r} is not a number") from None


def count_units(text, cell=CELL):
    """Unit capacitors on the top plate of one array, through any nested subcircuits.

    Each unit must be its own instance with m = 1, since copies made with m
    share one mismatch draw. A capacitor with both plates on the top plate
    holds no charge and is not counted.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasurementError(f"the netlist defines no subcircuit {cell}")
    ports, _ = cells[cell]
    if "top" not in ports:
        raise MeasurementError(f"{cell} has no port top: {ports}")

    def walk(name, top, path, depth):
        if depth > 20:
            raise MeasurementError(f"subcircuits nest too deep at {path}")
        units = 0
        for instance, nodes, model, parameters in cells[name][1]:
            where = f"{path}.{instance}"
            if multiplier(parameters, where) != 1:
                raise MeasurementError(f"{where} ({model}) carries m = {parameters.get('m', parameters.get('mult'))}, "
                                       "so its copies share one mismatch draw")
            if model == UNIT_MODEL:
                # a dummy with both plates on the top plate is shorted, not a unit
                units += nodes.count(top) == 1
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(nodes):
                    raise MeasurementError(f"{where} has {len(nodes)} nodes, {model} {len(inner)} ports")
                if top in nodes:
                    units += sum(walk(model, port, where, depth + 1) for port, node in zip(inner, nodes) if node == top)
        return units

    return walk(cell, "top", cell, 0)


def top_wire(core=CORE):
    """The core's top-plate wire estimate, as written there, so both stay alike."""
    found = re.findall(r"(?im)^xwt([pn])\s+top\1\s+vss\s+cparasitic\s+c=(\S+)\s*$", Path(core).read_text())
    values = dict(found)
    if sorted(values) != ["n", "p"] or values["n"] != values["p"]:
        raise MeasurementError(f"{core} holds no single top-plate wire estimate for both sides: {found}")
    return values["p"]


# write the decks

def array_nets(side):
    """Node list of one dac_array instance, in its port order."""
    _, halves = package_weights()
    high = [f"bh{side}{index}" for index in sorted(halves, reverse=True)]
    low = [f"bl{side}{index}" for index in sorted(halves, reverse=True) if halves[index][1]]
    return high, low, f"bt{side}"


def bottom_plates(side):
    """Every bottom plate of a side on its own source at its sampled level."""
    high, low, termination = array_nets(side)
    lines = [f"v{net} {net} 0 {{vref}}" for net in high]
    lines += [f"v{net} {net} 0 0" for net in low + [termination]]
    return lines


def array_instance(side, top):
    high, low, termination = array_nets(side)
    return f"xarr{side} {top} {' '.join(high + low)} {termination} 0 {CELL}"


def capacitance_lets(side, top):
    """Capacitances from the AC currents: the top plate's and each bottom plate's."""
    high, low, termination = array_nets(side)
    omega = f"(2*pi*{FREQUENCY:g})"
    lines = [f"let cap_{top} = -imag(v{top}#branch)/{omega}"]
    lines += [f"let cap_{net} = imag(v{net}#branch)/{omega}" for net in high + low + [termination]]
    return lines, [f"cap_{top}"] + [f"cap_{net}" for net in high + low + [termination]]


def converter_deck(header, netlist):
    """Both sides with the core's top-plate loads, each top plate driven in turn."""
    wire = top_wire()
    lines = [
        "* DAC arrays by AC, top plates loaded as in the core",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supplies, switches in hold, comparator in reset",
        "vdda vdda 0 {vdd}",
        "vsmp smp 0 0",
        "vsmpb smp_b 0 {vdd}",
        "vclk clk_cmp 0 0",
        "vpump clk_pump 0 0",
        "",
        "* inputs at vcm behind 1 kohm",
        "vinps vinp_source 0 {vcm}",
        "rinp vinp_source vinp 1k",
        "vinns vinn_source 0 {vcm}",
        "rinn vinn_source vinn 1k",
        "",
        "* core loads on the top plates",
        "xswp vinp topp smp smp_b clk_pump vdda 0 bootswitch",
        "xswn vinn topn smp smp_b clk_pump vdda 0 bootswitch",
        "xpre topp topn clk_cmp prep pren vdda 0 preamp",
        "xlat prep pren clk_cmp cmp cmp_b vdda 0 latch",
        f"xwtp topp 0 cparasitic c={wire}",
        f"xwtn topn 0 cparasitic c={wire}",
        "",
        "* top plates held at vcm",
        "vtopp topp 0 dc {vcm} ac 1",
        "vtopn topn 0 dc {vcm} ac 0",
        "",
        "* arrays, one a side",
    ]
    names = []
    for side in SIDES:
        lines += [array_instance(side, f"top{side}"), *bottom_plates(side), ""]
    lines += [".control", "set numdgt=12"]
    for side, other in (("p", "n"), ("n", "p")):
        lets, found = capacitance_lets(side, f"top{side}")
        lines += [f"alter vtop{side} acmag=1", f"alter vtop{other} acmag=0", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        lines += lets + [f"print {name}" for name in found]
        names += found
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def halves_deck(header, netlist):
    """One side without loads, and a lone unit, driven together."""
    lines = [
        "* DAC array halves by AC against a lone unit",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* array with its top plate at vcm",
        "vtopp topp 0 dc {vcm} ac 1",
        array_instance("p", "topp"),
        *bottom_plates("p"),
        "",
        "* lone kit unit",
        "vtopu topu 0 dc {vcm} ac 1",
        f"xunit topu unitb {UNIT_MODEL} w={UNIT_W} l={UNIT_L}",
        "vunitb unitb 0 0",
        "",
        ".control",
        "set numdgt=12",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    ]
    lets, names = capacitance_lets("p", "topp")
    lets.append(f"let cap_unitb = imag(vunitb#branch)/(2*pi*{FREQUENCY:g})")
    names.append("cap_unitb")
    lines += lets + [f"print {name}" for name in names] + [".endc", ".end", ""]
    return "\n".join(lines), names


# run and read ngspice

def run_ngspice(deck, folder, name):
    """Write the deck, run it in batch mode and return its output; any error fails."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + "\n---- stderr ----\n" + done.stderr)
    print(f"ngspice {name}.sp ran in {time.monotonic() - started:.1f} s, log in {folder / (name + '.log')}")
    problems = [line for line in (done.stdout + "\n" + done.stderr).splitlines()
                if re.search(r"(?i)^\s*(error|fatal)\b|aborted|invalid|not available|no such|timestep too small|"
                             r"unable to open|too (few|many) parameters|could not find", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {problems[:3]}")
    return done.stdout


def read_values(text, names):
    """{name: value} for each expected 'name = number' line, exactly once each."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"unparsed value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{line.strip()!r} is not finite")
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        found[name] = value
    if missing := [name for name in names if name not in found]:
        raise MeasurementError(f"no value for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return found


def side_of(values, side, halves, top=None):
    """A side's halves, termination and parasitic in farads."""
    top = top or f"top{side}"
    high = {index: values[f"cap_bh{side}{index}"] for index in halves}
    low = {index: values[f"cap_bl{side}{index}"] for index, (_, count) in halves.items() if count}
    termination = values[f"cap_bt{side}"]
    parasitic = values[f"cap_{top}"] - sum(high.values()) - sum(low.values()) - termination

    # take a rounding residue of an unloaded top plate as no parasitic
    if -1e-9 * values[f"cap_{top}"] < parasitic < 0:
        parasitic = 0.0
    return check_side(Side(high, low, termination, parasitic), halves, f"{side.upper()} side")


def half_error(side, unit, halves, termination_units):
    """Largest |C / C_unit - n| over the halves and the termination, in units."""
    if not (math.isfinite(unit) and unit > 0):
        raise MeasurementError(f"the lone unit measures {unit}")
    errors = [abs(side.high[index] / unit - high) for index, (high, _) in halves.items()]
    errors += [abs(side.low[index] / unit - low) for index, (_, low) in halves.items() if low]
    errors.append(abs(side.termination / unit - termination_units))
    return max(errors)


def sides_differ(p_side, n_side):
    pairs = [(p_side.high[index], n_side.high[index]) for index in p_side.high]
    pairs += [(p_side.low[index], n_side.low[index]) for index in p_side.low]
    pairs.append((p_side.termination, n_side.termination))
    return max(abs(p - n) / max(p, n) for p, n in pairs)


def worst_step(p_side, n_side, weights, halves):
    """(index, signed error in units) of the step furthest from its weight, attenuation removed."""
    bare = [dataclasses.replace(check_side(side, halves), parasitic=0.0) for side in (p_side, n_side)]
    down, up = step_sizes(*bare, weights, halves)
    errors = [(abs(error), index, error)
              for steps in (down, up) for index, error in zip(sorted(halves), steps - weights[1:])]
    _, index, error = max(errors)
    return index, float(error)


# run one mode

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run the bench through signoff") from None
    return folder, header, netlist, os.environ.get("SIGNOFF_SEED", "")


def checked_units(netlist):
    units = count_units(Path(netlist).read_text())
    weights, _ = package_weights()
    print(f"{units} unit instances on the top plate of {CELL} in {netlist}")
    if units < sum(weights):
        raise MeasurementError(f"{CELL} holds {units} unit capacitors on its top plate, fewer than {sum(weights)}")
    return units


def measure_converter(folder, header, netlist, seed):
    weights, halves = package_weights()
    deck, names = converter_deck(header, netlist)
    values = read_values(run_ngspice(deck, folder, "dac_lin"), names)
    p_side, n_side = (side_of(values, side, halves) for side in SIDES)

    # check that mismatch acts on each side alone
    difference = sides_differ(p_side, n_side)
    print(f"largest P/N difference of a half {difference:.3e} of its value ({'sample ' + seed if seed else 'nominal'})")
    if seed and difference < ALIKE:
        raise MeasurementError(f"P and N halves are alike in mismatch sample {seed}, so the sides share their draws")
    if not seed and difference > ALIKE:
        raise MeasurementError("P and N halves differ at nominal, so the two sides are not built alike")
    return p_side, n_side


def main(mode):
    folder, header, netlist, seed = environment()
    weights, halves = package_weights()
    units = checked_units(netlist)

    if mode == "linearity":
        p_side, n_side = measure_converter(folder, header, netlist, seed)
        figures = linearity(p_side, n_side, weights, halves)
        print("model on the measured halves, end-point fit, sweep of 1/256 unit")
        for name in ("dnl_lsb", "inl_lsb"):
            print(f"{name} = {figures[name]:.4f}")
        for name in ("reversals", "missing_codes"):
            print(f"{name} = {figures[name]}")
        print(f"weight_error_units = {figures['weight_error_units']:.4f}")
        print(f"units_p = {units}")
        print(f"units_n = {units}")
        print(f"parasitic_pct = {figures['parasitic_pct']:.4f}")

        # sine through this sample's weights alone
        print(f"model sine through the measured transfer alone: {CONVERSIONS} conversions, {CYCLES} cycles, "
              f"{LEVEL_DBFS} dBFS, no noise, offset, settling or switch")
        print(f"sndr_db = {static_sndr_db(p_side, n_side, weights, halves):.3f}")
        return 0

    if mode == "nominal":
        if seed:
            raise BenchError(f"the nominal transfer takes no mismatch draw, but sample {seed} was asked for")
        p_side, n_side = measure_converter(folder, header, netlist, seed)
        figures = linearity(p_side, n_side, weights, halves)
        print("model on the nominal halves, no mismatch draw, end-point fit, sweep of 1/256 unit")
        for name in ("dnl_lsb", "inl_lsb"):
            print(f"{name} = {figures[name]:.4f}")
        print(f"reversals = {figures['reversals']}")
        index, error = worst_step(p_side, n_side, weights, halves)
        print(f"worst_step = {index}")
        print(f"step_error_units = {error:+.4f}")
        return 0

    if mode == "parasitic":
        p_side, n_side = measure_converter(folder, header, netlist, seed)
        for side, measured in zip(SIDES, (p_side, n_side)):
            print(f"parasitic_{side}_ff = {measured.parasitic * 1e15:.3f}")
            print(f"switched_{side}_pf = {(sum(measured.high.values()) + sum(measured.low.values())) * 1e12:.4f}")
        print(f"parasitic_pct = {max(parasitic_share(side) for side in (p_side, n_side)):.4f}")
        return 0

    if mode == "halves":
        if seed:
            raise BenchError(f"the half error is a nominal figure, but sample {seed} was asked for")
        deck, names = halves_deck(header, netlist)
        values = read_values(run_ngspice(deck, folder, "array_halves"), names)
        side = side_of(values, "p", halves)
        unit = values["cap_unitb"]
        print(f"unit_ff = {unit * 1e15:.5f}")
        print(f"lone_unit_error_units = {half_error(side, unit, halves, weights[0]):.5f}")

        # judge each half against the array's mean unit
        # Wiring that every unit carries alike scales all weights together and costs no
        # linearity, so only the departure from the mean unit is a weight error.
        mean = (sum(side.high.values()) + sum(side.low.values()) + side.termination) / sum(weights)
        print(f"mean_unit_ff = {mean * 1e15:.5f}")
        print(f"half_error_units = {half_error(side, mean, halves, weights[0]):.5f}")
        return 0

    raise BenchError(f"unknown mode {mode!r}: linearity, nominal, halves or parasitic")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: dac_lin.py linearity|nominal|halves|parasitic")
    try:
        sys.exit(main(sys.argv[1]))
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"dac_lin: {error}")
