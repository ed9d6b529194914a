"""Whole-converter bench figures"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import top_post  # noqa: E402


@pytest.mark.parametrize("volts, code", [(-0.70, 64), (-0.35, 288), (0.01, 518), (0.35, 736), (0.70, 960),
                                         (-0.8, 0), (0.8, 1023), (0.0, 512)])
def test_ideal_code(volts, code):
    assert top_post.ideal_code(volts) == code


def write_record(path, codes, supply=1.2, first_done=24.5e-6, skip=()):
    """A wrdata file with one done pulse a conversion and its code bits."""
    rows = []
    for index, code in enumerate(codes):
        start = first_done + 20e-6 * index
        pulse = 0.0 if index in skip else supply
        for time, done in ((start - 1e-6, 0.0), (start + 1e-9, pulse), (start + 0.999e-6, pulse), (start + 1e-6, 0.0)):
            bits = [supply * ((code >> bit) & 1) for bit in range(10)]
            rows.append(" ".join(f"{time:.9e} {value:.6e}" for value in [done] + bits))
    path.write_text("\n".join(rows) + "\n")


def run(folder, mode):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "top_post.py"), mode], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_dc_record_with_rising_codes_is_clean(tmp_path):
    write_record(tmp_path / "codes.txt", [64, 64, 288, 289, 518, 518, 736, 736, 960, 961])
    result = run(tmp_path, "dc")
    assert result.returncode == 0, result.stderr
    assert "bad_conversions = 0" in result.stdout
    assert "gain_error_pct = -0.042" in result.stdout
    assert "offset_lsb = 0.250" in result.stdout


def figure(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


@pytest.mark.parametrize("low, high, gain, offset", [(59, 965, 1.017, 0.0), (69, 955, -1.213, 0.0),
                                                      (66, 972, 1.017, 7.0), (52, 958, 1.017, -7.0)])
def test_dc_record_gives_gain_and_offset(tmp_path, low, high, gain, offset):
    # span 1.4 V is 896.875 LSB of 1.561 mV, so 906 codes read +1.017 % and 886 read -1.213 %
    write_record(tmp_path / "codes.txt", [low, low, 288, 288, 518, 518, 736, 736, high, high])
    result = run(tmp_path, "dc")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "gain_error_pct") == pytest.approx(gain, abs=0.001)
    assert figure(result.stdout, "offset_lsb") == pytest.approx(offset, abs=0.001)


def test_dc_record_without_an_end_code_fails(tmp_path):
    write_record(tmp_path / "codes.txt", [64, 64, 288, 289, 518, 518, 736, 736, 960, 961], skip=(9,))
    result = run(tmp_path, "dc")
    assert result.returncode != 0
    assert "gain_error_pct" not in result.stdout


def test_dc_record_with_a_missing_done_and_a_stuck_code(tmp_path):
    write_record(tmp_path / "codes.txt", [64, 64, 288, 289, 289, 518, 736, 736, 960, 961], skip=(7,))
    result = run(tmp_path, "dc")
    assert "bad_conversions = 2" in result.stdout


def test_sine_record_gives_its_sndr(tmp_path):
    index = np.arange(32)
    codes = np.round(512 + 480 * np.sin(2 * np.pi * 15 * index / 32) + 4.8 * np.sin(2 * np.pi * 3 * index / 32))
    write_record(tmp_path / "codes.txt", codes.astype(int).tolist())
    result = run(tmp_path, "sine")
    assert result.returncode == 0, result.stderr
    figure = float(result.stdout.split("sndr_db = ")[1].split()[0])
    assert 37.0 < figure < 41.0


def test_short_sine_record_fails(tmp_path):
    write_record(tmp_path / "codes.txt", list(range(500, 531)))
    result = run(tmp_path, "sine")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_garbled_record_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("0.0 1.2 0.0 x\n")
    assert run(tmp_path, "dc").returncode != 0


def test_missing_record_fails(tmp_path):
    assert run(tmp_path, "dc").returncode != 0
