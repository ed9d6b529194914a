#!/usr/bin/env python3
"""DAC array placement"""

import argparse
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))

from gen_dac_array import PACKAGE, read_weights  # noqa: E402


def half_counts(package):
    """[(net, units)] for the termination and every switched half."""
    weights, halves = read_weights(package)
    counts = [("bt", weights[0])]
    for index in sorted(halves, reverse=True):
        high, low = halves[index]
        if high:
            counts.append((f"bh[{index}]", high))
        if low:
            counts.append((f"bl[{index}]", low))
    return counts


def sum_triples(values):
    """Split the sorted positive values into triples (p, q, p + q), leaving as few as possible out."""
    best = []

    def search(left, chosen):
        nonlocal best
        if len(chosen) > len(best):
            best = list(chosen)
        if not left or len(chosen) + len(left) // 3 <= len(best):
            return
        largest, rest = left[-1], left[:-1]
        for small in rest:
            other = largest - small
            if other <= small:
                break
            if other in rest:
                remaining = [value for value in rest if value not in (small, other)]
                search(remaining, chosen + [(small, other, largest)])
        search(rest, chosen)

    search(sorted(values), [])
    return best


def place(counts, columns, rows):
    """{(x, y): net} over the grid, x and y counted from the centre."""
    if columns % 2 == 0 or rows % 2 == 0:
        raise ValueError("the grid needs a centre unit, so columns and rows must be odd")
    if sum(units for _, units in counts) != columns * rows:
        raise ValueError(f"{sum(units for _, units in counts)} units do not fill {columns} x {rows}")
    half_x, half_y = columns // 2, rows // 2
    grid = {}
    left = dict(counts)

    # seat the termination and the other single units on the centre column
    singles = [net for net, units in counts if units == 1]
    for order, net in enumerate(singles):
        step = (order + 1) // 2
        grid[(0, step if order % 2 else -step)] = net
        left[net] -= 1
    free = [y for y in range(1, half_y + 1) if (0, y) not in grid and (0, -y) not in grid]

    # place three units of each odd half on the centre column, y summing to zero
    odd = [net for net, units in counts if units >= 3 and units % 2]
    triples = sum_triples(free)
    if len(triples) * 2 < len(odd):
        raise ValueError(f"{len(odd)} odd halves but only {2 * len(triples)} centred triples on the centre column")
    for order, net in enumerate(odd):
        small, other, largest = triples[order // 2]
        sign = 1 if order % 2 == 0 else -1
        for y in (sign * small, sign * other, -sign * largest):
            grid[(0, y)] = net
        left[net] -= 3
    used = {abs(y) for (x, y) in grid if x == 0}

    # fill point-symmetric pairs, centre column first, then column pairs outward
    pairs = [((0, y), (0, -y)) for y in range(1, half_y + 1) if y not in used]
    for x in range(1, half_x + 1):
        pairs.append(((x, 0), (-x, 0)))
        for y in range(1, half_y + 1):
            pairs.append(((x, y), (-x, -y)))
            pairs.append(((x, -y), (-x, y)))
    centre = set(grid.values())
    order = min(fill_orders(left), key=lambda order: crowding(pairs, left, order, centre))
    position = fill(grid, pairs, dict(left), order, centre)
    if position != len(pairs):
        raise ValueError("placement left units or spaces over")
    return grid


def fill(grid, pairs, left, order, centre):
    """Give the pairs to the nets in turn, the centre column's halves first; return the pairs used."""
    position = 0
    for net in [net for net in order if net in centre] + [net for net in order if net not in centre]:
        while left[net] > 0 and position < len(pairs):
            for spot in pairs[position]:
                grid[spot] = net
            left[net] -= 2
            position += 1
    return position


def crowding(pairs, left, order, centre):
    """Most and total halves in the columns beside the centre for one fill order."""
    trial = {}
    fill(trial, pairs, dict(left), order, centre)
    columns = {}
    for (x, _), net in trial.items():
        if x:
            columns.setdefault(x, set()).add(net)
    return max(len(nets) for nets in columns.values()), sum(len(nets) for nets in columns.values())


def fill_orders(left, tries=4000):
    """Candidate fill orders: the nets by size, then fixed-seed shuffles of them."""
    ranked = sorted((net for net in left if left[net]), key=lambda net: -left[net])
    shuffler = random.Random(1)
    yield list(ranked)
    for _ in range(tries):
        order = list(ranked)
        shuffler.shuffle(order)
        yield order


def lanes(grid, columns):
    """{(x, net): (side, lane)}: each column routes in the gap beside it, the centre column on both sides."""
    half_x = columns // 2
    table = {}
    for x in range(-half_x, half_x + 1):
        nets = sorted({net for (column, _), net in grid.items() if column == x}, key=net_key)
        for index, net in enumerate(nets):
            if x > 0:
                table[(x, net)] = ("right", index)
            elif x < 0:
                table[(x, net)] = ("left", index)
            else:
                table[(x, net)] = ("right", index // 2) if index % 2 else ("left", index // 2)
    return table


def net_key(net):
    if net == "bt":
        return (0, 0)
    return (1 if net.startswith("bh") else 2, -int(net[3:-1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--package", default=str(PACKAGE))
    parser.add_argument("--columns", type=int, default=25)
    parser.add_argument("--rows", type=int, default=41)
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    counts = half_counts(arguments.package)
    grid = place(counts, arguments.columns, arguments.rows)
    routes = lanes(grid, arguments.columns)
    half_x, half_y = arguments.columns // 2, arguments.rows // 2

    # report each half's centroid in unit pitches
    for net, units in counts:
        spots = [spot for spot, owner in grid.items() if owner == net]
        cx = sum(x for x, _ in spots) / units
        cy = sum(y for _, y in spots) / units
        print(f"{net:7s} {units:4d} units, centroid ({cx:+.3f}, {cy:+.3f})")
    widest = max(sum(1 for (x, _) in routes if x == column) for column in range(-half_x, half_x + 1) if column)
    print(f"at most {widest} halves in a column beside the centre")

    # write one line a unit: column row net side lane
    lines = [f"grid {arguments.columns} {arguments.rows}"]
    lines += [f"net {net} {units}" for net, units in counts]
    for (x, y), net in sorted(grid.items()):
        side, lane = routes[(x, net)]
        lines.append(f"unit {x + half_x} {y + half_y} {net} {side} {lane}")
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
