#!/usr/bin/env python3
"""Layout of navdet_cmp: mirror, resistor arrays, gain stages, NB units and logic."""

import os
import sys

import klayout.db as db

from draw import (BUS_PITCH, RESISTOR_TERMINAL, RING_WIDTH, STUB_WIDTH, Canvas, channel, mos_row,
                  resistor, tap_ring, terminal_pad)

# resistor units (um)
UNIT_WIDTH = 0.35
UNIT_PITCH = 0.8

# placement
ARC_STEP = 0.6
ARC_WIDTH = 0.3
ARRAY_GAP = 2.0
ROW_GAP = 1.0
BLOCK_GAP = 3.0
CHANNEL_GAP = 2.0
JOIN_PITCH = 1.0

PORTS = ["VDD33", "VSS", "D1", "N1", "NT", "NB", "BV", "HTAP", "MTAP", "OKR"]
PROBED = ["S3A", "S3B", "S4A", "S4B", "NT2", "Y2", "X2", "NT3", "Y3", "X3", "NT4", "P4", "Q4",
          "BVB", "NT5", "D5", "N5", "D", "OKB", "NX"]

# resistor arrays: units left to right ("D" a dummy on VSS), chains (first net, last net), unit length
DEGENERATION = (["D", "D"] + ["3A", "3B", "4A", "4B", "4B", "4A", "3B", "3A"] * 5 + ["D", "D"],
                {"3A": ("VDD33", "S3A"), "3B": ("VDD33", "S3B"),
                 "4A": ("VDD33", "S4A"), "4B": ("VDD33", "S4B")}, 49.0)
GAIN = (["D", "D"] + ["G"] * 30 + ["D", "D"], {"G": ("D1", "N1")}, 50.0)
LOAD2 = (["D"] + ["X", "Y", "Y", "X"] * 5 + ["D"], {"X": ("VDD33", "X2"), "Y": ("VDD33", "Y2")}, 48.0)
LOAD3 = (LOAD2[0], {"X": ("VDD33", "X3"), "Y": ("VDD33", "Y3")}, 45.0)

# MOS rows: (drain, gate, source, w, l)
MIRROR = [("VDD33", "VDD33", "VDD33", 32, 2),
          ("D1", "D1", "S3A", 32, 2),    # XM3A
          ("N1", "D1", "S4A", 32, 2),    # XM4A
          ("N1", "D1", "S4B", 32, 2),    # XM4B
          ("D1", "D1", "S3B", 32, 2),    # XM3B
          ("VDD33", "VDD33", "VDD33", 32, 2)]
STAGE2 = [("VSS", "VSS", "VSS", 3, 6),
          ("Y2", "N1", "NT2", 3, 6),     # XM7A
          ("X2", "D1", "NT2", 3, 6),     # XM8A
          ("X2", "D1", "NT2", 3, 6),     # XM8B
          ("Y2", "N1", "NT2", 3, 6),     # XM7B
          ("VSS", "VSS", "VSS", 3, 6)]
STAGE3 = [("VSS", "VSS", "VSS", 4, 4),
          ("Y3", "X2", "NT3", 4, 4),     # XM9
          ("X3", "Y2", "NT3", 4, 4),     # XM10
          ("VSS", "VSS", "VSS", 4, 4)]
KICKS = [("N1", "OKR", "N1", 2, 2),      # XMK
         ("D1", "OKB", "D1", 2, 2)]      # XMKB
TAIL_DUMMY = ("VSS", "VSS", "VSS", 4, 4)
NB_UNIT = ("NB", "VSS", 4, 4)
TAILS_LOW = [TAIL_DUMMY] + [("NT2", *NB_UNIT)] * 5 + [("NT3", *NB_UNIT)] * 4 + [TAIL_DUMMY]
TAILS_HIGH = ([TAIL_DUMMY] + [("NT", *NB_UNIT)] * 8 + [("NT4", *NB_UNIT)] * 5 + [("NT5", *NB_UNIT)] * 3
              + [("D", *NB_UNIT), TAIL_DUMMY])
STAGE4 = [("VSS", "VSS", "VSS", 2, 2),
          ("P4", "BVB", "NT4", 2, 2),    # XMBV0
          ("P4", "Y3", "NT4", 2, 2),     # XM11
          ("Q4", "X3", "NT4", 2, 2),     # XM12
          ("Q4", "VSS", "NT4", 2, 2),    # XMBV1
          ("VSS", "VSS", "VSS", 2, 2)]
LOADS4 = [("VDD33", "VDD33", "VDD33", 1, 2),
          ("P4", "Q4", "VDD33", 1.25, 2),  # XM15
          ("P4", "P4", "VDD33", 1, 2),     # XM13
          ("Q4", "Q4", "VDD33", 1, 2),     # XM14
          ("Q4", "P4", "VDD33", 1.25, 2),  # XM16
          ("VDD33", "VDD33", "VDD33", 1, 2)]
STAGE5 = [("D5", "Q4", "NT5", 1, 1),     # XM17
          ("N5", "P4", "NT5", 1, 1)]     # XM18
STAGE5_LOADS = [("D5", "D5", "VDD33", 1, 1),   # XM19
                ("N5", "D5", "VDD33", 1, 1),   # XM20
                ("D", "N5", "VDD33", 1, 1)]    # XMI1P
LOGIC_P = [("OKB", "D", "VDD33", 1, 0.5),      # XMNAP1
           ("OKB", "BV", "VDD33", 1, 0.5),     # XMNAP2
           ("OKR", "OKB", "VDD33", 2, 0.5),    # XMI2P
           ("BVB", "BV", "VDD33", 0.42, 0.5),  # XMBVIP
           ("HTAP", "OKB", "VDD33", 16, 0.5)]  # XSWP
LOGIC_N = [("OKB", "D", "NX", 1, 0.5),         # XMNAN1
           ("NX", "BV", "VSS", 1, 0.5),        # XMNAN2
           ("OKR", "OKB", "VSS", 1, 0.5),      # XMI2N
           ("BVB", "BV", "VSS", 0.42, 0.5),    # XMBVIN
           ("MTAP", "OKR", "VSS", 6, 0.5)]     # XSWN

# Channel A: D1 and N1 run between supply buses, and only their own stubs and supplies cross them.
# The nets that both channels need come up in met2 columns at the left.
LOWER_A = ["S3A", "S4A", "S4B", "S3B"]
SHARED_A = ["VDD33", "D1", "N1", "VSS", "X2", "Y2", "X3", "Y3"]
UPPER_A = ["NT2", "NT3", "NB", "OKB", "OKR"]
LOWER_B = ["NT", "NB", "VSS"]
SHARED_B = ["NT4", "NT5", "D", "VDD33", "X3", "Y3", "OKR", "OKB"]
UPPER_B = ["VSS", "P4", "Q4", "BVB", "BV", "D5", "N5", "NX", "HTAP", "MTAP"]
JOINED = ["VSS", "VDD33", "NB", "X3", "Y3", "OKR", "OKB"]


def chain_arcs(order):
    """Series straps of each chain as (left, right, side, level), side the terminal (0 bottom,
    1 top), first at the bottom; level 0 joins neighbours, higher levels nest over the straps
    inside them."""
    arcs = []
    for name in dict.fromkeys(order):
        if name == "D":
            continue
        places = [k for k, other in enumerate(order) if other == name]
        arcs += [(places[k], places[k + 1], k % 2) for k in range(len(places) - 1)]
    levels = {}
    for left, right, side in sorted(arcs, key=lambda arc: arc[1] - arc[0]):
        inner = [level for (a, b, s), level in levels.items()
                 if s == side and left < a and b < right]
        if any(s == side and left < a < right < b for a, b, s in levels):
            sys.exit(f"navdet_cmp.py: straps cross at units {left} to {right}")
        levels[(left, right, side)] = 0 if right - left == 1 else 1 + max(inner, default=0)
    return [(*arc, level) for arc, level in levels.items()]


def resistor_array(canvas, x, y, order, chains, length):
    """Units of one length side by side in a p-tap ring from (x, y), each chain in series with
    both of its ends on top, towards the channel. Returns the width and height."""
    arcs = chain_arcs(order)
    half = RESISTOR_TERMINAL / 2
    margin = max(ARRAY_GAP, ARC_STEP * max(arc[3] for arc in arcs) + 1.0)
    bottom = y + RING_WIDTH + margin
    top = bottom + length + 2 * RESISTOR_TERMINAL
    terminals = [resistor(canvas, x + RING_WIDTH + ARRAY_GAP + k * UNIT_PITCH, bottom, length,
                          UNIT_WIDTH, UNIT_PITCH) for k in range(len(order))]

    # series straps
    for left, right, side, level in arcs:
        (xa, ya), (xb, _) = terminals[left][side], terminals[right][side]
        if level == 0:
            canvas.box("li", xa, ya - half, xb, ya + half)
            continue
        sign = 1 if side else -1
        edge = top if side else bottom
        reach = edge + sign * ARC_STEP * level
        for xc in (xa, xb):
            canvas.box("li", xc - ARC_WIDTH / 2, edge - sign * ARC_WIDTH, xc + ARC_WIDTH / 2, reach)
        canvas.box("li", xa - ARC_WIDTH / 2, reach - sign * ARC_WIDTH, xb + ARC_WIDTH / 2, reach)

    # chain ends, neighbours on one net with one stub
    ends = {}
    for name, nets in chains.items():
        places = [k for k, other in enumerate(order) if other == name]
        ends[places[0]], ends[places[-1]] = nets
    groups = []
    for place in sorted(ends):
        if groups and groups[-1][-1] == place - 1 and ends[place - 1] == ends[place]:
            groups[-1].append(place)
        else:
            groups.append([place])
    for group in groups:
        (xa, yc), (xb, _) = terminals[group[0]][1], terminals[group[-1]][1]
        canvas.box("li", xa, yc - half, xb, yc + half)
        xc, _ = terminals[group[len(group) // 2]][1]
        terminal_pad(canvas, xc, yc)
        canvas.via1_pad(xc, yc)
        canvas.stub(ends[group[0]], xc, yc, "bottom")

    # dummies strapped to the ring at both ends
    ring = (x + RING_WIDTH, y + RING_WIDTH,
            terminals[-1][0][0] + UNIT_WIDTH / 2 + ARRAY_GAP, top + margin)
    for k, name in enumerate(order):
        if name == "D":
            outer = ring[0] if k < len(order) / 2 else ring[2]
            for xc, yc in terminals[k]:
                canvas.box("li", outer, yc - half, xc, yc + half)
    pad = tap_ring(canvas, *ring, "p")
    canvas.stub("VSS", *pad, "bottom")
    return ring[2] + RING_WIDTH - x, ring[3] + RING_WIDTH - y


def join(canvas_a, canvas_b, nets, x, y1, y2):
    """met2 columns from channel A's top edge (y1) to channel B's bottom edge (y2)."""
    for k, net in enumerate(nets):
        column = x + k * JOIN_PITCH
        canvas_a.stub(net, column, y1, "top")
        canvas_b.stub(net, column, y2, "bottom")
        canvas_a.box("met2", column - STUB_WIDTH / 2, y1, column + STUB_WIDTH / 2, y2)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("navdet_cmp")
    canvas_a = Canvas(layout, top)
    canvas_b = Canvas(layout, top)

    # tall row: degeneration, mirror, RG, stage loads
    sizes = [resistor_array(canvas_a, 0.0, 0.0, *DEGENERATION)]
    x = sizes[-1][0] + BLOCK_GAP
    sizes.append(mos_row(canvas_a, x, 0.0, MIRROR, "p", gap=ROW_GAP))
    x += sizes[-1][0] + BLOCK_GAP
    for array in (GAIN, LOAD2, LOAD3):
        sizes.append(resistor_array(canvas_a, x, 0.0, *array))
        x += sizes[-1][0] + BLOCK_GAP
    bottom_a = max(height for _, height in sizes) + CHANNEL_GAP
    top_a = bottom_a + BUS_PITCH * (len(LOWER_A) + len(SHARED_A) + len(UPPER_A))

    # first MOS row, stubs down into channel A: kicks, stages 2 and 3, their NB units
    left = 2.0 + JOIN_PITCH * len(JOINED)
    y = top_a + CHANNEL_GAP
    x = left
    row_height = 0.0
    for devices in (KICKS, STAGE2, STAGE3, TAILS_LOW):
        width, height = mos_row(canvas_a, x, y, devices, "n", side="top", gap=ROW_GAP)
        x += width + BLOCK_GAP
        row_height = max(row_height, height)

    # second MOS row, stubs up into channel B: the other NB units
    y += row_height + 1.0
    _, height = mos_row(canvas_b, left, y, TAILS_HIGH, "n", gap=ROW_GAP)
    bottom_b = y + height + CHANNEL_GAP
    top_b = bottom_b + BUS_PITCH * (len(LOWER_B) + len(SHARED_B) + len(UPPER_B))

    # top row, stubs down into channel B
    x = left
    y = top_b + CHANNEL_GAP
    blocks = ((STAGE4, "n"), (LOADS4, "p"), (STAGE5, "n"), (STAGE5_LOADS, "p"), (LOGIC_P, "p"),
              (LOGIC_N, "n"))
    for devices, polarity in blocks:
        width, _ = mos_row(canvas_b, x, y, devices, polarity, side="top", gap=ROW_GAP)
        x += width + BLOCK_GAP

    join(canvas_a, canvas_b, JOINED, 1.5, top_a, bottom_b)
    labelled = channel(canvas_a, LOWER_A, UPPER_A, bottom_a, SHARED_A, [("D1", "N1")])
    labelled |= channel(canvas_b, LOWER_B, UPPER_B, bottom_b, SHARED_B)
    missing = set(PORTS + PROBED) - labelled
    if missing:
        sys.exit(f"navdet_cmp.py: nets without a label: {sorted(missing)}")

    canvas_a.merge()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/navdet_cmp.gds")
