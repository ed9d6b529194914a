#!/usr/bin/env python3
"""Crossings table: writes the figure and run-time tables of doc/crossings.md from `make crossings` runs."""

import re
import sys
import tomllib
from pathlib import Path

ROW_FILES = ["signoff/pot_radix.toml", "signoff/pot_radix.limits.toml"]
ROWS = [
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
    "converts_dc",
    "gain_error",
    "analog_power",
]


class TableError(Exception):
    pass


def read_rows(root):
    rows = {}
    for name in ROW_FILES:
        with open(root / name, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise TableError(f"no row {', '.join(missing)} in {' or '.join(ROW_FILES)}")
    return [rows[name] for name in ROWS]


def limit_text(spec):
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
    if "corners" in spec:
        text += f" (row at {', '.join(spec['corners'])} only)"
    return text


def number_text(word, where):
    try:
        return f"{float(word):.4g}"
    except ValueError:
        raise TableError(f"{where}: {word!r} is not a number") from None


def read_run(folder, run):
    """The figures that signoff printed for one run, and its wall time."""
    bench, corner = run.split(".")
    log = folder / f"{run}.log"
    if not log.is_file():
        failed = " (the run failed)" if (folder / f"{run}.failed").is_file() else ""
        raise TableError(f"no log {log}{failed}")
    text = log.read_text()
    lines = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.+)$", text)
    if len(lines) != 1:
        raise TableError(f"{log}: expected one line of figures for {bench} at {corner}, found {len(lines)}")
    figures = {}
    for item in lines[0].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise TableError(f"{log}: can't read {item!r}")
        words = value.split("..")
        figures[name] = "..".join(number_text(word, f"{log} {name}") for word in words)
    wall = re.findall(r"(?m)^wall_seconds = (\d+)$", text)
    if len(wall) != 1:
        raise TableError(f"{log}: no wall_seconds line")
    return figures, int(wall[0])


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

    # figure table, one column a crossing
    lines = ["| row | figure | limit | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    for spec in read_rows(root):
        bench, figure = spec["figure"].split(".")
        cells = []
        for corner in crossings:
            run = f"{bench}.{corner}"
            if run not in runs:
                cells.append("not run")
            elif figure not in runs[run][0]:
                raise TableError(f"{folder / run}.log has no figure {figure}")
            else:
                cells.append(runs[run][0][figure])
        lines.append(f"| {spec['name']} | `{spec['figure']}` | {limit_text(spec)} | " + " | ".join(cells) + " |")

    # wall time of each run
    benches = list(dict.fromkeys(run.split(".")[0] for run in runs))
    lines += ["", "| bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for bench in benches:
        cells = [f"{runs[f'{bench}.{corner}'][1]} s" if f"{bench}.{corner}" in runs else "not run" for corner in crossings]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    print(f"wrote {len(ROWS)} rows from {len(runs)} runs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
