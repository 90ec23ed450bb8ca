#!/usr/bin/env python3
"""Layout of navdet_core: PNP array, resistor string, emitter sources and input pair."""

import os
import sys

import klayout.db as db

from draw import (BUS_PITCH, RESISTOR_PITCH, RESISTOR_TERMINAL, RING_WIDTH, Canvas, channel,
                  mos_row, resistor, tap_ring, terminal_pad)

# device sizes (um)
PNP_PITCH = 6.44
RESISTOR_WIDTH = 1.41
RESISTOR_UNIT_LENGTH = 28.7
RESISTOR_TRIM_LENGTH = 19.0
SOURCE_WIDTH = 25.0
SOURCE_LENGTH = 20.0
REPLICA_WIDTH = 6.25
REPLICA_LENGTH = 20.0
PAIR_WIDTH = 15.0
PAIR_LENGTH = 16.0

# string
R3_UNITS = 44
R4_AFTER = (16, 30)  # chain positions where R4A and R4B sit; even, so that the R3 strap across them is on top

# placement
BLOCK_GAP = 6.0

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PDK_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"

PORTS = ["VDD33", "VSS", "PG", "HTAP", "TA", "VM", "MB", "EP", "EN", "EB", "DP", "DN", "NT"]

# array, rows from the top
PNP_GRID = [
    ["XQM1", "XQX1", "XQD1", "XQX2", "XQM2"],
    ["XQX3", "XQP1", "XQP2", "XQP3", "XQX4"],
    ["XQD2", "XQP4", "XQN1", "XQP5", "XQD3"],
    ["XQX5", "XQP6", "XQP7", "XQP8", "XQX6"],
    ["XQM3", "XQX7", "XQD4", "XQR", "XQM4"],
]


def pnp_nets(name):
    """(emitter, base) of a unit."""
    if name.startswith("XQP"):
        return "EP", "TA"
    if name == "XQN1":
        return "EN", "VM"
    if name.startswith("XQM"):
        return "VM", "MB"
    if name.startswith("XQD"):
        return "VM", "VM"
    if name == "XQR":
        return "EB", "TA"
    return "VSS", "VSS"


# blocks

def pnp_array(canvas, pdk_cell, x, y):
    """5 x 5 units from (x, y), rows from the top; met2 tracks of each column go down."""
    for row, names in enumerate(PNP_GRID):
        for column, name in enumerate(names):
            origin = db.DVector(x + column * PNP_PITCH, y + (4 - row) * PNP_PITCH)
            canvas.cell.insert(db.DCellInstArray(pdk_cell.cell_index(), db.DTrans(origin)))

    size = 4 * PNP_PITCH + 6.7
    # collector ring along the bottom, to VSS
    canvas.box("met1", x + 0.2, y + 0.2, x + size - 0.2, y + 0.555)
    position = x + 0.4
    while position < x + size - 0.4:
        canvas.square("mcon", position, y + 0.375, 0.17)
        position += 0.5

    for column in range(5):
        left = x + column * PNP_PITCH
        nets = []
        for names in PNP_GRID:
            for net in pnp_nets(names[column]):
                if net not in nets:
                    nets.append(net)
        track = {net: left + 2.15 + 0.6 * k for k, net in enumerate(nets)}
        highest = {}
        for row, names in enumerate(PNP_GRID):
            bottom = y + (4 - row) * PNP_PITCH
            emitter, base = pnp_nets(names[column])
            canvas.via1_pad(track[emitter], bottom + 3.35)
            highest[emitter] = max(highest.get(emitter, 0.0), bottom + 3.35)
            # base strap on the top side of the base ring
            canvas.box("met1", left + 0.945, bottom + 5.395, left + 5.755, bottom + 5.755)
            for k in range(8):
                canvas.square("mcon", left + 1.2 + 0.6 * k, bottom + 5.575, 0.17)
            canvas.via1_pad(track[base], bottom + 5.575)
            highest[base] = max(highest.get(base, 0.0), bottom + 5.575)
        if "VSS" in track:
            canvas.via1_pad(track["VSS"], y + 0.375)
        for net, top in highest.items():
            canvas.stub(net, track[net], top, "top")
    return size


def resistor_string(canvas, x, y):
    """Dummies, R_hys, R3 (with R4 interleaved) and the trim segment, side by side from x."""
    chain = ["XRH"] + [f"XR3_{k}" for k in range(1, R3_UNITS + 1)] + ["XR3T"]
    order = ["XRD1", "XRD2"]
    for position, name in enumerate(chain):
        if position == R4_AFTER[0]:
            order.append("XR4A")
        if position == R4_AFTER[1]:
            order.append("XR4B")
        order.append(name)
    order += ["XRD3", "XRD4"]

    terminals = {}
    for k, name in enumerate(order):
        length = RESISTOR_TRIM_LENGTH if name == "XR3T" else RESISTOR_UNIT_LENGTH
        terminals[name] = resistor(canvas, x + k * RESISTOR_PITCH, y, length, RESISTOR_WIDTH)

    # substrate guard ring
    far_edge = x + (len(order) - 1) * RESISTOR_PITCH + RESISTOR_WIDTH
    highest = y + max(RESISTOR_TRIM_LENGTH, RESISTOR_UNIT_LENGTH) + 2 * RESISTOR_TERMINAL
    pad = tap_ring(canvas, x - 2.0, y - 2.0, far_edge + 2.0, highest + 2.5, "p", "bottom")
    canvas.stub("VSS", *pad, "top")

    def li_strap(a, b, end):
        (xa, ya), (xb, _) = terminals[a][end], terminals[b][end]
        canvas.box("li", xa, ya - 1.08, xb, ya + 1.08)

    # chain node j sits on top when j is even
    for j in range(1, len(chain)):
        left, right = chain[j - 1], chain[j]
        end = 1 if j % 2 == 0 else 0
        if order.index(right) - order.index(left) == 1:
            li_strap(left, right, end)
        else:
            (xa, ya), (xb, _) = terminals[left][end], terminals[right][end]
            terminal_pad(canvas, xa, ya)
            terminal_pad(canvas, xb, ya)
            canvas.box("met1", xa, ya - 0.6, xb, ya + 0.6)

    # R4: S4 on top over the bypass straps, TA and VM at the bottom
    ends = []
    for name in ("XR4A", "XR4B"):
        (xc, yb), (_, yt) = terminals[name]
        rise = yt + 1.08 + 0.7
        canvas.box("li", xc - 0.3, yt, xc + 0.3, rise + 0.3)
        canvas.mcon_pad(xc, rise)
        canvas.via1_pad(xc, rise)
        ends.append((xc, rise))
        terminal_pad(canvas, xc, yb)
        canvas.via1_pad(xc, yb)
        canvas.stub("TA" if name == "XR4A" else "VM", xc, yb, "top")
    canvas.box("met2", ends[0][0] - 0.2, ends[0][1] - 0.3, ends[1][0] + 0.2, ends[1][1] + 0.3)

    # ends of the string
    def bus_pad(name, end, net):
        xc, yc = terminals[name][end]
        terminal_pad(canvas, xc, yc)
        canvas.via1_pad(xc, yc)
        canvas.stub(net, xc, yc, "top")

    bus_pad("XRH", 1, "VDD33")
    bus_pad(chain[1], 0, "HTAP")
    # the trim segment's free end: the other end from its strap to the previous segment
    bus_pad("XR3T", 0 if (len(chain) - 1) % 2 == 0 else 1, "TA")

    # dummies shorted to VSS
    for pair in (("XRD1", "XRD2"), ("XRD3", "XRD4")):
        li_strap(pair[0], pair[1], 0)
        li_strap(pair[0], pair[1], 1)
        bus_pad(pair[0], 1, "VSS")
        bus_pad(pair[1], 0, "VSS")
    return far_edge + 2.0 + RING_WIDTH - x


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    kit = db.Layout()
    kit.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PDK_GDS))
    top = layout.create_cell("navdet_core")
    canvas = Canvas(layout, top)

    # Copy the kit's PNP without its texts: 25 units with an "Emitter" label each could have
    # their nets joined by name in the extraction.
    pnp = layout.create_cell(PNP_CELL)
    pnp.copy_shapes(kit.cell(PNP_CELL))
    for layer in layout.layer_indexes():
        for shape in list(pnp.shapes(layer).each()):
            if shape.is_text():
                pnp.shapes(layer).erase(shape)

    # bottom row: emitter sources, then the input pair
    sources = [("EP", "PG", "VDD33", SOURCE_WIDTH, SOURCE_LENGTH),
               ("EN", "PG", "VDD33", SOURCE_WIDTH, SOURCE_LENGTH),
               ("EN", "PG", "VDD33", SOURCE_WIDTH, SOURCE_LENGTH),
               ("EP", "PG", "VDD33", SOURCE_WIDTH, SOURCE_LENGTH),
               ("EB", "PG", "VDD33", REPLICA_WIDTH, REPLICA_LENGTH)]
    pair = [("DP", "EP", "NT", PAIR_WIDTH, PAIR_LENGTH),
            ("DN", "EN", "NT", PAIR_WIDTH, PAIR_LENGTH),
            ("DN", "EN", "NT", PAIR_WIDTH, PAIR_LENGTH),
            ("DP", "EP", "NT", PAIR_WIDTH, PAIR_LENGTH)]
    width, height_sources = mos_row(canvas, 0.0, 0.0, sources, "p")
    _, height_pair = mos_row(canvas, width + BLOCK_GAP, 0.0, pair, "n")

    # channel, then the array and the string above it
    lower = ["PG", "EB", "EP", "EN", "DP", "DN", "NT", "VDD33", "VSS"]
    upper = ["VDD33", "VSS", "EB", "EP", "EN", "MB", "TA", "VM", "HTAP"]
    bottom = max(height_sources, height_pair) + 2.0
    height = BUS_PITCH * (len(lower) + len(upper))
    row = bottom + height + 3.0
    size = pnp_array(canvas, pnp, 2.0, row)
    resistor_string(canvas, 2.0 + size + BLOCK_GAP, row + 2.0 + RING_WIDTH)
    labelled = channel(canvas, lower, upper, bottom)
    if labelled != set(PORTS):
        sys.exit(f"navdet_core.py: ports without a label: {sorted(set(PORTS) - labelled)}")

    canvas.merge()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/navdet_core.gds")
