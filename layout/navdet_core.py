#!/usr/bin/env python3
"""Layout of navdet_core: PNP array, resistor string, emitter sources and input pair."""

import os
import sys

import klayout.db as db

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
RESISTOR_PITCH = 2.0
RESISTOR_TERMINAL = 2.16
MOS_END = 0.6
MOS_GAP = 2.0
RING_GAP = 1.5
RING_WIDTH = 0.6
BLOCK_GAP = 6.0
BUS_PITCH = 1.2
BUS_WIDTH = 0.6
STUB_WIDTH = 0.3

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PDK_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met3_text": (70, 5), "hvi": (75, 20),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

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


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Shapes of the top cell, with the stubs that the channel collects."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.stubs = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(name, snap(x), snap(y)))

    def mcon_pad(self, x, y):
        """li to met1 at one point."""
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.4)

    def via1_pad(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.4)
        self.square("met2", x, y, 0.4)

    def stub(self, net, x, y, side):
        """A met2 wire from (x, y) to the net's bus; side is 'top' (goes down) or 'bottom'."""
        self.stubs.append((net, x, y, side))

    def merge(self):
        for layer in self.index.values():
            shapes = self.cell.shapes(layer)
            region = db.Region(shapes)
            texts = [text.dtext for text in shapes.each() if text.is_text()]
            region.merge()
            shapes.clear()
            shapes.insert(region)
            for text in texts:
                shapes.insert(text)


# devices

def resistor(canvas, x, y, length):
    """res_high_po of the kit's w, poly from y; returns the terminal centres (bottom, top)."""
    width = RESISTOR_WIDTH
    gap = RESISTOR_PITCH - width
    top = y + length + 2 * RESISTOR_TERMINAL
    centre = x + width / 2
    canvas.box("poly", x, y, x + width, top)
    canvas.box("polyres", x, y + RESISTOR_TERMINAL, x + width, top - RESISTOR_TERMINAL)
    canvas.box("rpm", x - gap / 2, y - 0.2, x + width + gap / 2, top + 0.2)
    canvas.box("psdm", x - gap / 2, y - 0.11, x + width + gap / 2, top + 0.11)
    canvas.box("npc", x - gap / 2, y - 0.095, x + width + gap / 2, top + 0.095)
    for start in (y + 0.08, top - 2.08):
        canvas.box("licon", centre - 0.095, start, centre + 0.095, start + 2.0)
    for start in (y, top - RESISTOR_TERMINAL):
        canvas.box("li", centre - 0.3, start, centre + 0.3, start + RESISTOR_TERMINAL)
    half = RESISTOR_TERMINAL / 2
    return (centre, y + half), (centre, top - half)


def terminal_pad(canvas, x, y):
    """met1 over a resistor terminal, three mcons along it."""
    for offset in (-0.4, 0.0, 0.4):
        canvas.square("mcon", x, y + offset, 0.17)
    canvas.box("met1", x - 0.2, y - 0.6, x + 0.2, y + 0.6)


def mos(canvas, x, y, width, length, polarity):
    """One 5 V MOS, gate contact on top; returns the stub points of S, G and D."""
    implant = "nsdm" if polarity == "n" else "psdm"
    right = x + 2 * MOS_END + length
    top = y + width
    canvas.box("diff", x, y, right, top)
    canvas.box(implant, x - 0.2, y - 0.2, right + 0.2, top + 0.2)
    gate_left = x + MOS_END
    gate_right = gate_left + length
    canvas.box("poly", gate_left, y - 0.4, gate_right, top + 0.8)

    # source and drain columns
    rows = []
    position = y + 0.215
    while position + 0.17 <= top - 0.215 + 1e-6:
        rows.append(position)
        position += 0.34
    points = {}
    for terminal, column in (("S", x + 0.3), ("D", right - 0.3)):
        for row in rows:
            canvas.box("licon", column - 0.085, row, column + 0.085, row + 0.17)
        canvas.box("li", column - 0.125, rows[0] - 0.08, column + 0.125, rows[-1] + 0.25)
        for row in rows[::2]:
            canvas.box("mcon", column - 0.085, row, column + 0.085, row + 0.17)
        canvas.box("met1", column - 0.145, rows[0] - 0.06, column + 0.145, rows[::2][-1] + 0.23)
        via_y = rows[::2][-1] + 0.085
        canvas.via1_pad(column, via_y)
        points[terminal] = (column, via_y)

    # gate head
    head = top + 0.55
    count = max(1, int((length - 0.4) / 0.5))
    span = (count - 1) * 0.5
    first = (gate_left + gate_right) / 2 - span / 2
    for k in range(count):
        canvas.box("licon", first + k * 0.5 - 0.085, head, first + k * 0.5 + 0.085, head + 0.17)
    canvas.box("li", first - 0.165, head - 0.04, first + span + 0.165, head + 0.21)
    canvas.box("npc", first - 0.185, head - 0.1, first + span + 0.185, head + 0.27)
    middle = (gate_left + gate_right) / 2
    canvas.mcon_pad(middle, head + 0.085)
    canvas.via1_pad(middle, head + 0.085)
    points["G"] = (middle, head + 0.085)
    return points


def tap_ring(canvas, x1, y1, x2, y2, kind, corner="top"):
    """Tap ring with li on it, inner box (x1, y1, x2, y2); returns the pad point at its left
    corner, top or bottom."""
    implant = "psdm" if kind == "p" else "nsdm"
    w = RING_WIDTH
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box("li", *side)
    for xa, ya, xb, yb in sides:
        canvas.box(implant, xa - 0.125, ya - 0.125, xb + 0.125, yb + 0.125)
    for xa, ya, xb, yb in sides:
        horizontal = (xb - xa) > (yb - ya)
        along = (xa, xb) if horizontal else (ya, yb)
        across = (ya + yb) / 2 if horizontal else (xa + xb) / 2
        position = along[0] + 0.4
        while position + 0.4 <= along[1]:
            if horizontal:
                canvas.square("licon", position, across, 0.17)
            else:
                canvas.square("licon", across, position, 0.17)
            position += 0.6
    pad = (x1 - w / 2, y2 + w / 2 if corner == "top" else y1 - w / 2)
    canvas.mcon_pad(*pad)
    canvas.via1_pad(*pad)
    return pad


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
        terminals[name] = resistor(canvas, x + k * RESISTOR_PITCH, y, length)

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


def mos_row(canvas, x, y, devices, polarity):
    """A row of separate devices in one tap ring; devices: (drain, gate, source, w, l)."""
    left = x + RING_WIDTH + RING_GAP
    height = max(device[3] for device in devices)
    position = left
    for drain, gate, source, width, length in devices:
        points = mos(canvas, position, y + RING_WIDTH + RING_GAP, width, length, polarity)
        for terminal, net in (("S", source), ("G", gate), ("D", drain)):
            canvas.stub(net, *points[terminal], "bottom")
        position += 2 * MOS_END + length + MOS_GAP
    right = position - MOS_GAP
    inner = (left - RING_GAP, y + RING_WIDTH, right + RING_GAP,
             y + RING_WIDTH + RING_GAP + height + 0.8 + RING_GAP)
    body = "VSS" if polarity == "n" else "VDD33"
    pad = tap_ring(canvas, *inner, "p" if polarity == "n" else "n")
    canvas.stub(body, *pad, "bottom")
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    if polarity == "n":
        canvas.box("hvi", outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
    else:
        canvas.box("nwell", outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
        canvas.box("hvi", outer[0] - 0.8, outer[1] - 0.8, outer[2] + 0.8, outer[3] + 0.8)
    return outer[2] - x + 0.8, outer[3] - y + 0.8


# routing

def channel(canvas, lower, upper, bottom):
    """Two rows of met3 buses from y = bottom: the lower for the bottom blocks, the upper
    for the top blocks. Nets on both are joined by met2 jumpers past the right end."""
    rows = {}
    y = bottom + BUS_PITCH / 2
    for net in lower:
        rows[("bottom", net)] = y
        y += BUS_PITCH
    for net in upper:
        rows[("top", net)] = y
        y += BUS_PITCH
    spans = {}
    for net, x, start, side in canvas.stubs:
        bus = rows[(side, net)]
        canvas.box("met2", x - STUB_WIDTH / 2, start, x + STUB_WIDTH / 2,
                   bus + (BUS_WIDTH / 2 if side == "bottom" else -BUS_WIDTH / 2))
        canvas.square("via2", x, bus, 0.2)
        low, high = spans.get((side, net), (x, x))
        spans[(side, net)] = (min(low, x), max(high, x))

    right = max(high for _, high in spans.values()) + 2.0
    for k, net in enumerate(net for net in lower if net in upper):
        jumper = right + k * 1.0
        for side in ("bottom", "top"):
            low, _ = spans[(side, net)]
            spans[(side, net)] = (low, jumper)
            canvas.square("via2", jumper, rows[(side, net)], 0.2)
        canvas.box("met2", jumper - STUB_WIDTH / 2, rows[("bottom", net)] - BUS_WIDTH / 2,
                   jumper + STUB_WIDTH / 2, rows[("top", net)] + BUS_WIDTH / 2)

    labelled = set()
    for (side, net), (low, high) in spans.items():
        bus = rows[(side, net)]
        canvas.box("met3", low - 0.5, bus - BUS_WIDTH / 2, high + 0.5, bus + BUS_WIDTH / 2)
        if net not in labelled:
            canvas.text("met3_text", net, (low + high) / 2, bus)
            labelled.add(net)
    return labelled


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
