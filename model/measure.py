"""Code-record measurements."""

import math

import numpy as np


class RecordError(ValueError):
    """A record that can't be measured."""


def sndr_db(codes, signal_bin=None):
    """SNDR of a coherently sampled code record, from its periodogram.

    The record must hold a whole number of input cycles. DC is left out, every
    other bin but the signal's counts as noise and distortion.
    """
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise RecordError(f"a record needs at least 8 codes, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise RecordError("the record holds a code that is not a number")

    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    spectrum[0] = 0.0
    if signal_bin is None:
        signal_bin = int(np.argmax(spectrum))
    if not 0 < signal_bin < spectrum.size:
        raise RecordError(f"signal bin {signal_bin} outside the spectrum")

    signal = spectrum[signal_bin]
    rest = spectrum.sum() - signal
    if signal <= 0.0:
        raise RecordError("no signal in the record")
    if rest <= 0.0:
        return math.inf
    return 10.0 * math.log10(signal / rest)


def coherent_sndr_db(codes, conversions, cycles):
    """SNDR of a record that must hold exactly `conversions` codes of `cycles` input cycles."""
    if len(codes) != conversions:
        raise RecordError(f"the record holds {len(codes)} codes, expected {conversions}")
    if not 0 < cycles < conversions / 2:
        raise RecordError(f"{cycles} cycles do not fit below Nyquist in {conversions} conversions")
    return sndr_db(codes, cycles)


def read_wrdata(path, count):
    """Read an ngspice wrdata file of `count` vectors into time and values.

    wrdata writes a time column before each vector. A short, long or
    unparsable line fails, so does a file with no rows.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise RecordError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {error}") from None
    if not rows:
        raise RecordError(f"{path}: no data")
    table = np.array(rows)
    return table[:, 0], table[:, 1::2]


def _level(value, supply):
    """Read a logic level: 1, 0, or None where it lies between 10 % and 90 %."""
    if value >= 0.9 * supply:
        return 1
    if value <= 0.1 * supply:
        return 0
    return None


def conversions(time, done, bits, supply):
    """Codes read at the middle of each done pulse.

    `bits` holds one column a bit, least significant first. A code with a bit
    that is neither high nor low comes back as None.
    """
    time = np.asarray(time, dtype=float)
    done = np.asarray(done, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if time.size < 2 or done.shape != time.shape or bits.shape[0] != time.size:
        raise RecordError("time, done and bits differ in length")
    if np.any(np.diff(time) < 0):
        raise RecordError("time runs backwards")

    high = done > supply / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    rises = [index + 1 for index in edges if not high[index]]
    falls = [index + 1 for index in edges if high[index]]

    records = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            break
        middle = 0.5 * (time[rise] + time[later[0]])
        levels = [_level(np.interp(middle, time, bits[:, bit]), supply) for bit in range(bits.shape[1])]
        code = None if None in levels else sum(level << bit for bit, level in enumerate(levels))
        records.append((middle, code))
    return records


def bad_conversions(records, schedule):
    """Count conversions that are missing, hold an unknown bit, or fail to rise.

    `schedule` lists one (earliest, latest, input) a conversion, in order: its
    done pulse must fall in that window, and its code must rise wherever its
    input is above that of the last good conversion. A second done pulse in
    one window counts as bad too.
    """
    bad = 0
    last = None
    for earliest, latest, value in schedule:
        found = [code for middle, code in records if earliest <= middle <= latest]
        if len(found) != 1 or found[0] is None:
            bad += 1
            continue
        code = found[0]
        if last is not None and value > last[0] and code <= last[1]:
            bad += 1
        last = (value, code)
    return bad


def codes_in(records, earliest, latest):
    """Known codes whose done pulse falls in one window."""
    return [code for middle, code in records if earliest <= middle <= latest and code is not None]


def gain_error_pct(low_code, high_code, low_volts, high_volts, lsb_volts):
    """End-point gain error in percent of full scale.

    The codes are means over the conversions at each input. A code step
    larger than the ideal one reads as a positive error.
    """
    span = (high_volts - low_volts) / lsb_volts
    if span <= 0:
        raise RecordError(f"inputs {low_volts} and {high_volts} V do not rise")
    return 100.0 * ((high_code - low_code) / span - 1.0)


def offset_lsb(low_code, high_code, low_volts, high_volts, lsb_volts, mid_code=512.0):
    """Offset in LSB at zero input, from the straight line through two codes.

    Code k is centred on an input of (k - mid_code) LSB, so an ideal
    converter reads mid_code at 0 V.
    """
    if high_volts <= low_volts:
        raise RecordError(f"inputs {low_volts} and {high_volts} V do not rise")
    slope = (high_code - low_code) / (high_volts - low_volts)
    at_zero = low_code - slope * low_volts
    return at_zero - mid_code
