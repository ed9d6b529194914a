#!/usr/bin/env python3
"""Logic flow bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "flow" / "config.mk"
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
STA_SCRIPT = ROOT / "flow" / "logic_sta.tcl"
SDC = ROOT / "flow" / "sar_logic.sdc"
DESIGN_PATH = Path("ihp-sg13g2") / "sar_logic" / "base"
CORNERS = ("slow", "fast")
EXPECTED_UNCONSTRAINED = {"clk_cmp"}
# the load that the converter benches hang on cmp: a kit buffer and its wire
STAND_IN = ("sg13g2_buf_1", "A")
STAND_IN_WIRE_FF = 4.7

# cmp decides at random in 12 of the 20 clocks of a conversion
CMP_ACTIVITY = 0.3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def capacitance_range(text, what):
    """Largest value of an OpenSTA capacitance, written 'rise-fall' or as one value."""
    match = re.fullmatch(rf"({NUMBER})(?:-({NUMBER}))?", text)
    if not match:
        raise FlowError(f"{what}: '{text}' is not a capacitance")
    return max(number(part, what) for part in match.groups() if part is not None)


def one_line(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


# ---- report parsing ----

def parse_make_variables(text, names):
    """Values of 'NAME: value' lines that make print-NAME writes."""
    values = {}
    for name in names:
        value = one_line(text, rf"^{name}: (.*)$", f"make variable {name}").split()
        if not value:
            raise FlowError(f"make variable {name} is empty")
        values[name] = value
    return values


def parse_worst_slacks(text):
    """Setup (max) and hold (min) worst slack in ns from report_worst_slack."""
    return {kind: number(one_line(text, rf"^worst slack {kind} (\S+)\s*$", f"worst {kind} slack"),
                         f"worst {kind} slack")
            for kind in ("max", "min")}


def parse_clock_gate(text):
    """Hold and setup margins in ns of the enable at the gate ahead of clk_cmp."""
    return {kind: number(one_line(text, rf"^clock gate {kind} (\S+)\s*$", f"clock gate {kind}"),
                         f"clock gate {kind}")
            for kind in ("hold", "setup")}


def parse_unconstrained(text):
    """Names under check_setup's unconstrained endpoint warning; an empty list when it warns of none."""
    lines = text.split("\n")
    heads = [index for index, line in enumerate(lines)
             if re.match(r"Warning: There (?:is|are) \d+ unconstrained endpoints?\.", line)]
    if not heads:
        return []
    if len(heads) > 1:
        raise FlowError("more than one unconstrained endpoint warning")
    count = int(re.search(r"(\d+)", lines[heads[0]])[1])
    names = []
    for line in lines[heads[0] + 1:]:
        if not re.match(r"\s+\S", line):
            break
        names.append(line.strip())
    if len(names) != count:
        raise FlowError(f"unconstrained endpoints: warning counts {count}, lists {len(names)}")
    return names


def parse_net(text, net):
    """Total capacitance in fF and the load pins of a net from report_net."""
    lines = text.split("\n")
    heads = [index for index, line in enumerate(lines) if line.strip() == f"Net {net}"]
    if len(heads) != 1:
        raise FlowError(f"expected one report of net {net}, found {len(heads)}")
    block = []
    for line in lines[heads[0] + 1:]:
        if not line.strip() and "Load pins" in block:
            break
        block.append(line.strip())
    fields = dict(line.split(": ", 1) for line in block if ": " in line)
    if "Total capacitance" not in fields or "Number of loads" not in fields or "Load pins" not in block:
        raise FlowError(f"report of net {net} is incomplete")
    total = capacitance_range(fields["Total capacitance"], f"net {net} capacitance")
    loads = []
    for line in block[block.index("Load pins") + 1:]:
        load = re.fullmatch(r"(\S+) input \((\S+)\) (\S+)", line)
        if not load:
            raise FlowError(f"net {net}: unparsed load line '{line}'")
        loads.append((load[1], load[2], capacitance_range(load[3], f"pin {load[1]}")))
    if len(loads) != int(number(fields["Number of loads"], f"net {net} loads")) or not loads:
        raise FlowError(f"net {net}: {len(loads)} load lines against {fields['Number of loads']} loads")
    return {"total_ff": total, "loads": loads}


def parse_lib_pin(text, cell, pin):
    """Largest input capacitance in fF of a Liberty pin from report_lib_cell."""
    block = re.search(rf"^Cell {re.escape(cell)}\n(.*?)(?:^Timing arcs|\Z)", text, re.M | re.S)
    if not block:
        raise FlowError(f"no report of Liberty cell {cell}")
    value = one_line(block[1], rf"^ {re.escape(pin)} input (\S+)\s*$", f"{cell} pin {pin}")
    return capacitance_range(value, f"{cell} pin {pin}")


def parse_cell_area(text):
    return number(one_line(text, r"^cell area (\S+)\s*$", "cell area"), "cell area")


def parse_power(text):
    """Total power in uW from report_power, whose table is in watts."""
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, re.M):
        raise FlowError("power report without its header in watts")
    fields = one_line(text, r"^Total\s+(.*)$", "power total").split()
    if len(fields) != 5 or not fields[4].endswith("%"):
        raise FlowError(f"power total: unparsed line 'Total {' '.join(fields)}'")
    watts = [number(field, "power total") for field in fields[:4]]
    if abs(sum(watts[:3]) - watts[3]) > 0.01 * abs(watts[3]) + 1e-15:
        raise FlowError("power total is not the sum of its parts")
    return watts[3] * 1e6


def parse_drc_report(text):
    """Markers in the detailed router's DRC report; an empty report holds none."""
    markers = 0
    for line in text.split("\n"):
        if re.match(r"\s*violation type:", line):
            markers += 1
        elif line.strip() and not re.match(r"\s*(srcs|congestion information|bbox)\b", line):
            raise FlowError(f"DRC report: unparsed line '{line.strip()}'")
    return markers


def parse_route_log(text):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return int(counts[-1])


def corner_timing(text):
    """Setup and hold slack in ns at one corner, the clock gate's margins counted in."""
    unexpected = set(parse_unconstrained(text)) - EXPECTED_UNCONSTRAINED
    if unexpected:
        raise FlowError(f"unconstrained endpoints: {' '.join(sorted(unexpected))}")
    slacks = parse_worst_slacks(text)
    gate = parse_clock_gate(text)
    return {"setup": min(slacks["max"], gate["setup"]), "hold": min(slacks["min"], gate["hold"]),
            "path_setup": slacks["max"], "path_hold": slacks["min"],
            "gate_setup": gate["setup"], "gate_hold": gate["hold"]}


def route_violations(log_text, report_text):
    """Violations left by the detailed router, where its log and its DRC report agree."""
    counted = parse_route_log(log_text)
    markers = parse_drc_report(report_text)
    if counted != markers:
        raise FlowError(f"the router's log counts {counted} violations, its DRC report {markers}")
    return markers


def worst(corners, key):
    """Least value of key over the corners, with the corner that gives it."""
    if not corners:
        raise FlowError("no corner timed")
    name = min(corners, key=lambda corner: corners[corner][key])
    return corners[name][key], name


# ---- runs ----

def run(command, log, environment=None):
    start = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                              env=environment, check=False)
    if done.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}")
    return time.monotonic() - start


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def sta(mode, liberty, netlist, log, spef=None):
    environment = dict(os.environ, STA_MODE=mode, STA_LIBERTY=str(liberty), STA_NETLIST=str(netlist),
                       STA_SDC=str(SDC), STA_SPEF=str(spef or ""), STA_CMP_ACTIVITY=str(CMP_ACTIVITY))
    for path in (liberty, netlist, spef):
        if path is not None and not Path(path).is_file():
            raise FlowError(f"missing {path}")
    run(["sta", "-no_init", "-exit", str(STA_SCRIPT)], log, environment)
    return read(log)


def liberty_files(work, out):
    names = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES")
    log = out / "flow_variables.log"
    run(["make", "-s", "-C", str(work), "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
         f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={work}"] + [f"print-{name}" for name in names], log)
    found = parse_make_variables(read(log), names)
    files = {}
    for name, corner in zip(names, ("slow", "fast", "typ")):
        cells = [path for path in found[name] if "sg13g2_stdcell" in Path(path).name]
        if len(cells) != 1:
            raise FlowError(f"{name} holds {len(cells)} standard-cell Liberty files")
        files[corner] = Path(cells[0])
    return files


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "flow"

    # run the flow
    print(f"logic_flow: ORFS flow into {work}", flush=True)
    seconds = run([str(FLOW_SCRIPT), str(work)], out / "flow.log")
    print(f"logic_flow: flow done in {seconds:.0f} s", flush=True)
    results = work / "results" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    libraries = liberty_files(work, out)

    # time slow and fast, each Liberty alone
    corners = {}
    for corner in CORNERS:
        text = sta("routed", libraries[corner], results / "6_final.v", out / f"sta_{corner}.log",
                   results / "6_final.spef")
        corners[corner] = corner_timing(text)
        timing = corners[corner]
        print(f"logic_flow: {corner} paths setup {timing['path_setup']:.3f} ns, hold {timing['path_hold']:.3f} ns; "
              f"clock gate setup {timing['gate_setup']:.3f} ns, hold {timing['gate_hold']:.3f} ns", flush=True)
    setup, setup_corner = worst(corners, "setup")
    hold, hold_corner = worst(corners, "hold")
    gate_hold, _ = worst(corners, "gate_hold")

    # power, area and the load on cmp at typical
    typical = sta("routed", libraries["typ"], results / "6_final.v", out / "sta_typ.log", results / "6_final.spef")
    power = parse_power(typical)
    area = parse_cell_area(typical)
    routed = parse_net(typical, "cmp")
    synthesised_text = sta("synthesised", libraries["typ"], results / "1_2_yosys.v", out / "sta_synthesised.log")
    synthesised = parse_net(synthesised_text, "cmp")
    stand_in = parse_lib_pin(synthesised_text, *STAND_IN) + STAND_IN_WIRE_FF

    # routing violations
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    # report
    for label, net in (("synthesised", synthesised), ("routed", routed)):
        pins = ", ".join(f"{pin} {cell} {cap:.2f} fF" for pin, cell, cap in net["loads"])
        print(f"logic_flow: cmp loads, {label}: {pins}; net total {net['total_ff']:.2f} fF")
    print(f"logic_flow: stand-in {STAND_IN[0]} pin {STAND_IN[1]} and {STAND_IN_WIRE_FF} fF of wire, {stand_in:.2f} fF")
    print(f"logic_flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold']:.4f}")
    print(f"clock_gate_hold_ns = {gate_hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cmp_load_ff = {routed['total_ff']:.3f}")
    print(f"cmp_synthesised_ff = {synthesised['total_ff']:.3f}")
    print(f"cmp_stand_in_ff = {stand_in:.3f}")
    print(f"flow_s = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
