#!/usr/bin/env python3
"""Rows and wires for the drawn leaves"""

import re

# nets that exchange p and n in the mirror image
PAIRED = ("cross_", "side_", "out", "nor_", "in")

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
        match = re.match(r"^X(C\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", line, re.I)
        if match:
            name, top, bottom, params = match.groups()
            values = dict(item.split("=") for item in params.split())
            devices[name] = {"top": top, "bottom": bottom, "type": "c",
                             "w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u"))}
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
    def __init__(self, device_pairs):
        self.pairs = dict(device_pairs)
        self.pairs.update({value: key for key, value in device_pairs.items()})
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
            self.marks.append([self.mirror_name(name), -x2, y1, -x1, y2])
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

    def mirror_name(self, name):
        """The finger in the mirror image: M6_1 becomes M7_1, dummy_1 dummy_2."""
        if name.startswith("dummy_"):
            return f"dummy_{int(name.split('_')[1]) + 1}"
        device, _, finger = name.partition("_")
        if device in self.pairs:
            return f"{self.pairs[device]}_{finger}" if finger else self.pairs[device]
        return f"{device}_{int(finger) + 1}" if finger else device

    def via(self, level, net, x, y, lower=(0.21, 0.29), upper=(0.20, 0.29)):
        """A via between metal level and level + 1 with its landing pads (width, height each)."""
        names = {1: ("m1", "v1", "m2"), 2: ("m2", "v2", "m3"), 3: ("m3", "v3", "m4"), 4: ("m4", "v4", "m5")}
        low, cut, high = names[level]
        self.rect(cut, net, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.rect(low, net, x - lower[0] / 2, y - lower[1] / 2, x + lower[0] / 2, y + lower[1] / 2)
        self.rect(high, net, x - upper[0] / 2, y - upper[1] / 2, x + upper[0] / 2, y + upper[1] / 2)


class Row:
    """One row of fingers on shared diffusion, from the axis outwards, left half."""

    def __init__(self, name, kind, y, items, devices, dummy=(0.15, 0.13)):
        self.name, self.kind, self.y, self.items = name, kind, y, items
        self.devices = devices
        self.dummy = dummy
        self.gates = []
        self.regions = []

    def gate_size(self, item):
        name = item[1]
        if name == "dummy":
            return self.dummy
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
            # a column of contacts down a tall head, Metal1 0.05 um beyond its ends
            count = max(1, int((tall - 2 * ENCLOSE + 0.18 + 1e-9) // 0.34))
            span = (count - 1) * 0.34
            for k in range(count):
                cy = y - span / 2 + k * 0.34
                layout.rect(contact, net, -cx2, cy - CONTACT / 2, -cx1, cy + CONTACT / 2)
            layout.rect("m1", net, -cx2, y - span / 2 - CONTACT / 2 - 0.05, -cx1, y + span / 2 + CONTACT / 2 + 0.05)


def poly_line(layout, net, gate, y1, y2):
    layout.rect("poly", net, -gate["u2"], y1, -gate["u1"], y2)


def poly_contact(layout, net, x, y, metal=(0.30, 0.30)):
    """A poly contact on its 0.30 um pad with a Metal1 pad of the given size."""
    layout.rect("poly", net, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    layout.rect("pc", net, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    layout.rect("m1", net, x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)


def stub(layout, net, x, y1, y2):
    layout.rect("m1", net, x - 0.08, y1, x + 0.08, y2)


def twist(layout, a, b, layer, bridge, lo, hi, a_left, a_right, turn=0.56, stub=0.0, stub_start=None):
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
    start = turn + 0.30 if stub_start is None else stub_start
    layout.via(level, b, start, lo, lower=pad, upper=pad)
    layout.wire(bridge, b, [(start, lo), (start + stub, lo)])


def write(layout, ports, path):
    """Write the layout's rectangles, labels and marks for Magic."""
    missing = set(ports) - {label[0] for label in layout.labels}
    if missing:
        raise SystemExit(f"ports without a label: {' '.join(sorted(missing))}")
    names = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "m5": "metal5", "m6": "metal6",
             "v1": "via1", "v2": "via2", "v3": "via3", "v4": "via4", "v5": "via5", "pc": "polycont",
             "ndc": "ndiffc", "pdc": "pdiffc", "mimcap": "mimcc"}
    order = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "ndc", "pdc", "psc", "nsc", "pc",
             "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "mimcap", "v5", "m6"]
    with open(path, "w") as output:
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
    return len(layout.rects), max(xs) - min(xs), max(ys) - min(ys)
