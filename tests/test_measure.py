"""Code-record measurements"""

import math

import numpy as np
import pytest

from model import measure

from model.measure import (RecordError, bad_conversions, conversions,
                           read_wrdata, sndr_db)


def tone(count, cycles, amplitude, phase=0.0):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * index / count + phase)


def bit_columns(codes, width=10, supply=1.2):
    return np.array([[supply * ((code >> bit) & 1) for bit in range(width)] for code in codes])


def done_train(count, supply=1.2):
    """Time, done and bit samples for `count` conversions of 20 us, done in the last 1 us."""
    time = []
    done = []
    for index in range(count):
        start = 20e-6 * index
        for offset, level in ((0.0, 0), (18.99e-6, 0), (19.0e-6, 1), (19.99e-6, 1)):
            time.append(start + offset)
            done.append(supply * level)
    time.append(20e-6 * count)
    done.append(0.0)
    return np.array(time), np.array(done)


def expand(codes, repeat=4, supply=1.2):
    rows = np.repeat(bit_columns(codes, supply=supply), repeat, axis=0)
    return np.vstack([rows, rows[-1:]])


# known sine with one spur
def test_sndr_of_tone_and_spur_is_amplitude_ratio():
    record = 512 + tone(32, 15, 400.0) + tone(32, 5, 4.0, 0.3)
    assert sndr_db(record) == pytest.approx(40.0, abs=1e-6)


# larger tone is the signal, in either bin order
@pytest.mark.parametrize("low, high", [(3, 11), (11, 3)])
def test_signal_is_the_larger_tone_in_both_orders(low, high):
    record = tone(64, low, 100.0) + tone(64, high, 10.0)
    assert sndr_db(record) == pytest.approx(20.0, abs=1e-6)
    swapped = tone(64, low, 10.0) + tone(64, high, 100.0)
    assert sndr_db(swapped) == pytest.approx(20.0, abs=1e-6)


# ideal 10-bit quantiser
def test_sndr_of_quantised_sine_is_near_ideal():
    amplitude = 512 * 10 ** (-0.5 / 20)
    codes = np.clip(np.floor(512 + tone(4096, 2039, amplitude)), 0, 1023)
    assert sndr_db(codes) == pytest.approx(61.5, abs=0.5)


def test_sndr_of_pure_tone_is_infinite():
    assert math.isinf(sndr_db(tone(32, 15, 100.0)))


@pytest.mark.parametrize("record", [[1, 2, 3, 4, 5], [], [1.0] * 7 + [float("nan")]])
def test_short_or_garbled_record_fails(record):
    with pytest.raises(RecordError):
        sndr_db(record)


def test_flat_record_fails():
    with pytest.raises(RecordError):
        sndr_db([512] * 32)


# known ramp through done pulses
def test_conversions_read_a_ramp_lsb_first():
    codes = [0, 1, 2, 513, 1022, 1023]
    time, done = done_train(len(codes))
    records = conversions(time, done, expand(codes), 1.2)
    assert [code for _, code in records] == codes
    assert records[0][0] == pytest.approx(19.5e-6, rel=1e-6)


def test_conversions_flag_a_middle_level():
    codes = [5, 6]
    time, done = done_train(2)
    bits = expand(codes)
    bits[4:, 3] = 0.6
    records = conversions(time, done, bits, 1.2)
    assert records[0][1] == 5
    assert records[1][1] is None


def test_conversions_refuse_mismatched_lengths():
    time, done = done_train(2)
    with pytest.raises(RecordError):
        conversions(time, done[:-1], expand([1, 2]), 1.2)


# conversion checks
def schedule(values):
    return [(20e-6 * index + 18e-6, 20e-6 * index + 20e-6, value) for index, value in enumerate(values)]


def test_rising_codes_are_good():
    values = [-0.7, -0.7, 0.0, 0.0, 0.7]
    records = [(20e-6 * index + 19.5e-6, code) for index, code in enumerate([64, 65, 512, 512, 960])]
    assert bad_conversions(records, schedule(values)) == 0


def test_falling_and_missing_codes_are_bad():
    values = [-0.7, 0.0, 0.7]
    falling = [(20e-6 * index + 19.5e-6, code) for index, code in enumerate([960, 512, 64])]
    assert bad_conversions(falling, schedule(values)) == 2
    rising = [(20e-6 * index + 19.5e-6, code) for index, code in enumerate([64, 512, 960])]
    assert bad_conversions(rising[:2], schedule(values)) == 1
    assert bad_conversions([(19.5e-6, None)] + rising[1:], schedule(values)) == 1


# wrdata files
def test_read_wrdata(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, values = read_wrdata(path, 2)
    assert list(time) == [0.0, 1e-9]
    assert values[1, 1] == 2.5


@pytest.mark.parametrize("text", ["", " 0.0 1.0 0.0\n", " 0.0 1.0 0.0 x\n", " 0.0 1.0 0.0 2.0\n 1e-9 1.5\n"])
def test_read_wrdata_refuses_truncated_or_garbled(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_wrdata(path, 2)


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", 2)


def test_gain_and_offset_need_rising_inputs():
    lsb = 1.6 / 1025
    with pytest.raises(measure.RecordError):
        measure.gain_error_pct(64, 960, 0.7, -0.7, lsb)
    with pytest.raises(measure.RecordError):
        measure.offset_lsb(64, 960, 0.7, 0.7, lsb)


def test_gain_sign_follows_the_code_span():
    lsb = 1.6 / 1025
    assert measure.gain_error_pct(59, 965, -0.7, 0.7, lsb) == pytest.approx(1.0174, abs=1e-4)
    assert measure.gain_error_pct(965, 59, -0.7, 0.7, lsb) == pytest.approx(-201.0174, abs=1e-4)
