#!/usr/bin/env python3
"""Model agreement, transistor codes"""

import os
import queue
import re
import subprocess
import sys
import threading
import time
from numbers import Integral
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.measure import RecordError, codes_in, conversions, read_wrdata  # noqa: E402
from top_post import ideal_code, windows  # noqa: E402

INPUTS = [-0.70, -0.35, 0.01, 0.35, 0.70]
STOP = "106u"
CODE_MAX = 1023
COSIM = ROOT / "spice" / "sar_logic_cosim.spice"
IMAGE = ROOT / "build" / "rtl" / "sar_cosim.vvp"
IMAGE_ROOTED = '"$ROOT/build/rtl/sar_cosim.vvp"'
# ngspice lowers the case of a sim_args path, so the image is handed over by a
# lower-case name relative to the run folder.
IMAGE_LINK = "sar_cosim.vvp"
SAVED = ["done"] + [f"code{bit}" for bit in range(10)]

COSIM_FAILED = re.compile(r"unable to open input file|mismatched xspice/co-simulator|d_cosim failed|icarus shim failed|"
                          r"cannot open shared library|no entry function|\.vvp:\d+: syntax error", re.I)
TRANSIENT_STARTED = re.compile(r"^\s*(initial transient solution|operating point simulation skipped by 'uic')", re.I)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted due to error|timestep too small|no such command|"
                           r"unable to open|could not find|too (few|many) parameters|undefined parameter|"
                           r"message: .*(failed|cannot open|mismatched)", re.I)


class BenchError(RuntimeError):
    """A simulation that the bench can't use."""


# compare the codes

def max_diff_lsb(transistor_codes, model_codes):
    """Largest |transistor - model| over the inputs, in LSB (codes are LSB)."""
    transistor_codes, model_codes = list(transistor_codes), list(model_codes)
    if not transistor_codes or len(transistor_codes) != len(model_codes):
        raise RecordError(f"{len(transistor_codes)} transistor codes against {len(model_codes)} model codes")
    for name, codes in (("transistor", transistor_codes), ("model", model_codes)):
        for code in codes:
            if isinstance(code, bool) or not isinstance(code, Integral) or not 0 <= code <= CODE_MAX:
                raise RecordError(f"{name} code {code!r} is not a code from 0 to {CODE_MAX}")
    return max(abs(int(ours) - int(theirs)) for ours, theirs in zip(transistor_codes, model_codes))


# write the deck

def input_sources(volts, common):
    """PWL sources for the differential inputs, one conversion each from power-up.

    Each input after the first is stepped early in clock 19 of the conversion
    before it.
    """
    steps = [(0.0, volts[0])] + [(24.6e-6 + 20e-6 * index, value) for index, value in enumerate(volts[1:])]
    lines = []
    for name, sign in (("vinp", 1), ("vinn", -1)):
        points, level = [], None
        for start, value in steps:
            new = common + sign * value / 2
            if level is not None:
                points.append(f"{start * 1e6:.3f}u {level:.4f}")
                start += 2e-9
            points.append(f"{start * 1e6:.3f}u {new:.4f}")
            level = new
        lines.append(f"{name} {name}_source 0 pwl({' '.join(points)})")
    return lines


def cosim_copy(text, root=ROOT):
    """The logic subcircuit with its image at the linked name and the root written out."""
    if text.count(IMAGE_ROOTED) != 1:
        raise BenchError(f"{COSIM} holds {text.count(IMAGE_ROOTED)} sim_args of {IMAGE_ROOTED}, expected one")
    text = text.replace(IMAGE_ROOTED, f'"./{IMAGE_LINK}"')
    lines = [line.replace("$ROOT", str(root)) for line in text.splitlines() if not (line.startswith("*") and "$ROOT" in line)]
    return "\n".join([f"* {COSIM.name}, written for this run by benches/agree.py", *lines, ""])


def deck(header, netlist, volts, common, kit):
    lines = [
        "POT-RADIX model agreement, five DC inputs from one power-up",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "pot_radix_core.spice"}"',
        '.include "sar_logic_cosim.spice"',
        f'.include "{kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        f'.include "{ROOT / "benches" / "top_fixture.spice"}"',
        "",
        f"* {' '.join(f'{value:.2f}' for value in volts)} V differential, one conversion each",
        *input_sources(volts, common),
        "",
        ".save " + " ".join(f"v({name})" for name in SAVED),
        "* keep reltol at 1e-4, at 1e-3 the run stops with \"timestep too small\"",
        ".option reltol=1e-4",
        "* start every node at 0 V, the state before the supplies ramp, and cap the step at",
        "* 20 ns, since with 50 ns top_dc stopped at ss_cold on the extracted array",
        f".tran 2n {STOP} 0 20n uic",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata codes.txt " + " ".join(f"v({name})" for name in SAVED),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def prepare(folder, header, netlist, volts, common, kit):
    """Write the deck and the logic subcircuit into the folder and link the logic's image there."""
    if not IMAGE.is_file():
        raise BenchError(f"{IMAGE} is missing: run make rtl first")
    link = folder / IMAGE_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)
    (folder / "sar_logic_cosim.spice").write_text(cosim_copy(COSIM.read_text()))
    path = folder / "agree.sp"
    path.write_text(deck(header, netlist, volts, common, kit))
    (folder / "codes.txt").unlink(missing_ok=True)
    return path


# run ngspice

class CosimWatch:
    """Reads ngspice's output and fails at the first sign that the logic co-simulation did not start.

    With a missing or unreadable image ngspice goes on with a logic of no
    ports and can hang in its first steps, so the failure must be caught
    from the messages that come before.
    """

    def __init__(self):
        self.started = False

    def feed(self, line):
        if COSIM_FAILED.search(line):
            raise BenchError(f"the logic co-simulation did not start: {line.strip()}")
        if TRANSIENT_STARTED.search(line):
            self.started = True
        return self.started


def cosim_started(text):
    """Whether a log shows the transient starting with the logic in place; a failure raises."""
    watch = CosimWatch()
    for line in text.splitlines():
        watch.feed(line)
    return watch.started


def _pipe(stream, name, lines):
    for line in stream:
        lines.put((name, line))
    lines.put((name, None))


def run_ngspice(path):
    """Run the deck in batch mode and return its output, watching the co-simulation start."""
    folder = path.parent
    started_at = time.monotonic()
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    print(f"ngspice {path.name} started as process {process.pid}", flush=True)
    lines = queue.Queue()
    for stream, name in ((process.stdout, "out"), (process.stderr, "err")):
        threading.Thread(target=_pipe, args=(stream, name, lines), daemon=True).start()

    watch, text, open_streams = CosimWatch(), [], 2
    try:
        with open(folder / "agree.log", "w") as log:
            while open_streams:
                name, line = lines.get()
                waited = time.monotonic() - started_at
                if line is None:
                    open_streams -= 1
                    continue
                log.write(line)
                log.flush()
                text.append(line)
                was_started = watch.started
                watch.feed(line)
                if watch.started and not was_started:
                    print(f"co-simulation started, transient running after {waited:.1f} s", flush=True)
    except BaseException:
        # Stop ngspice at once, because after a failed start it can hang until the time-out.
        process.kill()
        process.wait()
        print(f"ngspice process {process.pid} stopped, log in {folder / 'agree.log'}", flush=True)
        raise

    code = process.wait()
    output = "".join(text)
    print(f"ngspice ran in {time.monotonic() - started_at:.1f} s, log in {folder / 'agree.log'}", flush=True)
    problems = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if code != 0 or problems:
        raise BenchError(f"ngspice failed on {path} (exit {code}): {problems[:3]}")
    if not watch.started:
        raise BenchError("ngspice ended without starting the transient")
    return output


# read the codes

def transistor_codes(path, supply, count):
    """The known code of each input's conversion, the first after power-up included.

    Exactly one done pulse must fall in each conversion's window, and no
    done pulse outside them.
    """
    time_points, values = read_wrdata(path, len(SAVED))
    records = conversions(time_points, values[:, 0], values[:, 1:], supply)
    spans = windows(count)
    if len(records) != count:
        raise RecordError(f"{len(records)} done pulses, expected {count}: {records}")
    codes = []
    for earliest, latest in spans:
        found = [code for middle, code in records if earliest <= middle <= latest]
        known = codes_in(records, earliest, latest)
        if len(found) != 1 or len(known) != 1:
            raise RecordError(f"done pulses from {earliest * 1e6:.1f} to {latest * 1e6:.1f} us gave {found}, "
                              "expected one known code")
        codes.append(known[0])
    return codes


# run the bench

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply, common = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run the bench through signoff") from None
    return folder, header, netlist, supply, common, kit


def main():
    folder, header, netlist, supply, common, kit = environment()

    # convert on transistors
    path = prepare(folder, header, netlist, INPUTS, common, kit)
    print(f"deck {path}, image linked as {folder / IMAGE_LINK}", flush=True)
    run_ngspice(path)
    measured = transistor_codes(folder / "codes.txt", supply, len(INPUTS))
    for volts, code in zip(INPUTS, measured):
        print(f"input {volts:+.2f} V: transistor code {code}, ideal {ideal_code(volts)}")
    print("transistor codes: " + " ".join(map(str, measured)), flush=True)

    # convert through the model
    try:
        from model.agreement import model_codes
    except ModuleNotFoundError as error:
        if error.name != "model.agreement":
            raise
        raise BenchError("model/agreement.py is not written yet, so there are no model codes to compare") from None
    expected = model_codes(folder, header, netlist, INPUTS)
    print("model codes: " + " ".join(map(str, expected)))
    print(f"max_diff_lsb = {max_diff_lsb(measured, expected)}")
    return 0


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"agree: {error}")
