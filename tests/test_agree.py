"""Model agreement bench, transistor half"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "agree"
sys.path.insert(0, str(ROOT / "benches"))

import agree  # noqa: E402
from model.measure import RecordError  # noqa: E402


# compare the codes

@pytest.mark.parametrize("ours, theirs", [([57, 284, 519, 740, 967], [56, 286, 519, 740, 967]),
                                          ([56, 286, 519, 740, 967], [57, 284, 519, 740, 967])])
def test_max_diff_takes_the_largest_either_sign(ours, theirs):
    # +1 at the first input and -2 at the second, so a signed maximum reads 1 in one order
    assert agree.max_diff_lsb(ours, theirs) == 2


def test_max_diff_of_equal_codes_is_zero():
    assert agree.max_diff_lsb([64, 288, 518, 736, 960], [64, 288, 518, 736, 960]) == 0


def test_max_diff_known_answer():
    assert agree.max_diff_lsb([57, 284, 519, 740, 967], [64, 288, 518, 736, 960]) == 7


def test_max_diff_takes_numpy_codes():
    assert agree.max_diff_lsb(np.array([10, 20]), [np.int64(14), 20]) == 4


@pytest.mark.parametrize("ours, theirs", [([1, 2, 3], [1, 2]), ([1, 2], [1, 2, 3]), ([], []),
                                          ([1, None, 3], [1, 2, 3]), ([1, 2, 3], [1, 2, None]),
                                          ([1, 2.5], [1, 2]), ([1, "2"], [1, 2]), ([1, True], [1, 1]),
                                          ([1, -1], [1, 0]), ([1, 1024], [1, 1023])])
def test_max_diff_refuses_what_is_not_a_pair_of_code_lists(ours, theirs):
    with pytest.raises(RecordError):
        agree.max_diff_lsb(ours, theirs)


# write the deck

@pytest.fixture
def image(tmp_path, monkeypatch):
    built = tmp_path / "Build" / "sar_cosim.vvp"
    built.parent.mkdir()
    built.write_text("#! /opt/sim/bin/vvp\n")
    monkeypatch.setattr(agree, "IMAGE", built)
    return built


def prepared(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    path = agree.prepare(folder, folder / "header.spice", folder / "cells.spice", agree.INPUTS, 0.6,
                         Path("/opt/pdk/ihp-sg13g2"))
    return folder, path


def test_deck_links_the_image_under_a_lower_case_name(tmp_path, image):
    folder, _ = prepared(tmp_path)
    link = folder / agree.IMAGE_LINK
    assert link.is_symlink() and link.resolve() == image.resolve()
    assert agree.IMAGE_LINK == agree.IMAGE_LINK.lower() and "/" not in agree.IMAGE_LINK


def test_deck_writes_the_root_and_the_link(tmp_path, image):
    folder, path = prepared(tmp_path)
    text = path.read_text()
    cosim = (folder / "sar_logic_cosim.spice").read_text()
    assert "$ROOT" not in text and "$ROOT" not in cosim
    assert re.findall(r"sim_args\s*=\s*\[\s*\"([^\"]+)\"", cosim) == ["./sar_cosim.vvp"]
    assert f'.include "{ROOT}/spice/pot_radix_core.spice"' in text
    assert f'.include "{ROOT}/benches/top_fixture.spice"' in text
    assert '.include "sar_logic_cosim.spice"' in text
    for name in ("header.spice", "cells.spice"):
        assert f'.include "{folder / name}"' in text


def test_deck_keeps_the_solver_settings(tmp_path, image):
    _, path = prepared(tmp_path)
    text = path.read_text()
    assert re.search(r"(?m)^\.option reltol=1e-4$", text)
    assert re.search(r"(?m)^\.tran 2n 106u 0 20n uic$", text)
    assert re.search(r"(?m)^set num_threads=1$", text)


def test_cosim_copy_keeps_every_card():
    original = agree.COSIM.read_text()
    copy = agree.cosim_copy(original, root=Path("/somewhere/Else"))
    cards = [line for line in original.splitlines() if not line.startswith("*")]
    copied = [line for line in copy.splitlines() if not line.startswith("*")]
    assert len(cards) == len(copied)
    assert [line for line in copied if line not in cards] == [
        '.model sar_logic_vvp d_cosim simulation="ivlng" sim_args=["./sar_cosim.vvp"] delay=10p']


def test_cosim_copy_needs_one_rooted_image():
    with pytest.raises(agree.BenchError):
        agree.cosim_copy("* nothing here\n.subckt x a\n.ends\n")


def test_deck_fails_without_the_image(tmp_path, monkeypatch):
    monkeypatch.setattr(agree, "IMAGE", tmp_path / "missing.vvp")
    with pytest.raises(agree.BenchError, match="missing"):
        prepared(tmp_path)


def pwl_levels(text, name, times):
    points = re.search(rf"(?m)^{name} \S+ 0 pwl\(([^)]*)\)", text)[1].split()
    knots = [float(point.rstrip("u")) * 1e-6 for point in points[0::2]]
    return np.interp(times, knots, [float(point) for point in points[1::2]])


def test_each_input_is_held_over_its_conversion(tmp_path, image):
    # conversion k tracks from 5.5 + 20 k to 12.0 + 20 k us, the first from power-up
    _, path = prepared(tmp_path)
    text = path.read_text()
    for index, volts in enumerate(agree.INPUTS):
        track = np.linspace(5.5e-6 + 20e-6 * index, 12.0e-6 + 20e-6 * index, 5)
        vinp, vinn = pwl_levels(text, "vinp", track), pwl_levels(text, "vinn", track)
        assert vinp - vinn == pytest.approx([volts] * 5, abs=1e-9)
        assert (vinp + vinn) / 2 == pytest.approx([0.6] * 5, abs=1e-9)


# watch the co-simulation start

def test_started_log_is_started():
    assert agree.cosim_started((CASES / "cosim_started.log").read_text()) is True


def test_log_cut_before_the_transient_is_not_started():
    assert agree.cosim_started((CASES / "cosim_cut.log").read_text()) is False


def test_missing_image_fails():
    with pytest.raises(agree.BenchError, match="Unable to open input file"):
        agree.cosim_started((CASES / "cosim_missing.log").read_text())


def test_missing_image_fails_on_the_port_counts_alone():
    # the file message comes on stderr and can arrive after the rest
    text = (CASES / "cosim_missing.log").read_text()
    with pytest.raises(agree.BenchError, match="mismatched XSPICE/co-simulator input counts: 3/0"):
        agree.cosim_started("".join(line for line in text.splitlines(True) if "Unable to open" not in line))


def test_garbled_image_fails():
    with pytest.raises(agree.BenchError, match="syntax error"):
        agree.cosim_started((CASES / "cosim_garbled.log").read_text())


def test_a_late_failure_still_fails():
    text = (CASES / "cosim_started.log").read_text() + "./sar_cosim.vvp: Unable to open input file.\n"
    with pytest.raises(agree.BenchError):
        agree.cosim_started(text)


# run a stand-in ngspice

def stand_in(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "agree.sp"
    deck.write_text("* stand-in\n")
    return deck


def test_run_stops_a_hanging_start_at_once(tmp_path, monkeypatch, capsys):
    deck = stand_in(tmp_path, monkeypatch, f"cat '{CASES / 'cosim_missing.log'}'\nexec sleep 600")
    started = time.monotonic()
    with pytest.raises(agree.BenchError, match="did not start"):
        agree.run_ngspice(deck)
    assert time.monotonic() - started < 30
    pid = int(re.search(r"started as process (\d+)", capsys.readouterr().out)[1])
    assert not Path(f"/proc/{pid}").exists()


def test_run_returns_a_clean_log(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, f"cat '{CASES / 'cosim_started.log'}'")
    assert "No. of Data Rows" in agree.run_ngspice(deck)
    assert (tmp_path / "agree.log").read_text() == (CASES / "cosim_started.log").read_text()


@pytest.mark.parametrize("body", [f"cat '{CASES / 'cosim_started.log'}'\necho 'Error: no such vector v(done)'",
                                  f"cat '{CASES / 'cosim_started.log'}'\nexit 1",
                                  f"cat '{CASES / 'cosim_cut.log'}'",
                                  f"cat '{CASES / 'cosim_started.log'}'\necho 'doAnalyses: TRAN:  Timestep too small' >&2"])
def test_run_fails_on_errors(tmp_path, monkeypatch, body):
    deck = stand_in(tmp_path, monkeypatch, body)
    with pytest.raises(agree.BenchError):
        agree.run_ngspice(deck)


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    deck = tmp_path / "agree.sp"
    deck.write_text("* stand-in\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises((agree.BenchError, OSError)):
        agree.run_ngspice(deck)


# read the codes

def write_record(path, codes, supply=1.2, unknown=(), extra=()):
    """A wrdata file with one done pulse a conversion, the first at 24.5 us."""
    rows = []
    starts = [24.5e-6 + 20e-6 * index for index in range(len(codes))] + list(extra)
    for index, start in enumerate(sorted(starts)):
        code = codes[min(index, len(codes) - 1)]
        for moment, done in ((start - 1e-6, 0.0), (start + 1e-9, supply), (start + 0.999e-6, supply),
                             (start + 1e-6, 0.0)):
            bits = [supply * ((code >> bit) & 1) for bit in range(10)]
            if index in unknown:
                bits[3] = supply / 2
            rows.append(" ".join(f"{moment:.9e} {value:.6e}" for value in [done] + bits))
    path.write_text("\n".join(rows) + "\n")


def test_codes_from_the_first_conversion(tmp_path):
    write_record(tmp_path / "codes.txt", [57, 284, 519, 740, 967])
    assert agree.transistor_codes(tmp_path / "codes.txt", 1.2, 5) == [57, 284, 519, 740, 967]


@pytest.mark.parametrize("codes, unknown, extra", [([57, 284, 519, 740], (), ()),
                                                   ([57, 284, 519, 740, 967], (3,), ()),
                                                   ([57, 284, 519, 740, 967], (), (35e-6,))])
def test_codes_fail_on_a_missing_unknown_or_extra_conversion(tmp_path, codes, unknown, extra):
    write_record(tmp_path / "codes.txt", codes, unknown=unknown, extra=extra)
    with pytest.raises(RecordError):
        agree.transistor_codes(tmp_path / "codes.txt", 1.2, 5)


def test_codes_fail_on_a_garbled_or_missing_file(tmp_path):
    write_record(tmp_path / "codes.txt", [57, 284, 519, 740, 967])
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[7] = lines[7][:40]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        agree.transistor_codes(tmp_path / "codes.txt", 1.2, 5)
    with pytest.raises(OSError):
        agree.transistor_codes(tmp_path / "none.txt", 1.2, 5)


# run the command without signoff

def test_command_refuses_to_run_outside_signoff(tmp_path):
    environment = {"PATH": os.environ["PATH"], "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "agree.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "run the bench through signoff" in done.stderr


# print the figure

@pytest.fixture
def bench_run(tmp_path, monkeypatch):
    """main() on a written code record, with ngspice left out."""
    write_record(tmp_path / "codes.txt", [57, 284, 519, 740, 967])
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_VCM", "0.6"), ("PDK_ROOT", "/opt/pdk")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(agree, "prepare", lambda folder, *rest: folder / "agree.sp")
    monkeypatch.setattr(agree, "run_ngspice", lambda path: "")
    return tmp_path


def test_main_prints_one_figure(bench_run, monkeypatch, capsys):
    asked = []
    stand_in = type(sys)("model.agreement")
    stand_in.model_codes = lambda *arguments: asked.append(arguments) or [58, 284, 517, 740, 967]
    monkeypatch.setitem(sys.modules, "model.agreement", stand_in)
    assert agree.main() == 0
    out = capsys.readouterr().out
    assert "transistor codes: 57 284 519 740 967" in out
    assert re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", out) == [("max_diff_lsb", "2")]
    assert asked == [(bench_run, str(bench_run / "header.spice"), str(bench_run / "cells.spice"), agree.INPUTS)]


def test_main_fails_without_the_model_after_the_transistor_codes(bench_run, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "model.agreement", None)
    with pytest.raises(agree.BenchError, match="not written yet"):
        agree.main()
    assert "transistor codes: 57 284 519 740 967" in capsys.readouterr().out
