# Logic flow report parsing

from pathlib import Path

import pytest

from benches import logic_flow as flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ---- timing ----

def test_slack_known_answers():
    print("slack: slow and fast known answers")
    assert flow.parse_worst_slacks(case("sta_slow.log")) == {"max": 48.2952, "min": 0.2903}
    assert flow.parse_worst_slacks(case("sta_fast.log")) == {"max": 49.2869, "min": 0.1221}


def test_negative_slack_keeps_its_sign():
    print("slack: a negative setup slack")
    timing = flow.corner_timing(case("sta_negative.log"))
    assert timing["setup"] == pytest.approx(-1.25)


def test_clock_gate_known_answers():
    print("clock gate: margins at slow")
    assert flow.parse_clock_gate(case("sta_slow.log")) == {"hold": 0.4589, "setup": 499.4970}


def test_clock_gate_counts_in_hold():
    print("clock gate: a gate margin under the path slack sets hold")
    timing = flow.corner_timing(case("sta_gate_tight.log"))
    assert timing["hold"] == pytest.approx(-0.05)
    assert timing["path_hold"] == pytest.approx(0.1221)
    assert timing["setup"] == pytest.approx(49.2869)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    print(f"worst corner: corners in the order {order}")
    texts = {"slow": case("sta_slow.log"), "fast": case("sta_fast.log")}
    corners = {name: flow.corner_timing(texts[name]) for name in order}
    assert flow.worst(corners, "setup") == (pytest.approx(48.2952), "slow")
    assert flow.worst(corners, "hold") == (pytest.approx(0.1221), "fast")


def test_worst_follows_the_values_not_the_names():
    print("worst corner: values swapped between the names")
    corners = {"slow": flow.corner_timing(case("sta_fast.log")), "fast": flow.corner_timing(case("sta_slow.log"))}
    assert flow.worst(corners, "setup") == (pytest.approx(48.2952), "fast")
    assert flow.worst(corners, "hold") == (pytest.approx(0.1221), "slow")


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({}, "setup")


def test_expected_unconstrained_endpoint_passes():
    assert flow.parse_unconstrained(case("sta_slow.log")) == ["clk_cmp"]


def test_unconstrained_register_fails():
    print("unconstrained: a register input left free")
    with pytest.raises(flow.FlowError, match="decision_p"):
        flow.corner_timing(case("sta_unconstrained.log"))


def test_miscounted_unconstrained_list_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_unconstrained(case("sta_miscounted.log"))


# ---- loads, area and power ----

def test_cmp_routed_known_answer():
    print("cmp: routed net")
    net = flow.parse_net(case("sta_typ.log"), "cmp")
    assert net["total_ff"] == pytest.approx(7.0147)
    assert net["loads"] == [("input2/A", "sg13g2_buf_1", pytest.approx(2.2927))]


def test_cmp_synthesised_known_answer():
    print("cmp: synthesised net and the stand-in flip-flop")
    text = case("sta_synthesised.log")
    net = flow.parse_net(text, "cmp")
    assert net["total_ff"] == pytest.approx(11.7910)
    assert [cell for _, cell, _ in net["loads"]] == ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand3_1",
                                                      "sg13g2_o21ai_1"]
    assert sum(cap for _, _, cap in net["loads"]) == pytest.approx(11.7910, abs=1e-3)
    assert flow.parse_lib_pin(text, "sg13g2_dfrbp_1", "D") == pytest.approx(1.68)
    assert flow.parse_lib_pin(text, "sg13g2_dfrbp_1", "RESET_B") == pytest.approx(5.21)


def test_area_and_power_known_answers():
    print("power: typical total in uW")
    text = case("sta_typ.log")
    assert flow.parse_cell_area(text) == pytest.approx(6957.959)
    assert flow.parse_power(text) == pytest.approx(5.04784, rel=1e-5)
    assert flow.parse_power(case("sta_slow.log")) == pytest.approx(4.34467, rel=1e-5)


def test_garbled_timing_report_fails():
    print("garbled: slack, power and load lines")
    text = case("sta_garbled.log")
    with pytest.raises(flow.FlowError, match="finite"):
        flow.parse_worst_slacks(text)
    with pytest.raises(flow.FlowError):
        flow.parse_power(text)
    with pytest.raises(flow.FlowError):
        flow.parse_net(text, "cmp")


@pytest.mark.parametrize("parse", [flow.parse_worst_slacks, flow.parse_clock_gate, flow.parse_power,
                                   flow.parse_cell_area, lambda text: flow.parse_net(text, "cmp"),
                                   lambda text: flow.parse_lib_pin(text, "sg13g2_dfrbp_1", "D")])
def test_empty_report_fails(parse):
    with pytest.raises(flow.FlowError):
        parse("")


def test_missing_sections_fail():
    print("missing: the routed log has no Liberty cell, the synthesised one no slack")
    with pytest.raises(flow.FlowError):
        flow.parse_lib_pin(case("sta_typ.log"), "sg13g2_dfrbp_1", "D")
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slacks(case("sta_synthesised.log"))
    with pytest.raises(flow.FlowError):
        flow.parse_net(case("sta_typ.log"), "rst_n")


# ---- routing ----

def test_route_known_answers():
    print("route: clean and three markers")
    assert flow.parse_drc_report(case("drc_clean.rpt")) == 0
    assert flow.parse_drc_report(case("drc_three.rpt")) == 3
    assert flow.parse_route_log(case("route_clean.log")) == 0
    assert flow.route_violations(case("route_clean.log"), case("drc_clean.rpt")) == 0
    assert flow.route_violations(case("route_left.log"), case("drc_three.rpt")) == 3


def test_route_log_and_report_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_clean.log"), case("drc_three.rpt"))


def test_cut_route_log_fails():
    print("route: a log cut before the first count")
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(case("route_cut.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.parse_drc_report(case("drc_garbled.rpt"))


def test_missing_report_fails(tmp_path):
    print("missing: no DRC report")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


# ---- flow variables ----

def test_make_variables_known_answer():
    found = flow.parse_make_variables(case("make_variables.log"), ["SLOW_LIB_FILES", "TYP_LIB_FILES"])
    assert found["SLOW_LIB_FILES"] == ["/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"]


def test_missing_make_variable_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_make_variables(case("make_variables.log"), ["CORNERS"])
