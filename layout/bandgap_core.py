#!/usr/bin/env python3
"""Draws the bandgap core of design/bandgap_core.spice with klayout.db into build/gds/bandgap_core.gds."""
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import units  # noqa: E402  the parser of the schematic's '* units' lines
from kit import Canvas, LAYERS, RING_WIDTH, db  # noqa: E402


def schematic_sizes(path):
    """Sizes and counts of the core, read from its schematic so that the drawing follows it.

    The schematic is then the one place for the sizes. LVS would catch a unit drawn at
    another length too, since it reduces each string to one device with the sum of the
    units' lengths and compares W and L.
    """
    mirror, npn, strings, res_sizes = [], [], [], set()
    for line in open(path).read().splitlines():
        fields = line.split()
        directive = units.DIRECTIVE.match(line)
        if directive:
            name, first, last, _, count, model, params, _ = units.parse(directive.group(1))
            size = dict(item.split("=") for item in params)
            res_sizes.add((round(float(size["w"]) * 1e6, 4), round(float(size["l"]) * 1e6, 4)))
            strings.append((name, first, last, count))
        elif fields and fields[0].upper().startswith("XM"):
            size = dict(item.split("=") for item in fields[6:])
            mirror.append((fields[0], size["w"].rstrip("u"), size["l"].rstrip("u")))
        elif fields and fields[0].upper().startswith("XQ"):
            npn.append(fields[0])
    if len(res_sizes) != 1 or len({(w, l) for _, w, l in mirror}) != 1:
        raise SystemExit("bandgap_core.py: every rhigh unit, and every mirror PMOS, must have one size")
    fingers = {branch: sum(1 for name, *_ in mirror if name.upper().startswith(f"XM{branch}_")) for branch in "123"}
    if len(set(fingers.values())) != 1 or len(mirror) != sum(fingers.values()):
        raise SystemExit(f"bandgap_core.py: M1, M2 and M3 must have as many fingers each, found {fingers}")
    q1 = sum(1 for name in npn if name.upper().startswith("XQ1_"))
    (res_w, res_l), = res_sizes
    return float(mirror[0][1]), float(mirror[0][2]), fingers["1"], q1, len(npn), res_w, res_l, strings


# sizes and counts, from design/bandgap_core.spice
(MIRROR_W, MIRROR_L,        # um, each finger
 MIRROR_FINGERS,            # separate instances for each of M1, M2 and M3
 Q1_COUNT,                  # spread over the middle of the npn array; Q2 takes every other cell
 NPN_COUNT,
 RES_W, RES_L,              # um, the rhigh unit
 STRINGS,                   # name, first net, last net, units
 ) = schematic_sizes(os.path.join(ROOT, "design", "bandgap_core.spice"))

# layout choices
MIRROR_DUMMIES = 1      # at each end of the row
NPN_ROWS = 9
NPN_COLUMNS = 16
# Q1 cells, every other row and every third column, symmetric about the array's centre
Q1_ROWS = (1, 3, 5, 7)
Q1_COLUMNS = (3, 6, 9, 12)
if NPN_ROWS * NPN_COLUMNS != NPN_COUNT:
    raise SystemExit(f"bandgap_core.py: the {NPN_ROWS} by {NPN_COLUMNS} npn array does not hold {NPN_COUNT} npn")
if len(Q1_ROWS) * len(Q1_COLUMNS) != Q1_COUNT:
    raise SystemExit(f"bandgap_core.py: {len(Q1_ROWS)} by {len(Q1_COLUMNS)} Q1 cells do not make the schematic's {Q1_COUNT}")
if 2 * sum(Q1_ROWS) != len(Q1_ROWS) * (NPN_ROWS - 1) or 2 * sum(Q1_COLUMNS) != len(Q1_COLUMNS) * (NPN_COLUMNS - 1):
    raise SystemExit("bandgap_core.py: the Q1 cells must share the array's centre")
RES_ROWS = 2
RES_DUMMIES = 2         # at each end of every row

# pitches and clearances, um
TRACK_PITCH = 0.65      # string tracks above and below each resistor row
COLUMN_PITCH = 0.8      # vertical wires beside the resistor rows
LINE_WIDTH = 0.8        # nets running between the blocks
LINE_PITCH = 1.6
RING_CLEARANCE = 1.5
MOS_GAP = 0.8           # between mirror fingers

NPN_LIBRARY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

canvas = Canvas("bandgap_core")
layout, top = canvas.layout, canvas.top
box, wire, via, riser, ring, ring_contacts = canvas.box, canvas.wire, canvas.via, canvas.riser, canvas.ring, canvas.ring_contacts
place, shapes_of, label = canvas.place, canvas.shapes_of, canvas.label


def interleave():
    """String index of every unit along the array, each string spread evenly over the whole length."""
    total = sum(count for *_, count in STRINGS)
    placed = [0] * len(STRINGS)
    order = []
    for _ in range(total):
        due = [(placed[s] + 0.5) / count for s, (*_, count) in enumerate(STRINGS)]
        s = min(range(len(STRINGS)), key=lambda s: (due[s], s))
        placed[s] += 1
        order.append(s)
    return order


def draw_resistors(x0, y0):
    """The rhigh array, lower left of its ring at (x0, y0). Returns where each net is reached, and the outline."""
    unit = layout.create_cell("rhigh", "SG13_dev", {"w": f"{RES_W}u", "l": f"{RES_L}u", "b": "0"})
    bottom_pad, top_pad = shapes_of(unit, "Metal1")
    # Neighbours overlap in their implants and blocks, which would otherwise need gaps of 0.31 to 0.42 um.
    pitch = RES_W + 0.3
    strings = len(STRINGS)
    order = interleave()
    per_row = math.ceil(len(order) / RES_ROWS)
    sizes = [len(order) // RES_ROWS + (row < len(order) % RES_ROWS) for row in range(RES_ROWS)]
    rows = [order[sum(sizes[:row]):sum(sizes[:row + 1])] for row in range(RES_ROWS)]
    assert all(s in members for members in rows for s in range(strings)), "every string needs a unit in every row"
    slots = per_row + 2 * RES_DUMMIES

    # tracks above and below each row, one per string and side
    track_gap = 0.9
    tracks = track_gap + (strings - 1) * TRACK_PITCH
    row_pitch = top_pad.center().y - bottom_pad.center().y + 2 * tracks + TRACK_PITCH + 0.4
    # Beside the rows stand a column for each string's turn, and on the left one for each start.
    # The strings that end on a net other than VSS get one more at the last row's end.
    ends = [s for s, (*_, last, _) in enumerate(STRINGS) if last != "VSS"]
    last_edge = "right" if RES_ROWS % 2 else "left"
    left_columns = 2 * strings + (len(ends) if last_edge == "left" else 0)
    right_columns = strings + (len(ends) if last_edge == "right" else 0)
    inner_x1, inner_y1 = x0 + RING_WIDTH, y0 + RING_WIDTH
    slot_x1 = inner_x1 + left_columns * COLUMN_PITCH + 1.4
    inner_x2 = slot_x1 + slots * pitch + right_columns * COLUMN_PITCH + 1.4
    top_base = inner_y1 + RING_CLEARANCE + (RES_ROWS - 1) * row_pitch + tracks - bottom_pad.center().y
    inner_y2 = top_base + top_pad.center().y + tracks + RING_CLEARANCE

    def base(row):
        return top_base - row * row_pitch

    def track(row, side, s):
        if side == "top":
            return base(row) + top_pad.center().y + track_gap + s * TRACK_PITCH
        return base(row) + bottom_pad.center().y - track_gap - s * TRACK_PITCH

    def column(edge, index):
        if edge == "left":
            return slot_x1 - 0.6 - index * COLUMN_PITCH
        return slot_x1 + slots * pitch + 0.6 + index * COLUMN_PITCH

    def pad(row, slot, side):
        centre = (top_pad if side == "top" else bottom_pad).center()
        return slot_x1 + slot * pitch + centre.x, base(row) + centre.y

    reached = {"VSS": []}
    for row, members in enumerate(rows):
        forward = row % 2 == 0
        start_edge, end_edge = ("left", "right") if forward else ("right", "left")
        # a short row is centred, with its spare slots as more dummies
        offset = RES_DUMMIES + (per_row - len(members)) // 2
        slot_of = [offset + j if forward else slots - 1 - offset - j for j in range(len(members))]
        for slot in range(slots):
            place(unit, slot_x1 + slot * pitch, base(row))

        # dummies, both ends on the ring
        free = set(range(slots)) - set(slot_of)
        for side in ("top", "bottom"):
            left = [slot for slot in free if slot < slots / 2]
            right = [slot for slot in free if slot > slots / 2]
            if left:
                x, y = pad(row, max(left), side)
                wire("Metal1", inner_x1 - RING_WIDTH / 2, y, x, y, 0.26)
            if right:
                x, y = pad(row, min(right), side)
                wire("Metal1", inner_x2 + RING_WIDTH / 2, y, x, y, 0.26)

        # Each string enters its first unit in the row at the top, and its units are joined in series
        # on alternate sides. Row to row it turns on Metal3 at the row's end.
        for s in range(strings):
            units = [slot_of[j] for j, member in enumerate(members) if member == s]
            side = "top"
            x, _ = pad(row, units[0], side)
            entry = column(start_edge, s)
            wire("Metal2", entry, track(row, side, s), x, track(row, side, s), 0.24)
            if row == 0:
                first = column("left", strings + s)
                wire("Metal2", entry, track(row, side, s), first, track(row, side, s), 0.24)
                reached.setdefault(STRINGS[s][1], []).append((first, track(row, side, s)))
            for k, slot in enumerate(units):
                for end in range(2):
                    x, y = pad(row, slot, side)
                    wire("Metal1", x, y, x, track(row, side, s), 0.28)
                    via(x, track(row, side, s), 1, 2)
                    if end == 0:
                        side = "bottom" if side == "top" else "top"
                if k + 1 < len(units):
                    following, _ = pad(row, units[k + 1], side)
                    wire("Metal2", x, track(row, side, s), following, track(row, side, s), 0.24)
            exit_x = column(end_edge, s)
            wire("Metal2", x, track(row, side, s), exit_x, track(row, side, s), 0.24)
            if row + 1 < RES_ROWS:
                via(exit_x, track(row, side, s), 2, 3)
                via(exit_x, track(row + 1, "top", s), 2, 3)
                wire("Metal3", exit_x, track(row, side, s), exit_x, track(row + 1, "top", s), 0.24)
            elif STRINGS[s][2] == "VSS":
                ring_x = inner_x2 + RING_WIDTH / 2 if end_edge == "right" else inner_x1 - RING_WIDTH / 2
                wire("Metal2", exit_x, track(row, side, s), ring_x, track(row, side, s), 0.24)
                via(ring_x, track(row, side, s), 1, 2)
            else:
                last = column(last_edge, (2 * strings if last_edge == "left" else strings) + ends.index(s))
                wire("Metal2", exit_x, track(row, side, s), last, track(row, side, s), 0.24)
                reached.setdefault(STRINGS[s][2], []).append((last, track(row, side, s)))

    tie = ring(inner_x1, inner_y1, inner_x2, inner_y2)
    reached["VSS"].append((tie["right"], tie["top"]))
    return reached, tie["outline"]


def draw_npn(x0, y0):
    """The npn array with Q1 spread over its middle, lower left of its ring at (x0, y0)."""
    library = db.Layout()
    library.read(NPN_LIBRARY)
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(library.cell("npn13G2"))
    outline = npn.dbbox()
    pitch_x, pitch_y = outline.width(), outline.height()
    q1 = {(r, c) for r in Q1_ROWS for c in Q1_COLUMNS}

    inner_x1, inner_y1 = x0 + RING_WIDTH, y0 + RING_WIDTH
    array_x1, array_y1 = inner_x1 + RING_CLEARANCE, inner_y1 + RING_CLEARANCE + 0.6
    array_x2, array_y2 = array_x1 + NPN_COLUMNS * pitch_x, array_y1 + NPN_ROWS * pitch_y
    xs = [array_x1 + c * pitch_x - outline.left for c in range(NPN_COLUMNS)]
    ys = [array_y1 + r * pitch_y - outline.bottom for r in range(NPN_ROWS)]
    lines = {"VC": set(), "VA": set()}
    for r, y in enumerate(ys):
        for c, x in enumerate(xs):
            place(npn, x, y)
            # The cell has its collector bar on top, its base bar below and its emitter on Metal2 between.
            # The bars are joined on Metal1 to the right of the emitter, and the pair goes up or down to its line.
            net = "VA" if (r, c) in q1 else "VC"
            line_y = y + (2.05 if net == "VC" else -2.05)
            box("Metal1", x + 0.6, y - 1.26, x + 1.7, y + 1.25)
            via(x + 1.45, y, 1, 2)
            wire("Metal2", x + 1.45, y, x + 1.45, line_y, 0.3)
            lines[net].add(line_y)
            for dy in (-0.42, 0.0, 0.42):
                box("Via2", x - 0.095, y + dy - 0.095, x + 0.095, y + dy + 0.095)

    inner_x2 = array_x2 + RING_CLEARANCE + 2.4
    tie = ring(inner_x1, inner_y1, inner_x2, array_y2 + RING_CLEARANCE)

    # Each cell is framed by a P+ ring that the cell leaves without contacts. They are contacted here
    # and joined on Metal1 to the outer ring, so that every collector contact has a substrate tie
    # within a few um.
    frame = max(shapes_of(npn, "Activ"), key=lambda b: b.area())
    mesh = db.Region(db.DBox(inner_x1, inner_y1, inner_x2, array_y2 + RING_CLEARANCE).enlarged(0.1, 0.1).to_itype(layout.dbu))
    for y in ys:
        for x in xs:
            hole = frame.moved(x, y).enlarged(-0.5, -0.5)
            ring_contacts(hole.left, hole.bottom, hole.right, hole.top, 0.5)
            mesh -= db.Region(hole.to_itype(layout.dbu))
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(mesh)
    # emitters down each column to the ring
    for x in xs:
        wire("Metal3", x, tie["bottom"], x, ys[-1] + 0.6, 0.5)
        via(x, tie["bottom"], 1, 3)
    reached = {"VSS": (inner_x1 + 2.0, tie["bottom"])}
    for index, net in enumerate(("VC", "VA")):
        x = array_x2 + RING_CLEARANCE + 0.6 + index * 1.2
        for y in sorted(lines[net]):
            wire("Metal2", xs[0], y, x, y, 0.3)
            via(x, y, 2, 4)
        wire("Metal4", x, min(lines[net]), x, max(lines[net]), 0.4)
        reached[net] = (x, min(lines[net]))
    return reached, tie["outline"]


def draw_mirror(x0, y0, line_ys):
    """The PMOS row, lower left of its outer ring at (x0, y0), wired down to the lines below it."""
    finger = layout.create_cell("pmos", "SG13_dev", {"w": f"{MIRROR_W}u", "l": f"{MIRROR_L}u", "ng": "1"})
    active = shapes_of(finger, "Activ")[0]
    source, drain = shapes_of(finger, "Metal1")
    gate = shapes_of(finger, "GatPoly")[0]
    pattern = []
    for k in range(MIRROR_FINGERS):
        pattern += ["VA", "VB", "VREF"] if k % 2 == 0 else ["VREF", "VB", "VA"]
    row = ["dummy"] * MIRROR_DUMMIES + pattern + ["dummy"] * MIRROR_DUMMIES

    # Fingers stand upright with the source at the bottom and the drain on top. The gate is contacted along the right edge.
    pitch = active.height() + 0.72 + MOS_GAP
    rings = RING_WIDTH + RING_CLEARANCE
    row_x = x0 + 2 * rings + 0.5
    row_y = y0 + 2 * rings + 1.5
    gates = []
    for i, net in enumerate(row):
        x = row_x + i * pitch
        turn = db.DTrans(db.DTrans.R90, db.DVector(x + active.height(), row_y))
        top.insert(db.DCellInstArray(finger.cell_index(), turn))
        a, s, d, g = (shape.transformed(turn) for shape in (active, source, drain, gate))

        # gate contacts
        box("GatPoly", a.right, g.bottom, a.right + 0.72, g.top)
        contacts = int((g.height() - 0.3) / 0.36) + 1
        gate_x = a.right + 0.42
        first = g.center().y - (contacts - 1) * 0.18
        for j in range(contacts):
            box("Cont", gate_x - 0.08, first + j * 0.36 - 0.08, gate_x + 0.08, first + j * 0.36 + 0.08)
        column = (gate_x - 0.13, first - 0.13, gate_x + 0.13, first + (contacts - 1) * 0.36 + 0.13)
        box("Metal1", *column)
        middle = (contacts // 2) | 1
        pg_y = first + middle * 0.36

        # source down to VDD
        box("Metal1", s.center().x - 0.14, row_y - 0.9, s.center().x + 0.14, s.top)
        via(s.center().x, row_y - 0.7, 1, 2)
        wire("Metal2", s.center().x, row_y - 0.7, s.center().x, line_ys["VDD"], 0.3)
        via(s.center().x, line_ys["VDD"], 2, 3)

        if net == "dummy":
            box("Metal1", s.left, s.bottom, gate_x + 0.13, s.top)
            box("Metal1", d.left, d.bottom, gate_x + 0.13, d.top)
            box("Metal1", gate_x - 0.13, s.bottom, gate_x + 0.13, d.top)
            continue
        gates.append(gate_x)
        box("Metal2", *column)
        for j in range(1, contacts - 1, 2):
            box("Via1", gate_x - 0.095, first + j * 0.36 - 0.095, gate_x + 0.095, first + j * 0.36 + 0.095)

        # drain up to Metal4 and down over the finger to its line
        drain_y = d.top + 0.6
        box("Metal1", d.center().x - 0.14, d.bottom, d.center().x + 0.14, drain_y + 0.2)
        riser(d.center().x, drain_y, 1, line_ys[net], 3)
    wire("Metal2", gates[0], pg_y, gates[-1], pg_y, 0.3)

    # NWell tie ring inside a substrate tie ring
    row_x2 = row_x + (len(row) - 1) * pitch + active.height() + 0.72
    well_box = (row_x - RING_CLEARANCE, row_y - RING_CLEARANCE, row_x2 + RING_CLEARANCE, drain_y + 0.2 + RING_CLEARANCE)
    well = ring(*well_box, well=True)
    substrate = ring(well_box[0] - rings - 0.5, well_box[1] - rings - 0.5, well_box[2] + rings + 0.5, well_box[3] + rings + 0.5)
    for tie, net in ((well, "VDD"), (substrate, "VSS")):
        via(tie["left"], tie["bottom"], 1, 2)
        wire("Metal2", tie["left"], tie["bottom"], tie["left"], line_ys[net], 0.3)
        via(tie["left"], line_ys[net], 2, 3)
    return ((gates[0] + gates[-1]) / 2, pg_y), substrate["outline"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "bandgap_core.gds"))
    args = parser.parse_args()

    # resistors at the bottom, the lines above them, then the mirror and the npn array side by side
    resistors, res_outline = draw_resistors(0.0, 0.0)
    line_ys = {net: res_outline[3] + 1.0 + i * LINE_PITCH for i, net in enumerate(["VSS", "VC", "VA", "VB", "VREF", "VDD"])}
    above = line_ys["VDD"] + 1.0
    pg, mirror_outline = draw_mirror(0.0, above, line_ys)
    npn, npn_outline = draw_npn(mirror_outline[2] + 1.0, above)

    right = max(res_outline[2], npn_outline[2])
    for net, y in line_ys.items():
        wire("Metal3", 0.0, y, mirror_outline[2] if net == "VDD" else right, y, LINE_WIDTH)
        if net != "VC":
            label("Metal3", net, 0.5, y)
    label("Metal2", "PG", *pg)
    for net, points in resistors.items():
        for x, y in points:
            riser(x, y, 1 if net == "VSS" else 2, line_ys[net], 3)
    for net, (x, y) in npn.items():
        riser(x, y, 1 if net == "VSS" else 2, line_ys[net], 3)

    canvas.write(args.out)


if __name__ == "__main__":
    main()
