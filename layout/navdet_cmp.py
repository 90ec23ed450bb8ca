#!/usr/bin/env python3
"""Layout of navdet_cmp: mirror, resistor arrays, gain stages, NB units and logic."""

import os
import sys

import klayout.db as db

from draw import (BUS_PITCH, MOS_END, RESISTOR_TERMINAL, RING_GAP, RING_WIDTH, STUB_WIDTH, Canvas,
                  channel, mos_row, resistor, tap_ring, terminal_pad)

# resistor units (um)
UNIT_WIDTH = 0.35
UNIT_PITCH = 0.8

# placement
ARC_STEP = 0.6
ARC_WIDTH = 0.3
ARRAY_GAP = 2.0
ROW_GAP = 1.0
BLOCK_GAP = 3.0
MOS_BLOCK_GAP = 1.0
CHANNEL_GAP = 0.6
JOIN_PITCH = 1.0

PORTS = ["VDD33", "VSS", "D1", "N1", "NT", "NB", "BV", "HTAP", "MTAP", "OKR"]
PROBED = ["S3A", "S3B", "S4A", "S4B", "NT2", "Y2", "X2", "NT3", "Y3", "X3", "NT4", "P4", "Q4",
          "BVB", "NT5", "D5", "N5", "D", "OKB", "NX"]

# resistor arrays: units left to right ("D" a dummy on VSS), chains (first net, last net), unit length
DEGENERATION = (["D", "D"] + ["3A", "3B", "4A", "4B", "4B", "4A", "3B", "3A"] * 5 + ["D", "D"],
                {"3A": ("VDD33", "S3A"), "3B": ("VDD33", "S3B"),
                 "4A": ("VDD33", "S4A"), "4B": ("VDD33", "S4B")}, 49.0)
GAIN = (["D", "D"] + ["G"] * 30 + ["D", "D"], {"G": ("D1", "N1")}, 50.0)
# The loads' X chains run the other way, so that the two outputs leave from opposite ends.
LOAD2 = (["D"] + ["X", "Y", "Y", "X"] * 5 + ["D"], {"X": ("X2", "VDD33"), "Y": ("VDD33", "Y2")},
         48.0)
LOAD3 = (LOAD2[0], {"X": ("X3", "VDD33"), "Y": ("VDD33", "Y3")}, 45.0)

# MOS rows: (drain, gate, source, w, l)
MIRROR = [("VDD33", "VDD33", "VDD33", 32, 2),
          ("D1", "D1", "S3A", 32, 2),    # XM3A
          ("N1", "D1", "S4A", 32, 2),    # XM4A
          ("N1", "D1", "S4B", 32, 2),    # XM4B
          ("D1", "D1", "S3B", 32, 2),    # XM3B
          ("VDD33", "VDD33", "VDD33", 32, 2)]
# contact rows kept at the channel end of each source and drain: short li beside the gates keeps
# fF off their nets
MIRROR_CONTACTS = 3
STAGE_CONTACTS = 2
# stage 2, outputs on each device's left (drawn as its source), towards stage 3
STAGE2 = [("VSS", "VSS", "VSS", 3, 6),
          ("NT2", "D1", "X2", 3, 6),     # XM8A
          ("NT2", "N1", "Y2", 3, 6),     # XM7A
          ("NT2", "N1", "Y2", 3, 6),     # XM7B
          ("NT2", "D1", "X2", 3, 6),     # XM8B
          ("VSS", "VSS", "VSS", 3, 6)]
STAGE3 = [("VSS", "VSS", "VSS", 4, 4),
          ("X3", "Y2", "NT3", 4, 4),     # XM10
          ("Y3", "X2", "NT3", 4, 4),     # XM9
          ("VSS", "VSS", "VSS", 4, 4)]
KICKS = [("N1", "OKR", "N1", 2, 2),      # XMK
         ("D1", "OKB", "D1", 2, 2)]      # XMKB
TAIL_DUMMY = ("VSS", "VSS", "VSS", 4, 4)
NB_UNIT = ("NB", "VSS", 4, 4)
TAILS_LOW = [TAIL_DUMMY] + [("NT2", *NB_UNIT)] * 5 + [("NT3", *NB_UNIT)] * 4 + [TAIL_DUMMY]
TAILS_LATCH = [TAIL_DUMMY] + [("NT4", *NB_UNIT)] * 5 + [("NT5", *NB_UNIT)] * 3 + [TAIL_DUMMY]
TAILS_CORE = [TAIL_DUMMY] + [("NT", *NB_UNIT)] * 8 + [TAIL_DUMMY]

# latch: stage 4 with stage 5's inputs at the ends, their drains outermost, and its PMOS loads
# drawn mirrored over it
LATCH_N = [("NT5", "Q4", "D5", 1, 1),      # XM17
           ("VSS", "VSS", "VSS", 2, 2),
           ("Q4", "VSS", "NT4", 2, 2),     # XMBV1
           ("Q4", "X3", "NT4", 2, 2),      # XM12
           ("P4", "Y3", "NT4", 2, 2),      # XM11
           ("P4", "BVB", "NT4", 2, 2),     # XMBV0
           ("VSS", "VSS", "VSS", 2, 2),
           ("N5", "P4", "NT5", 1, 1)]      # XM18
LATCH_P = [("VDD33", "VDD33", "VDD33", 1, 2),
           ("Q4", "Q4", "VDD33", 1, 2),    # XM14
           ("Q4", "P4", "VDD33", 1.25, 2), # XM16
           ("P4", "Q4", "VDD33", 1.25, 2), # XM15
           ("P4", "P4", "VDD33", 1, 2),    # XM13
           ("VDD33", "VDD33", "VDD33", 1, 2)]

# stage 5's loads and the logic, the inverter that makes D at the facing ends of the two rows
LOGIC_P = [("HTAP", "OKB", "VDD33", 16, 0.5),  # XSWP
           ("BVB", "BV", "VDD33", 0.42, 0.5),  # XMBVIP
           ("OKR", "OKB", "VDD33", 2, 0.5),    # XMI2P
           ("OKB", "BV", "VDD33", 1, 0.5),     # XMNAP2
           ("D5", "D5", "VDD33", 1, 1),        # XM19
           ("N5", "D5", "VDD33", 1, 1),        # XM20
           ("D", "N5", "VDD33", 1, 1),         # XMI1P
           ("OKB", "D", "VDD33", 1, 0.5)]      # XMNAP1
LOGIC_N = [("D", *NB_UNIT),                    # XMI1N
           ("OKB", "D", "NX", 1, 0.5),         # XMNAN1
           ("NX", "BV", "VSS", 1, 0.5),        # XMNAN2
           ("OKR", "OKB", "VSS", 1, 0.5),      # XMI2N
           ("BVB", "BV", "VSS", 0.42, 0.5),    # XMBVIN
           ("MTAP", "OKR", "VSS", 6, 0.5)]     # XSWN

# Channel A: D1 and N1 run between supply buses; besides their own stubs and supplies only Y2's
# stub from its load crosses them, both alike. The stage outputs sit nearest the first MOS row,
# whose stubs outnumber the arrays', and a net of the left end shares a row with one of the right
# end where their spans allow. The nets that both channels need come up in met2 columns at the
# left. Each differential pair has a quiet bus or an empty row between its two halves, and its
# buses are narrow.
LOWER_A = ["S3A", "S4A", "S4B", "S3B"]
SHARED_A = ["VDD33", None, ("X3", "D1"), None, "Y3", "N1", None, "VSS", "NT3", "NT2", "NT4"]
UPPER_A = ["X2", "NT5", ("BVB", "Y2")]
LOWER_B = ["NT", "NB", "VSS"]
SHARED_B = ["NT5", "NT4", "VDD33", "OKR", "OKB"]
UPPER_B = ["BVB", "BV", "VSS", "NX", "HTAP", "MTAP", "D5", "N5"]
JOINED = ["VSS", "VDD33", "NT4", "NT5", "BVB"]
SIGNAL_WIDTH = 0.38
NARROW = {net: SIGNAL_WIDTH for net in ("D1", "N1", "X2", "Y2", "X3", "Y3")}
N1_BALANCE = 45.0

# local nets off the channels: met1 tracks, met2 from each terminal
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
# between the latch's NMOS ring and its mirrored PMOS ring
WELL_GAP = 1.2
# mos_row's sizes run this far past the tap ring
SIZE_MARGIN = 0.8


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


def end_offset(array, net):
    """How far right of the array's left edge the chain end on net lies."""
    order, chains, _ = array
    name = next(name for name, nets in chains.items() if net in nets)
    places = [k for k, other in enumerate(order) if other == name]
    place = places[0] if chains[name][0] == net else places[-1]
    return RING_WIDTH + ARRAY_GAP + place * UNIT_PITCH + UNIT_WIDTH / 2


def forward(source, target, local):
    """Hands source's stubs to target's channel (none without a target), except those of the
    local nets, which come back as pads {net: [(x, y)]}."""
    pads = {}
    for net, x, y, side in source.stubs:
        if net in local:
            pads.setdefault(net, []).append((x, y))
        elif target:
            target.stubs.append((net, x, y, side))
    return pads


def track(canvas, net, pads, level):
    """One local net's pads on a met1 track at y = level."""
    for x, y in pads:
        canvas.box("met2", x - STUB_WIDTH / 2, min(y, level), x + STUB_WIDTH / 2, max(y, level))
        canvas.via1_pad(x, level)
    low = min(x for x, _ in pads)
    high = max(x for x, _ in pads)
    canvas.box("met1", low, level - TRACK_WIDTH / 2, high, level + TRACK_WIDTH / 2)
    canvas.text("met1_text", net, (low + high) / 2, level)


def latch(layout, canvas, above, x, y):
    """Stage 4 and stage 5's inputs, stubs down, and the PMOS loads mirrored over them so that
    both rows' terminals face the gap, where P4 and Q4 join on two tracks. Stage 5's drains, at
    the row's ends and clear of the loads, go up to the channel above. Returns the width and
    height."""
    near = Canvas(layout, canvas.cell)
    width, height = mos_row(near, x, y, LATCH_N, "n", side="top", gap=ROW_GAP, neck=True)
    pads = forward(near, canvas, ("P4", "Q4", "D5", "N5"))

    # stage 5's drains step outwards first, away from the P4 and Q4 risers beside them
    for net, outward in (("D5", -2.0), ("N5", 2.0)):
        xc, yc = pads[net][0]
        canvas.box("met2", xc, yc - STUB_WIDTH / 2, xc + outward, yc + STUB_WIDTH / 2)
        above.stub(net, xc + outward, yc, "bottom")

    # loads, columns over the NMOS row's from its first dummy on
    cell = layout.create_cell("latch_loads")
    far = Canvas(layout, cell)
    shift = 2 * MOS_END + LATCH_N[0][4] + ROW_GAP
    _, load_height = mos_row(far, x + shift, 0.0, LATCH_P, "p", side="top", gap=ROW_GAP, neck=True)
    axis = y + height + WELL_GAP + load_height - 2 * SIZE_MARGIN
    mirror = db.DTrans(db.DTrans.M0, db.DVector(0, axis))
    canvas.cell.insert(db.DCellInstArray(cell.cell_index(), mirror))
    loads = {net: [(xc, axis - yc) for xc, yc in points]
             for net, points in forward(far, None, ("P4", "Q4")).items()}

    # The load sources and dummies go to VDD33 through the ring on the far side, and the ring by
    # one stub down past the first NMOS, so no VDD33 stub crosses the tracks between the rows.
    for k, (drain, gate, source, _, _) in enumerate(LATCH_P):
        (_, xs, ys, _), (_, xg, yg, _), (_, xd, yd, _) = far.stubs[3 * k:3 * k + 3]
        for net, xc, yc in ((source, xs, ys), (drain, xd, yd)):
            if net == "VDD33":
                far.box("li", xc - 0.125, RING_WIDTH / 2, xc + 0.125, yc)
        if gate == "VDD33":
            far.box("met1", xs - 0.2, ys - 0.2, xg + 0.2, yg + 0.2)
    supply = x + RING_WIDTH + RING_GAP + 2 * MOS_END + LATCH_N[0][4] + ROW_GAP / 2
    ring = axis - load_height + SIZE_MARGIN + RING_WIDTH / 2
    canvas.mcon_pad(supply, ring)
    canvas.via1_pad(supply, ring)
    canvas.stub("VDD33", supply, ring, "top")

    # Q4 nearer the NMOS row, P4 nearer the loads
    level = y + height - SIZE_MARGIN + WELL_GAP / 2
    for k, net in enumerate(("Q4", "P4")):
        track(canvas, net, pads[net] + loads[net], level - TRACK_PITCH / 2 + k * TRACK_PITCH)
    return width, axis - y + SIZE_MARGIN


def facing_row(layout, canvas, x, y, devices, shorted=False, local=(), **options):
    """An NMOS row from y up with its terminals turned down, towards the channel below; shorted
    puts each device's drain on its source. Returns the width, the height and the local nets'
    pads."""
    cell = layout.create_cell(f"row_{layout.cells()}")
    row = Canvas(layout, cell)
    width, height = mos_row(row, x, 0.0, devices, "n", gap=ROW_GAP, **options)
    if shorted:
        for k in range(len(devices)):
            (_, xs, ys, _), _, (_, xd, _, _) = row.stubs[3 * k:3 * k + 3]
            row.box("met1", xs - 0.2, ys - 0.15, xd + 0.2, ys + 0.15)
        row.stubs = [stub for k, stub in enumerate(row.stubs)
                     if k % 3 != 2 or k >= 3 * len(devices)]
    axis = y + height - SIZE_MARGIN
    mirror = db.DTrans(db.DTrans.M0, db.DVector(0, axis))
    canvas.cell.insert(db.DCellInstArray(cell.cell_index(), mirror))
    row.stubs = [(net, xc, axis - yc, "top") for net, xc, yc, _ in row.stubs]
    return width, height, forward(row, canvas, local)


def join(canvas_a, canvas_b, nets, x, y1, y2):
    """met2 columns from channel A's top edge (y1) to channel B's bottom edge (y2)."""
    for k, net in enumerate(nets):
        column = x + k * JOIN_PITCH
        canvas_a.stub(net, column, y1, "top")
        canvas_b.stub(net, column, y2, "bottom")
        canvas_a.box("met2", column - STUB_WIDTH / 2, y1, column + STUB_WIDTH / 2, y2)


def balance_n1(canvas, bottom):
    """N1's bus carried on past the pair's span, away from Y3's end of the row.

    D1 gathers more wiring than N1 at the mirror, and the difference turns the common-mode slew
    at the end of a fast power-up into a differential step that set OK 10 mV below the rising
    trip. The extension matches N1's wiring capacitance to D1's."""
    ends = [x for net, x, _, _ in canvas.stubs if net in ("D1", "N1")]
    row = bottom + BUS_PITCH / 2 + BUS_PITCH * (len(LOWER_A) + SHARED_A.index("N1"))
    half = NARROW["N1"] / 2
    canvas.box("met3", max(ends) + 0.5, row - half, max(ends) + 0.5 + N1_BALANCE, row + half)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("navdet_cmp")
    canvas_a = Canvas(layout, top)
    canvas_b = Canvas(layout, top)

    # channel A's place, from the tall row's height
    scratch = db.Layout()
    sizer = Canvas(scratch, scratch.create_cell("sizes"))
    mirror_width, mirror_height = mos_row(sizer, 0.0, 0.0, MIRROR, "p", gap=ROW_GAP)
    arrays = (LOAD3, LOAD2, GAIN, DEGENERATION)
    sizes = [resistor_array(sizer, 0.0, 0.0, *array) for array in arrays]
    row_top = max(height for _, height in sizes)
    bottom_a = row_top + CHANNEL_GAP
    top_a = bottom_a + BUS_PITCH * (len(LOWER_A) + len(SHARED_A) + len(UPPER_A))

    # first MOS row, facing channel A: latch, stage 3, stage 2, kicks, NB units
    # The kicks' gates go straight up to channel B through a gap in the second row, and the NB
    # units here take NB on a track round their right end, so that neither crosses channel A.
    # XM7A and XM7B share one N1 stub on a track under their gates.
    left = 2.0 + JOIN_PITCH * len(JOINED)
    y = top_a + CHANNEL_GAP
    under = y + 2 * RING_WIDTH
    latch_width, latch_height = latch(layout, canvas_a, canvas_b, left, y)
    x = left + latch_width + MOS_BLOCK_GAP
    row_height = 0.0
    starts = []
    for devices, local in ((STAGE3, ()), (STAGE2, ("N1",)), (KICKS, ("OKR", "OKB")),
                           (TAILS_LOW, ("NB",))):
        starts.append(x)
        first = len(canvas_a.stubs)
        stage = devices in (STAGE2, STAGE3)
        width, height, pads = facing_row(layout, canvas_a, x, y, devices, devices is KICKS, local,
                                         contacts=STAGE_CONTACTS if stage else None, neck=stage)
        x += width + MOS_BLOCK_GAP
        row_height = max(row_height, height)
        if devices is STAGE2:
            y2_drain = next(xc for net, xc, _, _ in canvas_a.stubs[first:] if net == "Y2")
            track(canvas_a, "N1", pads["N1"], under)
            canvas_a.stub("N1", pads["N1"][0][0], under, "top")
        if devices is KICKS:
            for net in local:
                canvas_b.stub(net, *pads[net][0], "bottom")
    end = x - MOS_BLOCK_GAP
    track(canvas_a, "NB", pads["NB"] + [(end, under)], under)
    canvas_b.stub("NB", end, under, "bottom")

    # tall row under it: LOAD3 under its nets, LOAD2 with its Y2 end under XM7A's drain so that
    # the two stubs meet, then RG, the mirror and the degeneration
    # The arrays left of the mirror reach up beside channel A's lower buses, which only the mirror
    # and the degeneration use, so that their stubs skip those rows.
    ends = [xc for net, xc, _, _ in canvas_a.stubs if net in ("X3", "Y3")]
    lift = BUS_PITCH * len(LOWER_A)
    x = 0.0
    for array, (width, height), place in zip(arrays[:3], sizes,
                                             ((min(ends) + max(ends) - sizes[0][0]) / 2,
                                              y2_drain - end_offset(LOAD2, "Y2"), 0.0)):
        x = max(x, place)
        resistor_array(canvas_a, x, row_top + lift - height, *array)
        x += width + BLOCK_GAP
    mirror_x = x
    x += mirror_width + BLOCK_GAP
    resistor_array(canvas_a, x, row_top - sizes[-1][1], *DEGENERATION)

    # No met1 down the mirror's sources and drains, and contacts at their top ends only:
    # full-length li beside the gates put several fF on D1 and N1. The 32 um of diffusion then adds
    # about 3 kOhm to each unit's 0.45 MOhm of degeneration, the same in all four.
    mirror = Canvas(layout, top)
    y_mirror = row_top - mirror_height
    mos_row(mirror, mirror_x, y_mirror, MIRROR, "p", gap=ROW_GAP, strap=False,
            contacts=MIRROR_CONTACTS, neck=True)
    pads = forward(mirror, canvas_a, ("D1", "N1"))

    # D1's gates and drains on a track over the gate heads, N1's drains on one over that, each
    # with one stub, from XM3A's drain and XM4A's
    level = y_mirror + RING_WIDTH + RING_GAP + MIRROR[0][3] + 1.5
    for net, shift, place in (("D1", 0.0, 1), ("N1", 2 * TRACK_PITCH, 0)):
        track(canvas_a, net, pads[net], level + shift)
        canvas_a.stub(net, sorted(pads[net])[place][0], level + shift, "bottom")

    # second MOS row, stubs up into channel B: the other NB units, beside the latch and over the
    # first row's
    y += row_height + 1.0
    _, height = mos_row(canvas_b, left + latch_width + BLOCK_GAP, y, TAILS_LATCH, "n", gap=ROW_GAP)
    mos_row(canvas_b, starts[-1], y, TAILS_CORE, "n", gap=ROW_GAP)
    bottom_b = max(y + height, top_a + CHANNEL_GAP + latch_height) + CHANNEL_GAP
    top_b = bottom_b + BUS_PITCH * (len(LOWER_B) + len(SHARED_B) + len(UPPER_B))

    # top row, stubs down into channel B: logic, XM20's drain over XM18's
    probe = Canvas(scratch, scratch.create_cell("logic"))
    mos_row(probe, 0.0, 0.0, LOGIC_P, "p", side="top", gap=ROW_GAP)
    drain = next(xc for net, xc, _, _ in probe.stubs if net == "N5")
    y = top_b + CHANNEL_GAP
    x = next(xc for net, xc, _, _ in canvas_b.stubs if net == "N5") - drain
    logic = Canvas(layout, top)
    for devices, polarity in ((LOGIC_P, "p"), (LOGIC_N, "n")):
        width, _ = mos_row(logic, x, y, devices, polarity, side="top", gap=ROW_GAP)
        x += width + BLOCK_GAP
    pads = forward(logic, canvas_b, ("D",))
    # D's track clears XMI1N's gate contact
    track(canvas_b, "D", pads["D"], y + RING_WIDTH + RING_GAP + LOGIC_N[0][3] + 1.5)

    join(canvas_a, canvas_b, JOINED, 1.5, top_a, bottom_b)
    balance_n1(canvas_a, bottom_a)
    labelled = channel(canvas_a, LOWER_A, UPPER_A, bottom_a, SHARED_A, [("D1", "N1")], NARROW)
    labelled |= channel(canvas_b, LOWER_B, UPPER_B, bottom_b, SHARED_B, widths=NARROW)
    labelled |= {"P4", "Q4", "D"}  # on their tracks
    missing = set(PORTS + PROBED) - labelled
    if missing:
        sys.exit(f"navdet_cmp.py: nets without a label: {sorted(missing)}")

    top.flatten(True)
    canvas_a.merge()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/navdet_cmp.gds")
