#!/usr/bin/env python3
"""Whole-converter bench figures from the code record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import (RecordError, bad_conversions, codes_in, conversions, gain_error_pct,  # noqa: E402
                           offset_lsb, read_wrdata, sndr_db)

FIRST_DONE = 24.5e-6
PERIOD = 20e-6
DC_INPUTS = [-0.70, -0.70, -0.35, -0.35, 0.01, 0.01, 0.35, 0.35, 0.70, 0.70]
SINE_CONVERSIONS = 32
VREF = 0.8
LSB = 2 * VREF / 1025


def ideal_code(volts):
    units = volts / (VREF / 1025)
    return min(1023, max(0, int((units + 1025) // 2)))


def windows(count):
    """Each conversion's done pulse, a clock of slack either side."""
    return [(FIRST_DONE + PERIOD * index - 1e-6, FIRST_DONE + PERIOD * index + 2e-6) for index in range(count)]


def main(mode):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    time, values = read_wrdata(folder / "codes.txt", 11)
    records = conversions(time, values[:, 0], values[:, 1:], supply)
    print(f"{len(records)} done pulses, codes {[code for _, code in records]}")

    if mode == "dc":
        schedule = [(start, end, value) for (start, end), value in zip(windows(len(DC_INPUTS)), DC_INPUTS)]
        print(f"ideal codes {[ideal_code(value) for value in DC_INPUTS]}")
        print(f"bad_conversions = {bad_conversions(records, schedule)}")

        # gain and offset from the end inputs
        low_volts, high_volts = min(DC_INPUTS), max(DC_INPUTS)
        ends = []
        for volts in (low_volts, high_volts):
            found = [code for start, end, value in schedule if value == volts for code in codes_in(records, start, end)]
            if len(found) != DC_INPUTS.count(volts):
                raise RecordError(f"{len(found)} known codes at {volts} V, expected {DC_INPUTS.count(volts)}")
            ends.append(sum(found) / len(found))
        print(f"gain_error_pct = {gain_error_pct(*ends, low_volts, high_volts, LSB):.3f}")
        print(f"offset_lsb = {offset_lsb(*ends, low_volts, high_volts, LSB):.3f}")
        return 0

    codes = [code for _, code in records]
    if len(codes) != SINE_CONVERSIONS or None in codes:
        raise RecordError(f"expected {SINE_CONVERSIONS} known codes, got {codes}")
    (folder / "codes.csv").write_text("".join(f"{code}\n" for code in codes))
    print(f"sndr_db = {sndr_db(codes):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
