"""Logic bench: parsing and refusals"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_tb"
SCRIPT = ROOT / "benches" / "logic_tb.py"

spec = importlib.util.spec_from_file_location("logic_tb", SCRIPT)
logic_tb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_tb)

MAIN = ("conversions", "failures")
RESET = ("checks", "unknown_after_reset")
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="iverilog or vvp missing; test_missing_tool_fails covers that case")


def read(name):
    return (CASES / name).read_text()


def test_known_counts():
    assert logic_tb.counts(read("main_good.log"), MAIN) == {"conversions": 8075, "failures": 7}
    assert logic_tb.counts(read("reset_good.log"), RESET) == {"checks": 12943, "unknown_after_reset": 3}


def fake_runs(monkeypatch, tmp_path, logs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_tb, "run_test", lambda top, source, names, folder: logic_tb.counts(logs[top], names))


def test_figures_keep_their_names(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, {"logic_tb": read("main_good.log"), "logic_reset_tb": read("reset_good.log")})
    assert logic_tb.main([]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 7", "unknown_after_reset = 3"]


@pytest.mark.parametrize("failures, unknowns, required, status", [
    (0, 0, ["failures", "unknown_after_reset"], 0),
    (0, 1, ["failures"], 0),
    (0, 1, ["unknown_after_reset"], 1),
    (2, 0, ["failures"], 1),
    (2, 0, ["unknown_after_reset"], 0),
])
def test_required_zeros(monkeypatch, tmp_path, failures, unknowns, required, status):
    fake_runs(monkeypatch, tmp_path, {"logic_tb": f"conversions = 5\nfailures = {failures}\n",
                                      "logic_reset_tb": f"checks = 9\nunknown_after_reset = {unknowns}\n"})
    arguments = [word for figure in required for word in ("--require-zero", figure)]
    assert logic_tb.main(arguments) == status


def test_missing_line_fails():
    with pytest.raises(logic_tb.BenchError, match="no line `failures = N`"):
        logic_tb.counts(read("main_missing.log"), MAIN)


@pytest.mark.parametrize("line", ["failures = 7x", "failures = -1", "failures = nan", "failures =", "failures=0",
                                  "failures = 1.0", "failures = 3 4"])
def test_garbled_number_fails(line):
    with pytest.raises(logic_tb.BenchError, match="garbled"):
        logic_tb.counts(f"conversions = 10\n{line}\n", MAIN)


def test_garbled_log_fails():
    with pytest.raises(logic_tb.BenchError, match="garbled"):
        logic_tb.counts(read("main_garbled.log"), MAIN)


def test_doubled_line_fails():
    with pytest.raises(logic_tb.BenchError, match="2 times"):
        logic_tb.counts(read("main_doubled.log"), MAIN)


def test_other_lines_are_ignored():
    text = "FAIL at 5 ns: failures = 3 in a message\nconversions = 4\nfailures = 0\n"
    assert logic_tb.counts(text, MAIN) == {"conversions": 4, "failures": 0}


@needs_icarus
@pytest.mark.parametrize("case, reason", [("broken_tb", "iverilog failed"), ("fatal_tb", "exited 1"),
                                          ("quiet_tb", "made no conversions")])
def test_bad_runs_fail(tmp_path, case, reason):
    with pytest.raises(logic_tb.BenchError, match=reason):
        logic_tb.run_test(case, CASES / f"{case}.sv", MAIN, tmp_path, sources=[])


def test_missing_tool_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
    assert "failures =" not in done.stdout
