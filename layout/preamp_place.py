#!/usr/bin/env python3
"""Preamplifier placement and wiring"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from leaf_place import (CONTACT, ENDCAP, Layout, Row, poly_contact, poly_line, read_netlist,  # noqa: E402
                        stub, twist, write)

# devices that exchange p and n in the mirror image
DEVICE_PAIRS = {"M1": "M2", "M4": "M5", "C1": "C2"}
HALF = CONTACT / 2


def build(devices, ports):
    """Return the preamplifier as rectangles, labels and marks."""
    layout = Layout(DEVICE_PAIRS)
    pair, tail = devices["M1"], devices["M3"]
    if pair["ng"] not in (1, 2):
        raise SystemExit(f"M1 has ng={pair['ng']}; the script draws one or two fingers a side")
    quad = pair["ng"] == 2
    finger = (pair["w"] / pair["ng"], pair["l"])
    head = max(finger[0], 0.30)

    # heights from the bottom: vss tap, the tail device standing on the axis, the output lanes
    # beside it, the lower pair row, the input lanes, the upper pair row, the resets, the vdda tap
    y = {"tail_contact": 0.66}
    y["tail_gate"] = (y["tail_contact"] + 0.22, y["tail_contact"] + 0.22 + tail["l"])
    y["clk_tail"] = sum(y["tail_gate"]) / 2
    y["b"] = max(y["tail_gate"][1] + 0.36 + finger[0] / 2, y["tail_gate"][1] + 0.23 + head / 2)
    y["out_hi"] = y["b"] - head / 2 - 0.85
    y["out_lo"] = y["out_hi"] - 0.41
    y["in_lo"] = y["b"] + head / 2 + (0.22 if quad else 0.55)
    y["in_hi"] = y["in_lo"] + 0.48
    y["a"] = y["in_hi"] + 0.22 + head / 2 if quad else y["b"]
    y["p"] = y["a"] + head / 2 + 0.93 if quad else max(y["a"] + head / 2 + 0.93, y["in_lo"] + 0.97)
    y["clk"] = y["p"] - 0.42
    y["tap_p"] = y["p"] + 0.50

    # pair rows from the axis outwards: sources shared on the axis, dummies at the ends
    def pair_row(name, y_row, device, index, drain, dummy):
        return Row(name, "n", y_row, [
            ("c", "source"), ("g", device, index), ("e", drain), ("gap",),
            ("e", "vss"), ("g", "dummy", dummy), ("e", "vss")], devices, dummy=finger)

    rows = {"a": pair_row("a", y["a"], "M1", 1, "outn", 1)}
    if quad:
        rows["b"] = pair_row("b", y["b"], "M2", 2, "outp", 3)
    rows["p"] = Row("p", "p", y["p"], [("c", "vdda"), ("g", "M4", 1), ("e", "outn")], devices)
    for row in rows.values():
        row.place({})

    # fingers drawn against the schematic
    drawn = {}
    for row in rows.values():
        for gate in row.gates:
            if gate["device"] != "dummy":
                for name in (gate["device"], layout.pairs[gate["device"]]):
                    drawn[name] = drawn.get(name, 0) + 1
    for name in ("M1", "M2", "M4", "M5"):
        if drawn.get(name, 0) != devices[name]["ng"]:
            raise SystemExit(f"{name} has {drawn.get(name, 0)} fingers drawn and ng={devices[name]['ng']} in the schematic")

    for row in rows.values():
        row.draw(layout)
    draw_left(layout, rows, y, devices, quad)
    layout.mirror_from(0)
    draw_centre(layout, rows, y, devices, quad)
    return layout, rows, y


def draw_left(layout, rows, y, devices, quad):
    """Everything whose mirror image with p and n exchanged is the right half."""
    upper = rows["a"]
    lower = rows["b"] if quad else rows["a"]
    reset = rows["p"]
    head = max(upper.gates[0]["width"], 0.30)

    # pair gates: the lower row's from above and the upper row's from below, into the input lanes
    rows_and_lanes = ((lower, y["in_lo"], 1), (upper, y["in_hi"], -1)) if quad else ((upper, y["in_lo"], 1),)
    for row, lane, toward in rows_and_lanes:
        gate = row.gates[0]
        net = "inn" if gate["device"] == "M2" else "inp"
        x = -(gate["u1"] + gate["u2"]) / 2
        far = row.y - toward * (gate["width"] / 2 + ENDCAP)
        poly_line(layout, net, gate, min(far, lane - 0.15), max(far, lane + 0.15))
        pad = max(0.30, gate["length"])
        layout.rect("poly", net, x - pad / 2, lane - 0.15, x + pad / 2, lane + 0.15)
        layout.rect("pc", net, x - HALF, lane - HALF, x + HALF, lane + HALF)
        layout.rect("m1", net, x - 0.15, lane - 0.15, x + 0.15, lane + 0.15)
        if not quad:
            continue
        layout.via(1, net, x, lane, lower=(0.30, 0.30), upper=(0.29, 0.20))
        # the pad grows away from the other lane to the area Metal2 needs
        layout.rect("m2", net, x - 0.145, min(lane, lane - toward * 0.40), x + 0.145, max(lane, lane - toward * 0.40))

    # dummy gates tied to vss on the row's outer side, with the row's vss contacts
    for row, toward in ((lower, -1), (upper, 1)) if quad else ((upper, 1),):
        dummy = row.gates[1]
        x = -(dummy["u1"] + dummy["u2"]) / 2
        edge = row.y + toward * dummy["width"] / 2
        pad_y = edge + toward * (0.22 if dummy["width"] >= 0.30 else 0.37)
        poly_line(layout, "vss", dummy, min(row.y - toward * (dummy["width"] / 2 + ENDCAP), pad_y + toward * 0.15),
                  max(row.y - toward * (dummy["width"] / 2 + ENDCAP), pad_y + toward * 0.15))
        pad = max(0.30, dummy["length"])
        layout.rect("poly", "vss", x - pad / 2, pad_y - 0.15, x + pad / 2, pad_y + 0.15)
        layout.rect("pc", "vss", x - HALF, pad_y - HALF, x + HALF, pad_y + HALF)
        x_vss = [-region["contact"] for region in row.regions if region["net"] == "vss"]
        layout.rect("m1", "vss", min(x_vss) - 0.08, pad_y - 0.08, max(x_vss) + 0.08, pad_y + 0.08)
        for xv in x_vss:
            stub(layout, "vss", xv, min(row.y, pad_y) - 0.08, max(row.y, pad_y) + 0.08)

    # vss columns of the rows joined and taken down to the tap
    x_vss = [-region["contact"] for region in lower.regions if region["net"] == "vss"]
    for xv in x_vss:
        stub(layout, "vss", xv, 0.15, upper.y + (0.08 if not quad else 0.0))
    cx, _ = capacitor_place(rows, devices)
    x_far = -cx + devices["C1"]["w"] / 2 + 0.6
    layout.rect("psd", "vss", -x_far, 0.0, 0.0, 0.30)
    layout.rect("m1", "vss", -x_far, 0.0, 0.0, 0.30)
    x = -0.30
    while x > -x_far + 0.2:
        layout.rect("psc", "vss", x - HALF, 0.07, x + HALF, 0.23)
        x -= 0.60

    # outputs: the lower row's drain down to the output lanes; the lane's other net rises
    # beside the rows to the upper row's drain
    x_gap = -(lower.regions[1]["u2"] + 0.105)
    x_ud = upper.contact("outn")
    if quad:
        x_ld = lower.contact("outp")
        layout.wire("m1", "outp", [(x_ld, lower.y), (x_ld, y["out_lo"])])
        layout.via(1, "outp", x_ld, y["out_lo"], lower=(0.21, 0.29), upper=(0.29, 0.20))
        join_y = capacitor_link(rows, devices)
        layout.wire("m2", "outn", [(x_gap, y["out_hi"] - 0.10), (x_gap, join_y), (x_ud, join_y)])
        layout.via(1, "outn", x_ud, join_y, lower=(0.21, 0.29), upper=(0.29, 0.20))

    # outn up to its reset on Metal2, past the clock's contacts
    x_reset = reset.contact("outn")
    top_y = upper.y + head / 2 - 0.25
    turn_y = upper.y + head / 2 + 0.13
    layout.via(1, "outn", x_ud, top_y, lower=(0.21, 0.29), upper=(0.20, 0.29))
    if not quad:
        # short fingers leave the drain and source columns below Metal1's minimum area
        layout.rect("m1", "outn", x_ud - 0.105, top_y - 0.25, x_ud + 0.105, top_y)
        layout.rect("m1", "source", -0.08, upper.y - 0.50, 0.0, upper.y)
    layout.wire("m2", "outn", [(x_ud, top_y), (x_ud, turn_y), (x_reset, turn_y), (x_reset, reset.y)])
    layout.via(1, "outn", x_reset, reset.y, lower=(0.43, 0.21), upper=(0.20, 0.29))
    layout.labels.append(["outn", "metal2", x_reset - 0.10, turn_y + 0.15, x_reset + 0.10, reset.y - 0.15])

    # reset gates: one clock lane below the reset row
    m4 = reset.gate("M4")
    x_clk = -(m4["u1"] + m4["u2"]) / 2
    poly_line(layout, "clk", m4, y["clk"] - 0.15, reset.y + m4["width"] / 2 + ENDCAP)
    poly_contact(layout, "clk", x_clk, y["clk"], (0.16, 0.16))
    layout.rect("m1", "clk", x_clk - 0.13, y["clk"] - 0.08, 0.0, y["clk"] + 0.08)

    # vdda: the reset row's shared source up to the n tap over it
    layout.rect("nsd", "vdda", -x_edge(rows), y["tap_p"], 0.0, y["tap_p"] + 0.30)
    layout.rect("m1", "vdda", -x_edge(rows), y["tap_p"], 0.0, y["tap_p"] + 0.30)
    x = -0.30
    while x > -x_edge(rows) + 0.2:
        layout.rect("nsc", "vdda", x - HALF, y["tap_p"] + 0.07, x + HALF, y["tap_p"] + 0.23)
        x -= 0.60
    layout.rect("nwell", "vdda", -x_edge(rows) - 0.24, reset.y - 0.46, 0.0, y["tap_p"] + 0.54)

    # integration capacitor beside the rows: top plate to outn, bottom plate to vss
    draw_capacitor(layout, rows, y, devices, x_gap if quad else x_ud)

    # marks on the pair's fingers and the dummies
    for row in ((upper, lower) if quad else (upper,)):
        for gate in row.gates:
            name = gate["device"]
            label = f"dummy_{gate['finger']}" if name == "dummy" else (f"{name}_{gate['finger']}" if quad else name)
            layout.marks.append([label, -gate["u2"] - 0.05, row.y - gate["width"] / 2, -gate["u1"] + 0.05,
                                 row.y + gate["width"] / 2])


def x_edge(rows):
    return rows["a"].end + 0.30


def capacitor_place(rows, devices):
    side = devices["C1"]["w"] / 2
    upper = rows["a"]
    lower = rows.get("b", upper)
    # the top plate's bar must stay 0.82 um off the axis, for TopMetal1 spacing to its mirror image
    return -max(x_edge(rows) + 0.3 + side + 0.6, side + 3.12), (lower.y + upper.y) / 2


def capacitor_link(rows, devices):
    return capacitor_place(rows, devices)[1] + devices["C1"]["w"] / 2 - 0.82


def draw_capacitor(layout, rows, y, devices, x_join):
    """C1 left of the rows; its top plate reaches outn through TopVia1 and a via stack."""
    side = devices["C1"]["w"] / 2
    plate = side + 0.6
    cx, cy = capacitor_place(rows, devices)
    layout.rect("m5", "vss", cx - plate, cy - plate, cx + plate, cy + plate)
    layout.rect("mimcap", "outn", cx - side, cy - side, cx + side, cy + side)
    layout.rect("m6", "outn", cx - side, cy - side, cx + side, cy + side)

    # top plate: a TopMetal1 bar to TopVia1 right of the plate, then down to Metal2
    link = cy + side - 0.82
    via_x = cx + side + 1.6
    layout.rect("m6", "outn", cx, link - 0.82, via_x + 0.7, link + 0.82)
    layout.rect("v5", "outn", via_x - 0.31, link - 0.31, via_x + 0.31, link + 0.31)
    down_x = via_x + 0.80
    layout.rect("m5", "outn", via_x - 0.31, link - 0.31, down_x + 0.19, link + 0.31)
    for level in (4, 3, 2):
        layout.via(level, "outn", down_x, link, lower=(0.38, 0.38), upper=(0.38, 0.38))
    layout.wire("m2", "outn", [(down_x, link), (x_join, link)])

    # bottom plate: a via stack at its lower outer corner down to a Metal1 riser to the tap
    corner = (cx - side, cy - side)
    for level in (4, 3, 2, 1):
        layout.via(level, "vss", corner[0], corner[1], lower=(0.38, 0.38), upper=(0.38, 0.38))
    stub(layout, "vss", corner[0], 0.15, corner[1] + 0.19)


def draw_centre(layout, rows, y, devices, quad):
    """The parts on the axis: the tail device, the source column, the clock's way down and the crossings."""
    upper = rows["a"]
    lower = rows["b"] if quad else rows["a"]
    tail = devices["M3"]
    width = tail["w"]

    # tail device standing on the axis: vss contact at its foot, its drain run into the pair's source
    foot = y["tail_contact"]
    layout.rect("ndiff", "vss", -0.15, foot - 0.15, 0.15, foot + 0.15)
    layout.rect("ndiff", "vss", -width / 2, foot + 0.15, width / 2, y["tail_gate"][0])
    layout.rect("ndiff", None, -width / 2, y["tail_gate"][0], width / 2, y["tail_gate"][1])
    lower_head = max(lower.gates[0]["width"], 0.30)
    layout.rect("ndiff", "source", -width / 2, y["tail_gate"][1], width / 2, lower.y - lower_head / 2 + 0.01)
    layout.rect("ndc", "vss", -HALF, foot - HALF, HALF, foot + HALF)
    layout.rect("m1", "vss", -0.08, 0.15, 0.08, foot + HALF + 0.05)
    layout.rect("poly", "clk", -width / 2 - ENDCAP, y["tail_gate"][0], width / 2 + ENDCAP, y["tail_gate"][1])
    clk_y = y["clk_tail"]
    for sign in (-1, 1):
        x = sign * (width / 2 + ENDCAP + 0.15)
        layout.rect("poly", "clk", x - 0.15, clk_y - 0.15, x + 0.15, clk_y + 0.15)
        layout.rect("pc", "clk", x - HALF, clk_y - HALF, x + HALF, clk_y + HALF)
    reach_x = width / 2 + ENDCAP + 0.15 + 0.13
    layout.rect("m1", "clk", -reach_x, clk_y - 0.08, reach_x, clk_y + 0.08)

    # the clock's way from the reset lane down to the tail device, on Metal4 over everything
    for level in (1, 2, 3):
        size = (0.38, 0.38)
        layout.via(level, "clk", 0.0, y["clk"], lower=size if level > 1 else (0.43, 0.21), upper=size)
        layout.via(level, "clk", 0.0, clk_y, lower=size if level > 1 else (0.43, 0.21), upper=size)
    layout.wire("m4", "clk", [(0.0, clk_y), (0.0, y["clk"])])
    layout.labels.append(["clk", "metal1", -0.20, y["clk"] - 0.08, 0.20, y["clk"] + 0.08])

    # the upper row's source down to the lower row's
    if quad:
        stub(layout, "source", 0.0, lower.y, upper.y)

    # vdda and vss ports
    layout.labels.append(["vdda", "metal1", -0.30, y["tap_p"], 0.30, y["tap_p"] + 0.30])
    layout.labels.append(["vss", "metal1", -0.30, 0.0, 0.30, 0.30])
    stub(layout, "vdda", 0.0, rows["p"].y - 0.13, y["tap_p"] + 0.15)

    # crossings: inputs between the rows, outputs under the lower row
    if quad:
        x_in = -(lower.gates[0]["u1"] + lower.gates[0]["u2"]) / 2
        twist(layout, "inn", "inp", "m2", "m3", y["in_lo"], y["in_hi"], x_in, -x_in)
        x_ld = lower.contact("outp")
        x_gap = -(lower.regions[1]["u2"] + 0.105)
        twist(layout, "outp", "outn", "m2", "m3", y["out_lo"], y["out_hi"], x_ld, -x_gap, stub=0.58)
        layout.labels.append(["inn", "metal2", x_in - 0.10, y["in_lo"] - 0.10, x_in + 0.10, y["in_lo"] + 0.10])
        layout.labels.append(["inp", "metal2", -x_in - 0.10, y["in_lo"] - 0.10, -x_in + 0.10, y["in_lo"] + 0.10])
    else:
        gate = upper.gates[0]
        x_in = -(gate["u1"] + gate["u2"]) / 2
        layout.labels.append(["inp", "metal1", x_in - 0.10, y["in_lo"] - 0.10, x_in + 0.10, y["in_lo"] + 0.10])
        layout.labels.append(["inn", "metal1", -x_in - 0.10, y["in_lo"] - 0.10, -x_in + 0.10, y["in_lo"] + 0.10])


def main():
    parser = argparse.ArgumentParser(description="Places and wires the preamplifier; writes its rectangles for Magic.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args()
    devices, ports = read_netlist(arguments.netlist)
    layout, rows, y = build(devices, ports)
    count, width, height = write(layout, ports, arguments.output)
    print(f"placed: {count} rectangles, {width:.2f} x {height:.2f} um, pair in {'two rows' if len(rows) == 3 else 'one row'}")


if __name__ == "__main__":
    sys.exit(main())
