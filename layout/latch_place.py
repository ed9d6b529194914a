"""Latch placement and wiring"""

import argparse
import copy
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from leaf_place import (CONTACT, ENCLOSE, ENDCAP, Layout, Row, poly_contact, poly_line, read_netlist,  # noqa: E402
                        stub, twist, write)

# devices that exchange p and n in the mirror image
DEVICE_PAIRS = {"M4": "M5", "M6": "M7", "M8": "M9", "M10": "M11", "M12": "M13",
                "M14": "M18", "M15": "M19", "M16": "M20", "M17": "M21"}


def build(devices, ports):
    """Return the latch as rectangles, labels and marks."""
    layout = Layout(DEVICE_PAIRS)

    # heights of the rows and of the wiring lanes, bottom to top
    y = {"tap0": 0.0, "n1": 0.96, "lane_clkb": 1.35, "jog": 1.93, "inn": 1.83, "tail": 1.95, "p1": 2.35,
         "strip": 2.76, "side_lo": 2.66, "side_hi": 3.16, "p2": 3.30, "cross_lo": 3.78, "cross_hi": 4.40,
         "out_turn": 4.81, "n2": 5.20, "out_gate": 5.57, "out_lo": 5.80, "out_hi": 6.21}
    y["tap2"] = y["n2"] + 0.70

    # rows from the axis outwards, left half
    rows = {
        "n1": Row("n1", "n", y["n1"], [
            ("c", "clk_b"), ("g", "M2", 1), ("s", "vss"), ("g", "M10", 1, "clkb"), ("e", "side_p"), ("gap",),
            ("e", "vss"), ("g", "M12", 1), ("s", "cross_p"), ("g", "M8", 1, "quad"), ("s", "vss"),
            ("g", "dummy", 1), ("e", "vss")], devices),
        "p1": Row("p1", "p", y["p1"], [
            ("c", "clk_b"), ("g", "M1", 1), ("s", "vdda", "grow"), ("g", "M3", 1, "clkb"), ("s", "tail", "grow"),
            ("g", "M4", 1), ("s", "side_p"), ("g", "M6", 1, "quad"), ("e", "cross_p"), ("gap",),
            ("e", "vdda"), ("g", "dummy", 5), ("e", "vdda")], devices),
        "p2": Row("p2", "p", y["p2"], [
            ("c", "vdda"), ("g", "M14", 1), ("u", "nor_p", 0.44), ("g", "M15", 1), ("e", "outp"), ("gap",),
            ("e", "side_n"), ("g", "M7", 2, "quad"), ("e", "cross_n"), ("gap",),
            ("e", "vdda"), ("g", "dummy", 7), ("e", "vdda")], devices),
        "n2": Row("n2", "n", y["n2"], [
            ("c", "vss"), ("g", "M16", 1), ("s", "outp"), ("g", "M17", 1), ("s", "vss", "far"),
            ("g", "M9", 2, "quad"), ("e", "cross_n"), ("gap",), ("e", "vss"), ("g", "dummy", 3),
            ("e", "vss")], devices),
    }

    # line up the keyed gates of all rows at the furthest of their places
    targets = {}
    for key in ("clkb", "quad"):
        need = 0.0
        for row in rows.values():
            trial = copy.deepcopy(row).place(targets)
            need = max([need] + [gate["u1"] for gate in trial.gates if gate["key"] == key])
        targets[key] = need
    for row in rows.values():
        row.place(targets)

    # check the drawn fingers against the netlist
    drawn = {}
    for row in rows.values():
        for gate in row.gates:
            if gate["device"] != "dummy":
                drawn[gate["device"]] = drawn.get(gate["device"], 0) + 1
    mirrored_count = {}
    for name, count in drawn.items():
        partner = layout.pairs.get(name, name)
        mirrored_count[name] = mirrored_count.get(name, 0) + count
        mirrored_count[partner] = mirrored_count.get(partner, 0) + count
    for name, device in devices.items():
        if mirrored_count.get(name, 0) != device["ng"]:
            raise SystemExit(f"{name} has {mirrored_count.get(name, 0)} fingers drawn and ng={device['ng']} in the schematic")

    for row in rows.values():
        row.draw(layout)
    draw_left(layout, rows, y, devices)
    layout.mirror_from(0)
    draw_centre(layout, rows, y)
    return layout, rows, y


def draw_left(layout, rows, y, devices):
    """Everything whose mirror image with p and n exchanged is the right half."""
    n1, p1, p2, n2 = rows["n1"], rows["p1"], rows["p2"], rows["n2"]
    half = CONTACT / 2

    def top(row, gate):
        return row.y + gate["width"] / 2 + ENDCAP

    def bottom(row, gate):
        return row.y - gate["width"] / 2 - ENDCAP

    # gates joined across the channels
    for lower, upper, pairs in ((n1, p1, (("M2", 1, "M1", 1, "clk"), ("M10", 1, "M3", 1, "clk_b"),
                                          ("M8", 1, "M6", 1, "cross_n"))),
                                (p2, n2, (("M14", 1, "M16", 1, "cross_n"), ("M15", 1, "M17", 1, "outn"),
                                          ("M7", 2, "M9", 2, "cross_p")))):
        for device_low, finger_low, device_high, finger_high, net in pairs:
            low, high = lower.gate(device_low, finger_low), upper.gate(device_high, finger_high)
            if abs(low["u1"] - high["u1"]) > 1e-6 or abs(low["length"] - high["length"]) > 1e-6:
                raise SystemExit(f"{device_low} and {device_high} do not line up")
            start = 0.495 if net == "clk" else bottom(lower, low)
            poly_line(layout, net, low, start, top(upper, high))

    # clock input: both clk gates joined by poly below N1, one contact on the axis
    layout.rect("poly", "clk", -0.35, 0.495, 0.0, 0.71)
    layout.rect("poly", "clk", -0.15, 0.41, 0.0, 0.71)
    layout.rect("pc", "clk", -half, 0.48, 0.0, 0.64)
    layout.rect("m1", "clk", -0.285, 0.48, 0.0, 0.64)

    # clk_b: the drains joined through the channel, every gate on one lane
    lane = y["lane_clkb"]
    stub(layout, "clk_b", 0.0, y["n1"] - half, y["p1"] + half)
    m12 = n1.gate("M12")
    poly_line(layout, "clk_b", m12, bottom(n1, m12), lane + 0.15)
    x_m12 = -m12["u1"] + 0.07
    poly_contact(layout, "clk_b", x_m12, lane, (0.16, 0.16))
    x_m10 = -n1.gate("M10")["u1"] - n1.gate("M10")["length"] / 2
    poly_contact(layout, "clk_b", x_m10, lane, (0.16, 0.16))
    layout.rect("m1", "clk_b", x_m12 - 0.13, lane - 0.08, 0.0, lane + 0.08)

    # cross_n to the gate of the lower left inverter, down the column on Metal3
    ll = n1.gate("M8", 1)
    x_ll = -ll["u2"] - 0.15
    y_ll = 1.545
    layout.rect("poly", "cross_n", x_ll - 0.15, y_ll - 0.15, -ll["u2"], y_ll + 0.15)
    layout.rect("pc", "cross_n", x_ll - half, y_ll - half, x_ll + half, y_ll + half)
    layout.rect("m1", "cross_n", x_ll - 0.215, y_ll - 0.105, x_ll + 0.215, y_ll + 0.105)
    x_down = -3.25
    layout.via(1, "cross_n", x_ll, y_ll, lower=(0.43, 0.21), upper=(0.29, 0.21))
    layout.wire("m2", "cross_n", [(x_down, y_ll), (x_ll, y_ll)], 0.21)
    layout.via(2, "cross_n", x_down, y_ll, lower=(0.29, 0.21), upper=(0.20, 0.29))
    layout.wire("m3", "cross_n", [(x_down, y_ll), (x_down, y["cross_hi"])])

    # cross_p from the lower left drains up the column on Metal2
    x_nd = n1.contact("cross_p")
    x_pd = p1.contact("cross_p")
    layout.wire("m1", "cross_p", [(x_nd, y["n1"]), (x_nd, y["jog"]), (x_pd, y["jog"]), (x_pd, y["p1"])], 0.16)
    layout.via(1, "cross_p", x_pd, y["p1"] - 0.20, lower=(0.21, 0.43), upper=(0.20, 0.29))
    layout.wire("m2", "cross_p", [(x_pd, y["p1"] - 0.20), (x_pd, y["cross_lo"]), (-2.2, y["cross_lo"])])

    # vss contacts of N1 down to the tap, and the dummy gate
    for region in n1.regions:
        if region["net"] == "vss":
            stub(layout, "vss", -region["contact"], 0.15, y["n1"] + half + 0.05)
    dummy = n1.gate("dummy", 1)
    x_dummy = -dummy["u1"] - dummy["length"] / 2
    poly_line(layout, "vss", dummy, 0.41, top(n1, dummy))
    layout.rect("poly", "vss", x_dummy - 0.15, 0.41, x_dummy + 0.15, 0.71)
    layout.rect("pc", "vss", x_dummy - half, 0.48, x_dummy + half, 0.64)
    x_vss = [-region["contact"] for region in n1.regions if region["net"] == "vss"]
    near = [x for x in x_vss if abs(x - x_dummy) < 0.6]
    layout.rect("m1", "vss", min(near) - 0.08, 0.15, max(near) + 0.08, 0.69)

    # side_p from its reset in N1 to the input finger in P1
    x_ns = n1.contact("side_p")
    x_ps = p1.contact("side_p")
    layout.rect("m1", "side_p", x_ns - 0.105, 0.60, x_ns + 0.105, 1.03)
    layout.via(1, "side_p", x_ns, 0.81, lower=(0.21, 0.29), upper=(0.20, 0.29))
    layout.wire("m2", "side_p", [(x_ns, 0.81), (x_ns, 1.50), (x_ps, 1.50), (x_ps, y["side_lo"])])
    layout.via(1, "side_p", x_ps, y["p1"], lower=(0.43, 0.21), upper=(0.20, 0.29))

    # input gate contact
    m4 = p1.gate("M4")
    x_in = -m4["u1"] - m4["length"] / 2
    poly_line(layout, "inn", m4, y["inn"] - 0.15, top(p1, m4))
    layout.rect("pc", "inn", x_in - half, y["inn"] - half, x_in + half, y["inn"] + half)
    layout.rect("m1", "inn", x_in - 0.15, y["inn"] - 0.15, x_in + 0.15, y["inn"] + 0.15)
    layout.labels.append(["inn", "metal1", x_in - 0.15, y["inn"] - 0.15, x_in + 0.15, y["inn"] + 0.15])

    # tail across the axis on Metal2
    x_tail = p1.contact("tail")
    layout.rect("m1", "tail", x_tail - 0.105, 2.00, x_tail + 0.105, y["p1"] + 0.13)
    layout.via(1, "tail", x_tail, 2.15, lower=(0.21, 0.29), upper=(0.20, 0.29))
    layout.wire("m2", "tail", [(x_tail, 2.15), (x_tail, y["tail"]), (0.0, y["tail"])])

    # vdda strip between the PMOS rows, dummy gates tied to their own sources
    strip1, strip2 = y["strip"] - 0.10, y["strip"] + 0.10
    for region in p1.regions:
        if region["net"] == "vdda":
            stub(layout, "vdda", -region["contact"], y["p1"] - half - 0.05, strip2)
    for region in p2.regions:
        if region["net"] == "vdda":
            stub(layout, "vdda", -region["contact"], strip1, y["p2"] + half + 0.05)
    layout.rect("m1", "vdda", -4.55, strip1, 0.0, strip2)
    for row, pad_y in ((p1, 1.95), (p2, y["p2"] + 0.42)):
        dummy = row.gate("dummy", 5 if row is p1 else 7)
        x_dummy = -dummy["u1"] - dummy["length"] / 2
        if row is p1:
            poly_line(layout, "vdda", dummy, pad_y - 0.15, top(row, dummy))
        else:
            poly_line(layout, "vdda", dummy, bottom(row, dummy), pad_y + 0.15)
        poly_contact(layout, "vdda", x_dummy, pad_y, (0.26, 0.16))
        x_outer = -[region for region in row.regions if region["net"] == "vdda"][-1]["contact"]
        layout.rect("m1", "vdda", x_outer - 0.08, pad_y - 0.08, x_dummy + 0.13, pad_y + 0.08)
        stub(layout, "vdda", x_outer, min(pad_y, row.y) - 0.13, max(pad_y, row.y) + 0.13)

    # upper left drains, NOR output and side_n
    x_ud = p2.contact("cross_n")
    stub(layout, "cross_n", x_ud, y["p2"] - half, y["n2"] + half)
    x_op, x_on = p2.contact("outp"), n2.contact("outp")
    layout.wire("m1", "outp", [(x_op, y["p2"] - half), (x_op, y["out_turn"]), (x_on, y["out_turn"]),
                               (x_on, y["n2"] + half)], 0.16)
    layout.labels.append(["outp", "metal1", x_on - 0.08, y["out_turn"] + 0.10, x_on + 0.08, y["n2"] - 0.10])
    x_ss = p2.contact("side_n")
    layout.via(1, "side_n", x_ss, y["p2"], lower=(0.30, 0.30), upper=(0.34, 0.20))
    layout.rect("m2", "side_n", x_ss - 0.19, y["side_hi"] - 0.19, x_ss + 0.19, y["p2"] + 0.10)
    layout.via(2, "side_n", x_ss, y["side_hi"], lower=(0.34, 0.29), upper=(0.38, 0.38))
    layout.via(3, "side_n", x_ss, y["side_hi"], lower=(0.38, 0.38), upper=(0.38, 0.38))

    # vss contacts of N2 up to the tap, and the dummy gate
    for region in n2.regions:
        if region["net"] == "vss":
            stub(layout, "vss", -region["contact"], y["n2"] - half - 0.05, y["tap2"] + 0.15)
    dummy = n2.gate("dummy", 3)
    x_dummy = -dummy["u1"] - dummy["length"] / 2
    pad = y["n2"] + 0.37
    poly_line(layout, "vss", dummy, bottom(n2, dummy), pad + 0.15)
    layout.rect("poly", "vss", x_dummy - 0.15, pad - 0.15, x_dummy + 0.15, pad + 0.15)
    layout.rect("pc", "vss", x_dummy - half, pad - half, x_dummy + half, pad + half)
    near = [-region["contact"] for region in n2.regions if region["net"] == "vss" and abs(region["contact"] + x_dummy) < 0.6]
    layout.rect("m1", "vss", min(near) - 0.08, pad - half - 0.05, max(near) + 0.08, y["tap2"] + 0.15)

    # contacts on the upper left gates
    ul = p2.gate("M7", 2)
    x_ul = -ul["u1"] + 0.09
    poly_contact(layout, "cross_p", x_ul, y["cross_lo"])
    layout.via(1, "cross_p", x_ul, y["cross_lo"], lower=(0.30, 0.30), upper=(0.29, 0.20))
    x_nor = -0.46
    poly_contact(layout, "cross_n", x_nor, y["cross_hi"])
    layout.via(1, "cross_n", x_nor, y["cross_hi"], lower=(0.30, 0.30), upper=(0.29, 0.20))
    # outn reaches the NOR above N2, on a tab of its gate
    outn_gate = n2.gate("M17")
    x_tab = -1.20
    poly_line(layout, "outn", outn_gate, y["n2"], y["out_gate"] + 0.15)
    layout.rect("poly", "outn", x_tab - 0.15, y["out_gate"] - 0.15, -outn_gate["u1"], y["out_gate"] + 0.15)
    poly_contact(layout, "outn", x_tab, y["out_gate"])
    layout.via(1, "outn", x_tab, y["out_gate"], lower=(0.30, 0.30), upper=(0.20, 0.29))
    layout.wire("m2", "outn", [(x_tab, y["out_gate"]), (x_tab, y["out_hi"] + 0.10)])

    # left ends of the cross lanes
    layout.via(1, "cross_n", x_ud, y["cross_hi"], lower=(0.21, 0.29), upper=(0.29, 0.20))
    layout.wire("m2", "cross_n", [(x_down, y["cross_hi"]), (-2.2, y["cross_hi"])])
    layout.via(2, "cross_n", x_down, y["cross_hi"], lower=(0.29, 0.20), upper=(0.20, 0.29))

    # outp up from N2 to the outputs' lanes
    layout.rect("m1", "outp", x_on - 0.215, y["n2"] - 0.105, x_on + 0.215, y["n2"] + 0.105)
    layout.via(1, "outp", x_on, y["n2"], lower=(0.29, 0.21), upper=(0.20, 0.29))
    layout.wire("m2", "outp", [(x_on, y["n2"]), (x_on, y["out_lo"] + 0.10)])

    # taps and the vss riser at the edge
    for tap_y in (y["tap0"], y["tap2"]):
        layout.rect("psd", "vss", -5.05, tap_y, 0.0, tap_y + 0.30)
        layout.rect("m1", "vss", -5.05, tap_y, 0.0, tap_y + 0.30)
        x = -0.30
        while x > -4.9:
            layout.rect("psc", "vss", x - half, tap_y + 0.07, x + half, tap_y + 0.23)
            x -= 0.60
    layout.rect("m1", "vss", -5.05, y["tap0"], -4.85, y["tap2"] + 0.30)
    layout.rect("nsd", "vdda", -4.55, y["p1"] - 0.15, -4.25, y["p2"] + 0.15)
    layout.rect("m1", "vdda", -4.55, y["p1"] - 0.15, -4.25, y["p2"] + 0.15)
    contact_y = y["p1"] - 0.15 + ENCLOSE + half
    while contact_y + half <= y["p2"] + 0.15 - ENCLOSE + 1e-9:
        layout.rect("nsc", "vdda", -4.48, contact_y - half, -4.32, contact_y + half)
        contact_y += 0.36
    layout.rect("nwell", "vdda", -4.79, y["p1"] - 0.51, 0.0, y["p2"] + 0.46)

    # marks on the matched fingers and the dummies
    for row in rows.values():
        for gate in row.gates:
            name = gate["device"]
            if name not in ("M6", "M7", "M8", "M9", "M4", "dummy"):
                continue
            label = f"dummy_{gate['finger']}" if name == "dummy" else (f"{name}_{gate['finger']}" if devices[name]["ng"] > 1 else name)
            layout.marks.append([label, -gate["u2"] - 0.05, row.y - 0.15, -gate["u1"] + 0.05, row.y + 0.15])


def draw_centre(layout, rows, y):
    """The parts that cross the axis, each pair twisted once."""
    twist(layout, "cross_p", "cross_n", "m2", "m3", y["cross_lo"], y["cross_hi"], -2.2, 2.2)
    layout.wire("m2", "cross_p", [(0.46, y["cross_hi"]), (0.56, y["cross_hi"])])
    # side nodes up to their lanes
    x_side, x_step = 2.22, 1.62
    for sign, net in ((-1, "side_p"), (1, "side_n")):
        layout.wire("m2", net, [(sign * x_side, y["side_lo"] - 0.145), (sign * x_side, y["side_lo"]), (sign * x_step, y["side_lo"])])
        for level in (2, 3):
            layout.via(level, net, sign * x_step, y["side_lo"], lower=(0.38, 0.38), upper=(0.38, 0.38))
    # The side nodes cross on Metal4 and Metal5, well above the rows, to keep the crossing's
    # coupling to the rows small. side_n's 0.6 um stub is the length at which the extracted
    # side_p and side_n agree; the cross nodes agree without one.
    twist(layout, "side_p", "side_n", "m4", "m5", y["side_lo"], y["side_hi"], -x_step, x_side, stub=0.60)

    # outputs above N2
    twist(layout, "outp", "outn", "m2", "m3", y["out_lo"], y["out_hi"], -0.57, 1.20)


def main():
    parser = argparse.ArgumentParser(description="Places and wires the latch; writes its rectangles for Magic.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args()

    devices, ports = read_netlist(arguments.netlist)
    layout, rows, y = build(devices, ports)

    # ports on the axis
    layout.labels.append(["clk", "metal1", -0.285, 0.48, 0.285, 0.64])
    layout.labels.append(["vdda", "metal1", -0.30, y["strip"] - 0.10, 0.30, y["strip"] + 0.10])
    layout.labels.append(["vss", "metal1", -0.30, 0.0, 0.30, 0.30])
    count, width, height = write(layout, ports, arguments.output)
    print(f"placed: {count} rectangles, {width:.2f} x {height:.2f} um, "
          f"matched fingers at {rows['n1'].gate('M8', 1)['u1']:.2f} um from the axis")


if __name__ == "__main__":
    sys.exit(main())
