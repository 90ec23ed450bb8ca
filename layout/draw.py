"""Drawing primitives shared by the layout scripts (klayout.db boxes, stubs and met3 channels)."""

import itertools
import sys

import klayout.db as db

# placement (um)
RESISTOR_PITCH = 2.0
RESISTOR_TERMINAL = 2.16
MOS_END = 0.6
MOS_GAP = 2.0
RING_GAP = 1.5
RING_WIDTH = 0.6
BUS_PITCH = 1.2
BUS_WIDTH = 0.6
STUB_WIDTH = 0.3
NECK_WIDTH = 0.6
NECK_ENDCAP = 0.2
MET2_SPACE = 0.14

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met1_text": (68, 5), "via2": (69, 44), "met3": (70, 20), "met3_text": (70, 5), "hvi": (75, 20),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}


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

def resistor(canvas, x, y, length, width, pitch=RESISTOR_PITCH):
    """res_high_po, poly from y, in a row at pitch; returns the terminal centres (bottom, top)."""
    gap = pitch - width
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


def mos(canvas, x, y, width, length, polarity, strap=True, contacts=None, neck=False):
    """One 5 V MOS, gate contact on top; returns the stub points of S, G and D. Without strap the
    source and drain get met1 at their via only; contacts keeps that many contact rows at the top,
    of both or, as a pair, of the source and the drain; neck narrows the gate past the diffusion
    to a single contact."""
    implant = "nsdm" if polarity == "n" else "psdm"
    right = x + 2 * MOS_END + length
    top = y + width
    canvas.box("diff", x, y, right, top)
    canvas.box(implant, x - 0.2, y - 0.2, right + 0.2, top + 0.2)
    gate_left = x + MOS_END
    gate_right = gate_left + length
    middle = (gate_left + gate_right) / 2
    if neck:
        canvas.box("poly", gate_left, y - NECK_ENDCAP, gate_right, top + NECK_ENDCAP)
        canvas.box("poly", middle - NECK_WIDTH / 2, top, middle + NECK_WIDTH / 2, top + 0.8)
    else:
        canvas.box("poly", gate_left, y - 0.4, gate_right, top + 0.8)

    # source and drain columns
    rows = []
    position = y + 0.215
    while position + 0.17 <= top - 0.215 + 1e-6:
        rows.append(position)
        position += 0.34
    if not rows:
        rows = [y + (width - 0.17) / 2]
    points = {}
    counts = contacts if isinstance(contacts, tuple) else (contacts, contacts)
    for (terminal, column), count in zip((("S", x + 0.3), ("D", right - 0.3)), counts):
        kept = rows[-count:] if count else rows
        for row in kept:
            canvas.box("licon", column - 0.085, row, column + 0.085, row + 0.17)
        canvas.box("li", column - 0.125, kept[0] - 0.08, column + 0.125, kept[-1] + 0.25)
        for row in kept[::2] if strap else kept[::2][-1:]:
            canvas.box("mcon", column - 0.085, row, column + 0.085, row + 0.17)
        if strap:
            canvas.box("met1", column - 0.145, kept[0] - 0.06, column + 0.145, kept[::2][-1] + 0.23)
        via_y = kept[::2][-1] + 0.085
        canvas.via1_pad(column, via_y)
        points[terminal] = (column, via_y)

    # gate head
    head = top + 0.55
    count = 1 if neck else max(1, int((length - 0.4) / 0.5))
    span = (count - 1) * 0.5
    first = middle - span / 2
    for k in range(count):
        canvas.box("licon", first + k * 0.5 - 0.085, head, first + k * 0.5 + 0.085, head + 0.17)
    canvas.box("li", first - 0.165, head - 0.04, first + span + 0.165, head + 0.21)
    canvas.box("npc", first - 0.185, head - 0.1, first + span + 0.185, head + 0.27)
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


def mos_row(canvas, x, y, devices, polarity, side="bottom", gap=MOS_GAP, strap=True,
            contacts=None, neck=False):
    """A row of separate devices in one tap ring; devices: (drain, gate, source, w, l). The
    stubs go up to a channel above (side 'bottom') or down to one below (side 'top')."""
    left = x + RING_WIDTH + RING_GAP
    height = max(device[3] for device in devices)
    position = left
    for drain, gate, source, width, length in devices:
        points = mos(canvas, position, y + RING_WIDTH + RING_GAP, width, length, polarity, strap,
                     contacts, neck)
        for terminal, net in (("S", source), ("G", gate), ("D", drain)):
            canvas.stub(net, *points[terminal], side)
        position += 2 * MOS_END + length + gap
    right = position - gap
    inner = (left - RING_GAP, y + RING_WIDTH, right + RING_GAP,
             y + RING_WIDTH + RING_GAP + height + 0.8 + RING_GAP)
    body = "VSS" if polarity == "n" else "VDD33"
    pad = tap_ring(canvas, *inner, "p" if polarity == "n" else "n",
                   "top" if side == "bottom" else "bottom")
    canvas.stub(body, *pad, side)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    if polarity == "n":
        canvas.box("hvi", outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
    else:
        canvas.box("nwell", outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
        canvas.box("hvi", outer[0] - 0.8, outer[1] - 0.8, outer[2] + 0.8, outer[3] + 0.8)
    return outer[2] - x + 0.8, outer[3] - y + 0.8


# routing

def channel(canvas, lower, upper, bottom, shared=(), paired=(), widths=None):
    """Rows of met3 buses from y = bottom: the lower for the bottom blocks, then the shared ones
    that both sides reach, then the upper for the top blocks; None leaves a row empty. A stub
    whose side has no bus of its net crosses to the other side's. Nets on both the lower and the
    upper rows are joined by met2 jumpers past the right end; each group in paired gets buses of
    one span; widths gives some nets a bus narrower than BUS_WIDTH. A tuple of nets shares one
    row, each bus in its own stretch of it."""
    widths = widths or {}
    rows = {}
    y = bottom + BUS_PITCH / 2
    for section, nets in (("bottom", lower), ("shared", shared), ("top", upper)):
        for entry in nets:
            for net in entry if isinstance(entry, tuple) else (entry,):
                if net is not None:
                    rows[(section, net)] = y
            y += BUS_PITCH
    spans = {}
    wires = []
    vias = {}
    for net, x, start, side in canvas.stubs:
        other = "top" if side == "bottom" else "bottom"
        key = next(key for key in ((side, net), ("shared", net), (other, net)) if key in rows)
        bus = rows[key]
        half = widths.get(net, BUS_WIDTH) / 2
        end = bus + (half if side == "bottom" else -half)
        canvas.box("met2", x - STUB_WIDTH / 2, start, x + STUB_WIDTH / 2, end)
        # two stubs of a net from both sides can land on one spot: one via2 serves both
        if all(abs(x - other_x) >= 0.4 for other_x in vias.get(key, [])):
            canvas.square("via2", x, bus, 0.2)
            vias.setdefault(key, []).append(x)
        wires.append((net, x, min(start, end), max(start, end)))
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    # Stubs reaching a shared or a far bus can run into the other side's: refuse the drawing, or
    # bridge two of one net that come too close to merge.
    clashes = set()
    for k, a in enumerate(wires):
        for b in wires[k + 1:]:
            gap = abs(a[1] - b[1])
            low, high = max(a[2], b[2]), min(a[3], b[3])
            if gap >= STUB_WIDTH + MET2_SPACE or low >= high + MET2_SPACE:
                continue
            if a[0] != b[0]:
                clashes.add((a[0], b[0], round(a[1], 3)))
            elif gap > STUB_WIDTH:
                canvas.box("met2", min(a[1], b[1]), min(low, high), max(a[1], b[1]), max(low, high))
    if clashes:
        sys.exit(f"channel: stubs of different nets meet: {sorted(clashes)}")

    right = max(high for _, high in spans.values()) + 2.0
    for k, net in enumerate(net for net in lower if net is not None and net in upper):
        jumper = right + k * 1.0
        for side in ("bottom", "top"):
            low, _ = spans[(side, net)]
            spans[(side, net)] = (low, jumper)
            canvas.square("via2", jumper, rows[(side, net)], 0.2)
        canvas.box("met2", jumper - STUB_WIDTH / 2, rows[("bottom", net)] - BUS_WIDTH / 2,
                   jumper + STUB_WIDTH / 2, rows[("top", net)] + BUS_WIDTH / 2)

    for group in paired:
        keys = [key for key in spans if key[1] in group]
        span = (min(spans[key][0] for key in keys), max(spans[key][1] for key in keys))
        for key in keys:
            spans[key] = span

    # buses sharing a row need their ends and a met3 space between them
    for a, b in itertools.combinations(spans, 2):
        (low_a, high_a), (low_b, high_b) = spans[a], spans[b]
        if rows[a] == rows[b] and low_a < high_b + 1.5 and low_b < high_a + 1.5:
            sys.exit(f"channel: buses of {a[1]} and {b[1]} overlap in one row")

    labelled = set()
    for (side, net), (low, high) in spans.items():
        bus = rows[(side, net)]
        half = widths.get(net, BUS_WIDTH) / 2
        canvas.box("met3", low - 0.5, bus - half, high + 0.5, bus + half)
        if net not in labelled:
            canvas.text("met3_text", net, (low + high) / 2, bus)
            labelled.add(net)
    return labelled
