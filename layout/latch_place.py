#!/usr/bin/env python3
"""Latch placement and wiring"""

import argparse
import copy
import re
import sys

# nets and devices that exchange p and n in the mirror image
PAIRED = ("cross_", "side_", "out", "nor_", "in")
DEVICE_PAIRS = {"M4": "M5", "M6": "M7", "M8": "M9", "M10": "M11", "M12": "M13",
                "M14": "M18", "M15": "M19", "M16": "M20", "M17": "M21"}
DEVICE_PAIRS.update({value: key for key, value in list(DEVICE_PAIRS.items())})

# rules, um
CONTACT = 0.16
ENCLOSE = 0.07
NARROW_REACH = 0.14
WIDE_REACH = 0.11
HEAD = 0.30
GAP = 0.21
ENDCAP = 0.18
VIA = 0.20
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "poly": 0.18,
         "v1": 0.21, "v2": 0.21, "v3": 0.21}
WIDTH = {"m1": 0.16, "m2": 0.20, "m3": 0.20, "m4": 0.20, "m5": 0.20, "poly": 0.13}


def swap_net(net):
    if net is None:
        return None
    for base in PAIRED:
        if net.startswith(base) and net[len(base):] in ("p", "n"):
            return base + {"p": "n", "n": "p"}[net[len(base):]]
    return net


def read_netlist(path):
    devices, ports = {}, []
    for line in open(path):
        match = re.match(r"^\.subckt\s+\S+\s+(.*)$", line)
        if match:
            ports = match.group(1).split()
            continue
        match = re.match(r"^X(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", line, re.I)
        if match:
            name, drain, gate, source, bulk, model, params = match.groups()
            values = dict(item.split("=") for item in params.split())
            devices[name] = {
                "d": drain, "g": gate, "s": source, "b": bulk,
                "type": "n" if "nmos" in model else "p",
                "w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u")),
                "ng": int(values.get("ng", "1")),
            }
    return devices, ports


def reach(width):
    return NARROW_REACH if width < HEAD - 1e-9 else WIDE_REACH


class Layout:
    def __init__(self):
        self.rects = []
        self.labels = []
        self.marks = []

    def rect(self, layer, net, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.rects.append([layer, net, round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4)])

    def mirror_from(self, start, marks_start=0, labels_start=0):
        """Add the mirror image about x = 0, p and n nets exchanged, of what was drawn from start on."""
        for layer, net, x1, y1, x2, y2 in self.rects[start:]:
            self.rects.append([layer, swap_net(net), -x2, y1, -x1, y2])
        for name, x1, y1, x2, y2 in self.marks[marks_start:]:
            self.marks.append([mirror_name(name), -x2, y1, -x1, y2])
        for net, layer, x1, y1, x2, y2 in self.labels[labels_start:]:
            self.labels.append([swap_net(net), layer, -x2, y1, -x1, y2])

    def wire(self, layer, net, points, width=None):
        """Legs of the given width through the points; joints are filled, the ends stop at the points."""
        width = width or WIDTH[layer]
        half = width / 2
        last = len(points) - 2
        for index, ((xa, ya), (xb, yb)) in enumerate(zip(points, points[1:])):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise SystemExit(f"{net}: leg {xa},{ya} to {xb},{yb} is not Manhattan")
            grow_a = half if index > 0 else 0.0
            grow_b = half if index < last else 0.0
            if abs(ya - yb) < 1e-9:
                (x1, grow1), (x2, grow2) = sorted(((xa, grow_a), (xb, grow_b)))
                self.rect(layer, net, x1 - grow1, ya - half, x2 + grow2, ya + half)
            else:
                (y1, grow1), (y2, grow2) = sorted(((ya, grow_a), (yb, grow_b)))
                self.rect(layer, net, xa - half, y1 - grow1, xa + half, y2 + grow2)

    def via(self, level, net, x, y, lower=(0.21, 0.29), upper=(0.20, 0.29)):
        """A via between metal level and level + 1 with its landing pads (width, height each)."""
        names = {1: ("m1", "v1", "m2"), 2: ("m2", "v2", "m3"), 3: ("m3", "v3", "m4"), 4: ("m4", "v4", "m5")}
        low, cut, high = names[level]
        self.rect(cut, net, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.rect(low, net, x - lower[0] / 2, y - lower[1] / 2, x + lower[0] / 2, y + lower[1] / 2)
        self.rect(high, net, x - upper[0] / 2, y - upper[1] / 2, x + upper[0] / 2, y + upper[1] / 2)


def mirror_name(name):
    """The finger in the mirror image: M6_1 becomes M7_1, dummy_1 dummy_2."""
    if name.startswith("dummy_"):
        return f"dummy_{int(name.split('_')[1]) + 1}"
    device, _, finger = name.partition("_")
    if device in DEVICE_PAIRS:
        return f"{DEVICE_PAIRS[device]}_{finger}" if finger else DEVICE_PAIRS[device]
    return f"{device}_{int(finger) + 1}" if finger else device


class Row:
    """One row of fingers on shared diffusion, from the axis outwards, left half."""

    def __init__(self, name, kind, y, items, devices):
        self.name, self.kind, self.y, self.items = name, kind, y, items
        self.devices = devices
        self.gates = []
        self.regions = []

    def gate_size(self, item):
        name = item[1]
        if name == "dummy":
            return 0.15, 0.13
        device = self.devices[name]
        return device["w"] / device["ng"], device["l"]

    def place(self, targets):
        """Lay the segments out. A gate with a key moves out to targets[key] by stretching
        a region marked grow, else the last gap, else the region just before it."""
        sizes = {}
        for index, item in enumerate(self.items):
            if item[0] == "g":
                sizes[index] = self.gate_size(item)

        def neighbour(index, step):
            j = index + step
            while 0 <= j < len(self.items):
                if self.items[j][0] == "g":
                    return sizes[j][0]
                if self.items[j][0] == "gap":
                    return None
                j += step
            return None

        # minimum lengths
        lengths, info = [], []
        for index, item in enumerate(self.items):
            kind = item[0]
            if kind == "g":
                lengths.append(sizes[index][1])
                info.append(None)
                continue
            if kind == "gap":
                lengths.append(GAP)
                info.append(None)
                continue
            inner, outer = neighbour(index, -1), neighbour(index, 1)
            if kind == "c":
                lengths.append(reach(outer) + CONTACT / 2)
            elif kind == "s":
                lengths.append(reach(inner) + CONTACT + reach(outer))
            elif kind == "u":
                lengths.append(item[2])
            elif kind == "e":
                near = inner if inner is not None else outer
                lengths.append(reach(near) + CONTACT + ENCLOSE)
            info.append((inner, outer))

        # stretch towards the targets, in order
        for index, item in enumerate(self.items):
            if item[0] == "g" and len(item) > 3 and item[3] in targets:
                position = sum(lengths[:index])
                shift = targets[item[3]] - position
                if shift < -1e-6:
                    raise SystemExit(f"{self.name}: {item[1]} needs u >= {position:.3f}, target {targets[item[3]]:.3f}")
                if shift > 1e-6:
                    j = None
                    for k in range(index - 1, -1, -1):
                        if self.items[k][0] == "g" and len(self.items[k]) > 3:
                            break
                        if self.items[k][0] != "g" and "grow" in self.items[k]:
                            j = k
                            break
                    if j is None:
                        for k in range(index - 1, -1, -1):
                            if self.items[k][0] == "g" and len(self.items[k]) > 3:
                                break
                            if self.items[k][0] == "gap":
                                j = k
                                break
                    if j is None:
                        j = index - 1
                    lengths[j] += shift

        # positions
        u = 0.0
        for index, item in enumerate(self.items):
            u1, u2 = u, u + lengths[index]
            u = u2
            if item[0] == "g":
                width, length = sizes[index]
                key = item[3] if len(item) > 3 else None
                self.gates.append({"device": item[1], "finger": item[2], "u1": u1, "u2": u2,
                                   "width": width, "length": length, "key": key})
            elif item[0] == "gap":
                continue
            else:
                inner, outer = info[index]
                entry = {"kind": item[0], "net": item[1], "u1": u1, "u2": u2, "inner": inner, "outer": outer}
                if item[0] == "c":
                    entry["contact"] = 0.0
                elif item[0] == "s":
                    if "far" in item:
                        entry["contact"] = u2 - reach(outer) - CONTACT / 2
                    else:
                        entry["contact"] = u1 + reach(inner) + CONTACT / 2
                elif item[0] == "e":
                    if inner is not None:
                        entry["contact"] = u1 + reach(inner) + CONTACT / 2
                    else:
                        entry["contact"] = u2 - reach(outer) - CONTACT / 2
                else:
                    entry["contact"] = None
                self.regions.append(entry)
        self.end = u
        return self

    def gate(self, device, finger=1):
        for gate in self.gates:
            if gate["device"] == device and gate["finger"] == finger:
                return gate
        raise SystemExit(f"{self.name}: no gate {device} finger {finger}")

    def contact(self, net, nth=0):
        found = [region for region in self.regions if region["net"] == net and region.get("contact") is not None]
        if len(found) <= nth:
            raise SystemExit(f"{self.name}: no contact on {net}")
        return -found[nth]["contact"]

    def draw(self, layout):
        diff = "ndiff" if self.kind == "n" else "pdiff"
        contact = "ndc" if self.kind == "n" else "pdc"
        y = self.y
        for gate in self.gates:
            half = gate["width"] / 2
            layout.rect(diff, None, -gate["u2"], y - half, -gate["u1"], y + half)
        for region in self.regions:
            u1, u2, net = region["u1"], region["u2"], region["net"]
            inner, outer = region["inner"], region["outer"]
            if region["kind"] == "c":
                inner = None
            if region["contact"] is None:
                height = min(w for w in (inner, outer) if w is not None)
                layout.rect(diff, net, -u2, y - height / 2, -u1, y + height / 2)
                continue
            # necks as tall as the gates beside them, a head around the contact
            tall = max([HEAD] + [w for w in (inner, outer) if w is not None])
            a, b = u1, u2
            if inner is not None and inner < tall - 1e-9:
                layout.rect(diff, net, -(u1 + ENCLOSE), y - inner / 2, -u1, y + inner / 2)
                a = u1 + ENCLOSE
            if outer is not None and outer < tall - 1e-9:
                layout.rect(diff, net, -u2, y - outer / 2, -(u2 - ENCLOSE), y + outer / 2)
                b = u2 - ENCLOSE
            layout.rect(diff, net, -b, y - tall / 2, -a, y + tall / 2)
            c = region["contact"]
            cx1, cx2 = c - CONTACT / 2, c + CONTACT / 2
            if region["kind"] == "c":
                cx1 = 0.0
            layout.rect(contact, net, -cx2, y - CONTACT / 2, -cx1, y + CONTACT / 2)
            # Metal1 overlaps the contact by 0.05 um above and below
            layout.rect("m1", net, -cx2, y - CONTACT / 2 - 0.05, -cx1, y + CONTACT / 2 + 0.05)


def build(devices, ports):
    """Return the latch as rectangles, labels and marks."""
    layout = Layout()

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
        partner = DEVICE_PAIRS.get(name, name)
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


def poly_line(layout, net, gate, y1, y2):
    layout.rect("poly", net, -gate["u2"], y1, -gate["u1"], y2)


def poly_contact(layout, net, x, y, metal=(0.30, 0.30)):
    """A poly contact on its 0.30 um pad with a Metal1 pad of the given size."""
    layout.rect("poly", net, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    layout.rect("pc", net, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    layout.rect("m1", net, x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)


def stub(layout, net, x, y1, y2):
    layout.rect("m1", net, x - 0.08, y1, x + 0.08, y2)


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


def twist(layout, a, b, layer, bridge, lo, hi, a_left, a_right, turn=0.56, stub=0.0):
    """Two lanes on layer cross on the axis: a runs low on the left and high on the right,
    b the other way. a turns on the bridge layer, b on the lane layer. A stub on the bridge
    layer, joined to b's low lane at one end, gives b what a's bridge adds."""
    level = min(int(layer[1]), int(bridge[1]))
    pad = (0.29, 0.20)
    layout.wire(layer, a, [(a_left, lo), (-turn, lo)])
    layout.via(level, a, -turn, lo, lower=pad, upper=pad)
    layout.wire(bridge, a, [(-turn, lo), (0.0, lo), (0.0, hi), (turn, hi)])
    layout.via(level, a, turn, hi, lower=pad, upper=pad)
    layout.wire(layer, a, [(turn, hi), (a_right, hi)])
    layout.wire(layer, b, [(-a_right, hi), (0.0, hi), (0.0, lo), (-a_left, lo)])
    if not stub:
        return
    start = turn + 0.30
    layout.via(level, b, start, lo, lower=pad, upper=pad)
    layout.wire(bridge, b, [(start, lo), (start + stub, lo)])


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


def check(layout):
    """Shapes that short two nets, and pieces of one layer closer than its spacing that do not touch."""
    groups = {"m1": ("m1", "ndc", "pdc", "pc", "psc", "nsc"), "m2": ("m2",), "m3": ("m3",), "m4": ("m4",),
              "m5": ("m5",), "poly": ("poly", "pc"), "v1": ("v1",), "v2": ("v2",), "v3": ("v3",)}
    problems = []
    for group, layers in groups.items():
        shapes = [r for r in layout.rects if r[0] in layers]
        space = SPACE[group]
        parent = list(range(len(shapes)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        gaps = []
        for i in range(len(shapes)):
            a = shapes[i]
            for j in range(i + 1, len(shapes)):
                b = shapes[j]
                dx = max(b[2] - a[4], a[2] - b[4])
                dy = max(b[3] - a[5], a[3] - b[5])
                if dx <= 1e-9 and dy <= 1e-9:
                    if a[1] is not None and b[1] is not None and a[1] != b[1]:
                        problems.append(f"{group}: short between {a[1]} {a[2:]} and {b[1]} {b[2:]}")
                    parent[find(i)] = find(j)
                elif max(dx, 0) < space - 1e-6 and max(dy, 0) < space - 1e-6:
                    gaps.append((i, j, max(dx, dy)))
        for i, j, gap in gaps:
            if find(i) != find(j):
                a, b = shapes[i], shapes[j]
                problems.append(f"{group}: {a[1]} {a[2:]} and {b[1]} {b[2:]} ({gap:.3f} apart)")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Places and wires the latch; writes its rectangles for Magic.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args()

    devices, ports = read_netlist(arguments.netlist)
    layout, rows, y = build(devices, ports)
    problems = check(layout)
    if problems:
        print("\n".join(problems))
        raise SystemExit(f"{len(problems)} spacing problems between nets")

    # ports on the axis
    layout.labels.append(["clk", "metal1", -0.285, 0.48, 0.285, 0.64])
    layout.labels.append(["vdda", "metal1", -0.30, y["strip"] - 0.10, 0.30, y["strip"] + 0.10])
    layout.labels.append(["vss", "metal1", -0.30, 0.0, 0.30, 0.30])
    missing = set(ports) - {label[0] for label in layout.labels}
    if missing:
        raise SystemExit(f"ports without a label: {' '.join(sorted(missing))}")

    names = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "m5": "metal5",
             "v1": "via1", "v2": "via2", "v3": "via3", "v4": "via4", "pc": "polycont",
             "ndc": "ndiffc", "pdc": "pdiffc"}
    order = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "ndc", "pdc", "psc", "nsc", "pc",
             "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5"]
    with open(arguments.output, "w") as output:
        for layer in order:
            for rect in layout.rects:
                if rect[0] == layer:
                    output.write(f"rect {names.get(layer, layer)} {rect[2]:.3f} {rect[3]:.3f} {rect[4]:.3f} {rect[5]:.3f}\n")
        for net, layer, x1, y1, x2, y2 in layout.labels:
            output.write(f"label {net} {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}\n")
        for name, x1, y1, x2, y2 in layout.marks:
            output.write(f"mark {name} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}\n")
    xs = [r[2] for r in layout.rects] + [r[4] for r in layout.rects]
    ys = [r[3] for r in layout.rects] + [r[5] for r in layout.rects]
    print(f"placed: {len(layout.rects)} rectangles, {max(xs) - min(xs):.2f} x {max(ys) - min(ys):.2f} um, "
          f"matched fingers at {rows['n1'].gate('M8', 1)['u1']:.2f} um from the axis")


if __name__ == "__main__":
    sys.exit(main())
