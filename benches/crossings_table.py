#!/usr/bin/env python3
"""Crossings table: writes the figure and run-time tables of doc/crossings.md from `make crossings` runs."""

import math
import re
import sys
import tomllib
from pathlib import Path

ROW_FILES = ["signoff/pot_radix.toml", "signoff/pot_radix.limits.toml"]
ROWS = [
    "dnl",
    "inl",
    "code_reversals",
    "driver_settling",
    "comparator_resolution",
    "preamp_energy",
    "latch_energy",
    "comparator_kickback",
    "comparator_noise",
    "switch_ron",
    "switch_injection",
    "switch_droop",
    "switch_energy",
    "switch_stress",
    "switch_junctions",
    "switch_first_sample",
    "switch_startup_stress",
    "switch_startup_junctions",
    "switch_long_track",
    "switch_long_track_stress",
    "switch_long_track_junctions",
    "converts_dc",
    "gain_error",
    "analog_power",
]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(Exception):
    pass


def read_rows(root, names=None):
    """The rows named in ROWS, in that order, and the sign-off corners."""
    rows, corners = {}, []
    for name in ROW_FILES:
        with open(root / name, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec
        corners += [corner["name"] for corner in config.get("corner", [])]
    names = ROWS if names is None else names
    missing = [name for name in names if name not in rows]
    if missing:
        raise TableError(f"no row {', '.join(missing)} in {' or '.join(ROW_FILES)}")
    if not corners:
        raise TableError(f"no corner in {' or '.join(ROW_FILES)}")
    return [rows[name] for name in names], corners


def judged(spec, corners):
    """False for a row that the specification holds at fewer corners than sign-off has."""
    return "corners" not in spec or set(spec["corners"]) >= set(corners)


def limit_text(spec, corners):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "max" in spec:
        text = f"<= {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f">= {spec['min']:g}{unit}"
    else:
        raise TableError(f"row {spec['name']} has no limit")
    if spec.get("stretch"):
        text += " (stretch)"
    if not judged(spec, corners):
        text += f" (row at {', '.join(spec['corners'])} only)"
    return text


def excess(spec, value):
    """How far a value lies beyond the row's limits, negative inside them."""
    beyond = []
    if "max" in spec:
        beyond.append(value - spec["max"])
    if "min" in spec:
        beyond.append(spec["min"] - value)
    if not beyond:
        raise TableError(f"row {spec['name']} has no limit")
    return max(beyond)


def worst(spec, values):
    """The value that lies farthest towards or beyond the row's limits."""
    return max(values, key=lambda value: excess(spec, value))


def read_values(text, where):
    """The numbers of one printed figure: a value, or a range LOW..HIGH with an optional (sigma S)."""
    match = re.fullmatch(rf"({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma {NUMBER}\))?", text)
    if not match:
        raise TableError(f"{where}: {text!r} is not a number or a range")
    values = [float(word) for word in match.groups() if word is not None]
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{where}: {text!r} is not finite")
    return values


def read_run(folder, run):
    """The figures that signoff printed for one run, and its wall time."""
    bench, corner = run.split(".")
    log = folder / f"{run}.log"
    if not log.is_file():
        failed = " (the run failed)" if (folder / f"{run}.failed").is_file() else ""
        raise TableError(f"no log {log}{failed}")
    text = log.read_text()
    lines = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}(?: mismatch)?: (.+)$", text)
    if len(lines) != 1:
        raise TableError(f"{log}: expected one line of figures for {bench} at {corner}, found {len(lines)}")
    figures = {}
    for item in lines[0].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise TableError(f"{log}: can't read {item!r}")
        figures[name] = read_values(value, f"{log} {name}")
    wall = re.findall(r"(?m)^wall_seconds = (\d+)$", text)
    if len(wall) != 1:
        raise TableError(f"{log}: no wall_seconds line")
    return figures, int(wall[0])


def figure_cell(spec, values, corners):
    value = worst(spec, values)
    text = f"{value:.4g}"
    if judged(spec, corners) and excess(spec, value) > 0:
        text += " (missed)"
    return text, judged(spec, corners) and excess(spec, value) > 0


def tables(crossings, folder, runs, specs, corners):
    """Markdown lines of the figure table and the wall-time table, and the number of misses."""
    lines = ["| row | figure | limit | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    misses = 0
    for spec in specs:
        bench, figure = spec["figure"].split(".")
        cells = []
        for corner in crossings:
            run = f"{bench}.{corner}"
            if run not in runs:
                cells.append("not run")
            elif figure not in runs[run][0]:
                raise TableError(f"{folder / run}.log has no figure {figure}")
            else:
                text, missed = figure_cell(spec, runs[run][0][figure], corners)
                cells.append(text)
                misses += missed
        lines.append(f"| {spec['name']} | `{spec['figure']}` | {limit_text(spec, corners)} | " + " | ".join(cells) + " |")

    # wall time of each run
    benches = list(dict.fromkeys(run.split(".")[0] for run in runs))
    lines += ["", "| bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for bench in benches:
        cells = [f"{runs[f'{bench}.{corner}'][1]} s" if f"{bench}.{corner}" in runs else "not run" for corner in crossings]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines, misses


def main(arguments):
    if len(arguments) < 3:
        raise TableError("usage: crossings_table.py CONFIG FOLDER BENCH.CROSSING ...")
    root = Path.cwd()
    with open(arguments[0], "rb") as handle:
        crossings = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    folder = Path(arguments[1])
    runs = {}
    for run in arguments[2:]:
        if run.count(".") != 1 or run.split(".")[1] not in crossings:
            raise TableError(f"{run} is not BENCH.CROSSING with a crossing of {arguments[0]}")
        runs[run] = read_run(folder, run)
        print(f"read {run}", file=sys.stderr)

    # one column a crossing, the worst value of each run
    specs, corners = read_rows(root)
    lines, misses = tables(crossings, folder, runs, specs, corners)
    print("\n".join(lines))
    print(f"wrote {len(specs)} rows from {len(runs)} runs, {misses} figures miss their rows", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TableError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
