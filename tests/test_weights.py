"""Weights: logic package against the array schematic"""

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))

import gen_dac_array  # noqa: E402

PLAN = [1, 1, 2, 3, 6, 12, 22, 40, 74, 138, 254, 472]


@pytest.fixture(scope="module")
def package():
    return gen_dac_array.read_weights(ROOT / "rtl" / "sar_pkg.sv")


def test_package_holds_the_weights(package):
    weights, halves = package
    print(f"package weights {weights}")
    assert weights == PLAN
    assert sum(weights[1:]) == 1024
    assert sum(weights) == 1025


def test_halves_split_each_weight(package):
    weights, halves = package
    for index, (high, low) in halves.items():
        assert high == (weights[index] + 1) // 2
        assert low == weights[index] // 2


def test_committed_schematic_is_the_generator_output(package):
    weights, halves = package
    committed = (ROOT / "xschem" / "dac_array.sch").read_text()
    assert committed == gen_dac_array.schematic(weights, halves)


def test_netlist_units_match_the_package(package):
    weights, halves = package
    netlist = ROOT / "build" / "xschem" / "dac_array.spice"
    assert netlist.exists(), "run make netlists first"
    units = Counter()
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "cap_cmim" in fields:
            assert fields[1] == "top", line
            units[fields[2]] += 1
    expected = Counter({"bt": weights[0]})
    for index, (high, low) in halves.items():
        expected[f"bh[{index}]"] = high
        if low:
            expected[f"bl[{index}]"] = low
    assert units == expected
    assert not re.search(r"\bm=(?!1\b)", netlist.read_text())


def test_generator_refuses_a_package_without_weights(tmp_path):
    broken = tmp_path / "sar_pkg.sv"
    broken.write_text("package sar_pkg;\n  localparam int unsigned W0 = 1;\nendpackage\n")
    with pytest.raises(ValueError):
        gen_dac_array.read_weights(broken)
