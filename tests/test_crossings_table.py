"""Crossings table"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "benches"))

import crossings_table  # noqa: E402

CASE_ROWS = ["ceiling", "floor", "window", "linearity", "power"]
CASE_RUNS = ["alpha.cold", "alpha.hot", "beta.cold", "beta.hot"]


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A copy of the case folder as the working folder, with the case's rows in place of the project's."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    monkeypatch.chdir(folder)
    monkeypatch.setattr(crossings_table, "ROWS", CASE_ROWS)
    return folder


def table(folder, runs=CASE_RUNS, capsys=None):
    crossings_table.main(["crossings.toml", str(folder / "runs"), *runs])
    return capsys.readouterr().out.splitlines()


def test_known_table(case, capsys):
    lines = table(case, capsys=capsys)
    assert lines[:7] == [
        "| row | figure | limit | cold | hot |",
        "|---|---|---|---|---|",
        "| ceiling | `alpha.height_um` | <= 2 um | 1.5 | 2.5 (missed) |",
        "| floor | `alpha.margin_v` | >= 0 V | 0.25 | -0.125 (missed) |",
        "| window | `beta.gain_pct` | -2 to 2 % | 2.5 (missed) | -3 (missed) |",
        "| linearity | `beta.dnl_lsb` | <= 0.6 LSB | 0.75 (missed) | 0.5 |",
        "| power | `beta.power_uw` | <= 5 uW (row at tt only) | 7 | 4 |",
    ]
    assert lines[7:] == [
        "",
        "| bench | cold | hot |",
        "|---|---|---|",
        "| alpha | 7 s | 9 s |",
        "| beta | 61 s | 58 s |",
    ]


def test_run_left_out_reads_not_run(case, capsys):
    lines = table(case, runs=["alpha.cold", "beta.hot"], capsys=capsys)
    assert "| ceiling | `alpha.height_um` | <= 2 um | 1.5 | not run |" in lines
    assert "| alpha | 7 s | not run |" in lines


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_of_a_max_row_is_the_highest(values):
    assert crossings_table.worst({"name": "ceiling", "max": 2}, values) == 3.0


@pytest.mark.parametrize("values", [[-1.0, 0.5], [0.5, -1.0]])
def test_worst_of_a_min_row_is_the_lowest(values):
    assert crossings_table.worst({"name": "floor", "min": 0}, values) == -1.0


@pytest.mark.parametrize("values, expected", [([-1.5, 2.5], 2.5), ([2.5, -1.5], 2.5),
                                              ([-3.0, 1.5], -3.0), ([1.5, -3.0], -3.0)])
def test_worst_of_a_window_is_the_farthest_out(values, expected):
    assert crossings_table.worst({"name": "window", "min": -2, "max": 2}, values) == expected


def test_range_with_sigma_gives_both_ends():
    assert crossings_table.read_values("-1.5e-3..2.25(sigma 0.4)", "case") == [-1.5e-3, 2.25]


def test_missing_log_fails(case):
    (case / "runs" / "alpha.hot.log").unlink()
    with pytest.raises(crossings_table.TableError, match="no log"):
        crossings_table.main(["crossings.toml", str(case / "runs"), *CASE_RUNS])


def test_failed_run_is_named(case):
    log = case / "runs" / "alpha.hot.log"
    log.rename(log.with_suffix(".failed"))
    with pytest.raises(crossings_table.TableError, match="the run failed"):
        crossings_table.main(["crossings.toml", str(case / "runs"), *CASE_RUNS])


@pytest.mark.parametrize("line, message", [
    ("alpha hot: height_um=2.5x, margin_v=0.1", "not a number"),
    ("alpha hot: height_um=nan, margin_v=0.1", "not a number"),
    ("alpha hot: height_um=1e999, margin_v=0.1", "not finite"),
    ("alpha hot: height_um=1, margin_v", "can't read"),
    ("alpha hot: height_um=1..(sigma 2), margin_v=0.1", "not a number"),
    ("alpha cold: height_um=1, margin_v=0.1", "found 0"),
    ("alpha hot: height_um=1, margin_v=0.1\nalpha hot: height_um=1, margin_v=0.1", "found 2"),
])
def test_garbled_log_fails(case, line, message):
    (case / "runs" / "alpha.hot.log").write_text(line + "\nwall_seconds = 9\n")
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.main(["crossings.toml", str(case / "runs"), *CASE_RUNS])


def test_log_without_wall_time_fails(case):
    (case / "runs" / "alpha.hot.log").write_text("alpha hot: height_um=2.5, margin_v=0.1\n")
    with pytest.raises(crossings_table.TableError, match="wall_seconds"):
        crossings_table.main(["crossings.toml", str(case / "runs"), *CASE_RUNS])


def test_figure_missing_from_log_fails(case):
    (case / "runs" / "alpha.hot.log").write_text("alpha hot: height_um=2.5\nwall_seconds = 9\n")
    with pytest.raises(crossings_table.TableError, match="no figure margin_v"):
        crossings_table.main(["crossings.toml", str(case / "runs"), *CASE_RUNS])


def test_row_missing_from_the_rows_fails(case, monkeypatch):
    monkeypatch.setattr(crossings_table, "ROWS", CASE_ROWS + ["absent"])
    with pytest.raises(crossings_table.TableError, match="no row absent"):
        crossings_table.main(["crossings.toml", str(case / "runs"), *CASE_RUNS])


def test_run_outside_the_crossings_fails(case):
    with pytest.raises(crossings_table.TableError, match="not BENCH.CROSSING"):
        crossings_table.main(["crossings.toml", str(case / "runs"), "alpha.tt"])


def test_script_exits_non_zero_on_a_missing_log(case):
    (case / "runs" / "beta.cold.log").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings_table.py"), "crossings.toml", "runs",
                             *CASE_RUNS], cwd=case, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no log" in result.stderr
    assert result.stdout == ""
