#!/usr/bin/env python3
"""Logic testbench and reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_pkg.sv", ROOT / "rtl" / "sar_logic.sv"]

# top module: (source, count of work done, figure)
TESTS = {
    "logic_tb": (ROOT / "tb" / "logic" / "logic_tb.sv", "conversions", "failures"),
    "logic_reset_tb": (ROOT / "tb" / "logic" / "logic_reset_tb.sv", "checks", "unknown_after_reset"),
}


class BenchError(RuntimeError):
    """A test that did not compile, did not finish or printed no clean result."""


def counts(text, names):
    """{name: N} from the lines `name = N`, each printed exactly once as a whole number."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        name = line.partition("=")[0].strip()
        if "=" not in line or name not in found:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled line {line!r}")
        found[name].append(int(match.group(1)))
    for name, values in found.items():
        if not values:
            raise BenchError(f"no line `{name} = N`")
        if len(values) > 1:
            raise BenchError(f"`{name} = N` printed {len(values)} times")
    return {name: values[0] for name, values in found.items()}


def run_test(top, source, names, folder, sources=SOURCES):
    """Compile and run one test, echo its output, and return its counts."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"

    # compile
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources), str(source)]
    done = subprocess.run(command, capture_output=True, text=True)
    for line in (done.stdout + done.stderr).splitlines():
        print(f"iverilog {top}: {line}")
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {Path(source).name} (exit {done.returncode})")

    # run, echoing each line under the test's name so that no echo reads as a figure
    started = time.monotonic()
    # A hung testbench ends at its own $fatal after a fixed span of simulated time.
    process = subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, cwd=folder)
    lines = []
    for line in process.stdout:
        lines.append(line)
        print(f"{top}: {line}", end="", flush=True)
    process.wait()
    text = "".join(lines)
    log.write_text(text)
    if process.returncode != 0:
        raise BenchError(f"vvp {top} exited {process.returncode}")
    print(f"{top} ran in {time.monotonic() - started:.1f} s, log in {log}")

    found = counts(text, names)
    if found[names[0]] == 0:
        raise BenchError(f"{top} made no {names[0]}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--require-zero", action="append", default=[], metavar="FIGURE",
                        choices=[figure for _, _, figure in TESTS.values()], help="exit 1 unless FIGURE is 0")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for top, (source, work, figure) in TESTS.items():
        figures[figure] = run_test(top, source, (work, figure), folder)[figure]

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 1 if any(figures[figure] for figure in args.require_zero) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"logic_tb: {error}")
