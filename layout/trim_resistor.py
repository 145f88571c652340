#!/usr/bin/env python3
"""Draws the trim resistor of design/trim_resistor.spice with klayout.db into build/gds/trim_resistor.gds."""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import units  # noqa: E402  the parser of the schematic's '* units' lines
from kit import Canvas, RING_WIDTH, db  # noqa: E402


def stop(message):
    raise SystemExit(f"trim_resistor.py: {message}")


def micron(value):
    return round(float(value[:-1]) if value.endswith("u") else float(value) * 1e6, 4)


def read_schematic(path):
    """Strings, MOS and capacitors of the trim resistor, read from its schematic so that the drawing follows it."""
    strings, mos, caps, unit_sizes, ports = [], {}, {}, set(), []
    for line in open(path).read().splitlines():
        fields = line.split()
        directive = units.DIRECTIVE.match(line)
        if fields[:2] == [".subckt", "trim_resistor"]:
            ports = fields[2:]
        elif directive:
            name, first, last, _, count, model, params, _ = units.parse(directive.group(1))
            size = dict(item.split("=") for item in params)
            unit_sizes.add((model, micron(size["w"]), micron(size["l"])))
            strings.append((name, first, last, count))
        elif len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            size = dict(item.split("=") for item in fields[6:])
            mos[fields[0].upper()] = (fields[5][len("sg13_lv_"):], fields[1:5], micron(size["w"]), micron(size["l"]))
        elif len(fields) > 3 and fields[3] == "cap_cmim":
            size = dict(item.split("=") for item in fields[4:])
            caps[fields[0].upper()] = (fields[1], fields[2], micron(size["w"]), micron(size["l"]))
    if len(unit_sizes) != 1 or next(iter(unit_sizes))[0] != "rppd":
        stop(f"every unit must be one rppd size, found {sorted(unit_sizes)}")
    (_, unit_w, unit_l), = unit_sizes

    # X down to VSS through the fixed string and the segments, and the driver supply from VDD
    starts = {first: (name, first, last, count) for name, first, last, count in strings}
    chain, net = [], "X"
    while net != "VSS":
        if net not in starts:
            stop(f"no string goes on from {net} towards VSS")
        chain.append(starts.pop(net))
        net = chain[-1][2]
    if list(starts) != ["VDD"] or starts["VDD"][2] != "VDRV":
        stop("besides the chain from X to VSS there must be one string, from VDD to VDRV")
    supply = starts["VDD"]

    # one switch across each segment, and its two inverters on VDRV
    bits = []
    for name, first, last, _ in chain[1:]:
        switches = [key for key, (_, nets, _, _) in mos.items() if key.startswith("XSW") and {nets[0], nets[2]} == {first, last}]
        if len(switches) != 1:
            stop(f"segment {name} needs exactly one switch across it, found {switches}")
        bit = switches[0][3:]
        gate = mos[switches[0]][1][1]
        wanted = {f"XDN{bit}A": ("nmos", [f"TRIM{bit}_B", f"TRIM{bit}", "VSS", "VSS"]),
                  f"XDP{bit}A": ("pmos", [f"TRIM{bit}_B", f"TRIM{bit}", "VDRV", "VDRV"]),
                  f"XDN{bit}B": ("nmos", [gate, f"TRIM{bit}_B", "VSS", "VSS"]),
                  f"XDP{bit}B": ("pmos", [gate, f"TRIM{bit}_B", "VDRV", "VDRV"])}
        for key, (kind, nets) in wanted.items():
            if key not in mos or mos[key][:2] != (kind, nets):
                stop(f"{key} must be a {kind} on {' '.join(nets)}")
        bits.append({"bit": bit, "high": first, "low": last, "switch": switches[0], "drivers": list(wanted)})
    if len(mos) != 5 * len(bits):
        stop("the schematic holds MOS that the drawing does not place")
    for role in range(5):
        keys = [slice_["switch"] if role == 0 else slice_["drivers"][role - 1] for slice_ in bits]
        if len({mos[key][2:] for key in keys}) != 1:
            stop(f"{' '.join(keys)} must have one size")

    if sorted(bottom for _, bottom, _, _ in caps.values()) != ["VSS", "VSS"]:
        stop("there must be two capacitors, each with its bottom plate on VSS")
    caps = sorted(caps.items(), key=lambda item: -item[1][2] * item[1][3])
    return ports, unit_w, unit_l, chain, supply, bits, mos, caps


# sizes, counts and nets, from design/trim_resistor.spice
(PORTS,
 UNIT_W, UNIT_L,        # um, the rppd unit
 CHAIN,                 # fixed string and segments from X to VSS: name, first net, last net, units
 SUPPLY,                # the driver supply's string from VDD to VDRV
 BITS,                  # one slice a segment: bit, the segment's nets, switch and drivers
 MOS,                   # kind, nets, w and l of every switch and driver
 CAPS,                  # name, top plate, bottom plate, w, l; the largest first
 ) = read_schematic(os.path.join(ROOT, "design", "trim_resistor.spice"))
STRINGS = CHAIN + [SUPPLY]

# layout choices
RES_DUMMIES = 2         # at each end of the row
TOP_NETS = ["X", "VDD"]                                         # lines above the array, from the array up
BUS_NETS = [last for _, _, last, _ in CHAIN[:-1]] + ["VDRV", "VSS"]  # lines below it, from the array down
if any(first not in TOP_NETS + BUS_NETS for _, first, _, _ in STRINGS) or any(top not in BUS_NETS for _, (top, *_) in CAPS):
    stop("every string end and every top plate must reach a line")

# pitches and clearances, um
TRACK_GAP = 0.9         # pad to the first string track
TRACK_PITCH = 0.65
SLOT_MARGIN = 1.4       # ring to the first and last unit
RING_CLEARANCE = 1.5
LINE_WIDTH = 0.5
LINE_PITCH = 1.0
LINE_MARGIN = 0.8       # ring to the nearest line
SLICE_GAP = 1.0         # one slice's last drop to the next slice's first source wire
PAIR_GAP = 0.8          # between the two inverters of a slice
REACH = 1.1             # a switch terminal out sideways to its drop
PAD_OFFSET = 0.4        # active edge to the centre of a gate contact
CAP_MARGIN = 1.0        # ring's outer edge to a capacitor's Metal5
STRAP = 1.64            # TopMetal1 from a top plate down to its line

canvas = Canvas("trim_resistor")
layout, top = canvas.layout, canvas.top
box, wire, via, riser, ring = canvas.box, canvas.wire, canvas.via, canvas.riser, canvas.ring
place, shapes_of, label = canvas.place, canvas.shapes_of, canvas.label


def interleave(counts):
    """String index of every unit along the row, each string spread evenly over the whole length."""
    placed = [0] * len(counts)
    order = []
    for _ in range(sum(counts)):
        s = min(range(len(counts)), key=lambda s: ((placed[s] + 0.5) / counts[s], s))
        placed[s] += 1
        order.append(s)
    return order


def draw_array(x0, y0):
    """The rppd row, lower left of its ring at (x0, y0). Returns the string ends, one (x, y, net) each, and the outline."""
    unit = canvas.pcell("rppd", w=f"{UNIT_W}u", l=f"{UNIT_L}u", b="0")
    bottom_pad, top_pad = shapes_of(unit, "Metal1")
    # Neighbours overlap in their implants and blocks, as in the core's array.
    pitch = UNIT_W + 0.3
    order = [None] * RES_DUMMIES + interleave([count for *_, count in CHAIN]) + [len(CHAIN)] + [None] * RES_DUMMIES
    tracked = [s for s, (*_, count) in enumerate(STRINGS) if count > 1]
    tracks = TRACK_GAP + (len(tracked) - 1) * TRACK_PITCH

    inner_x1, inner_y1 = x0 + RING_WIDTH, y0 + RING_WIDTH
    slot_x1 = inner_x1 + SLOT_MARGIN
    inner_x2 = slot_x1 + (len(order) - 1) * pitch + UNIT_W + SLOT_MARGIN
    base = inner_y1 + RING_CLEARANCE + tracks - bottom_pad.center().y
    inner_y2 = base + top_pad.center().y + tracks + RING_CLEARANCE
    tie = ring(inner_x1, inner_y1, inner_x2, inner_y2)

    def pad(slot, side):
        centre = (top_pad if side == "top" else bottom_pad).center()
        return slot_x1 + slot * pitch + centre.x, base + centre.y

    def track(side, s):
        step = TRACK_GAP + tracked.index(s) * TRACK_PITCH
        return pad(0, side)[1] + (step if side == "top" else -step)

    for slot in range(len(order)):
        place(unit, slot_x1 + slot * pitch, base)

    # dummies, both ends on the ring
    dummies = [slot for slot, s in enumerate(order) if s is None]
    for side in ("top", "bottom"):
        for inner, ring_x in ((max(s for s in dummies if s < len(order) / 2), tie["left"]),
                              (min(s for s in dummies if s > len(order) / 2), tie["right"])):
            x, y = pad(inner, side)
            wire("Metal1", ring_x, y, x, y, 0.26)

    # Each string enters its first unit on the side of its first net's line, and its units are
    # joined in series on alternate sides, on a Metal2 track of its own.
    ends = []
    for s, (_, first, last, _) in enumerate(STRINGS):
        slots = [slot for slot, member in enumerate(order) if member == s]
        side = "top" if first in TOP_NETS else "bottom"
        ends.append((*pad(slots[0], side), first))
        for k, slot in enumerate(slots):
            side = "bottom" if side == "top" else "top"
            if k + 1 == len(slots):
                x, y = pad(slot, side)
                if last == "VSS":
                    wire("Metal1", x, y, x, tie[side], 0.28)
                else:
                    ends.append((x, y, last))
                continue
            y = track(side, s)
            for joined in (slot, slots[k + 1]):
                x, pad_y = pad(joined, side)
                wire("Metal1", x, pad_y, x, y, 0.28)
                via(x, y, 1, 2)
            wire("Metal2", pad(slot, side)[0], y, pad(slots[k + 1], side)[0], y, 0.24)
    # ring corner down to VSS
    ends.append((tie["left"], tie["bottom"], "VSS"))
    return ends, tie["outline"]


class Device:
    """One MOS of the kit's PCell, with its active area, gate and source and drain Metal1 in the cell."""

    def __init__(self, key):
        kind, _, w, l = MOS[key]
        self.cell = canvas.pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
        self.active = db.DBox()
        for part in shapes_of(self.cell, "Activ"):
            self.active += part
        self.gate = shapes_of(self.cell, "GatPoly")[0]
        self.source, self.drain = shapes_of(self.cell, "Metal1")

    def put(self, x, y, gate_x=None):
        """Places the device with the lower left of its active area at (x, y), or with its gate's
        centre line at gate_x. Returns its parts there."""
        if gate_x is not None:
            x = gate_x - (self.gate.center().x - self.active.left)
        shift = db.DVector(x - self.active.left, y - self.active.bottom)
        place(self.cell, shift.x, shift.y)
        return {part: getattr(self, part).moved(shift) for part in ("active", "gate", "source", "drain")}


def gate_contact(gate, y):
    """A contacted poly head at height y on the gate's centre line, joined to the gate's nearer end."""
    x, half = gate.center().x, 0.155
    end = gate.top - 0.05 if y > gate.top else gate.bottom + 0.05
    box("GatPoly", x - half, min(y - half, end), x + half, max(y + half, end))
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - half, y - half, x + half, y + half)
    return x, y


def draw_strip(x_mid, y_top):
    """Switches and drivers below the lines, one slice a bit from the highest on the left, outer ring's top at y_top.

    Returns the Metal2 drops up to the lines and the trim inputs, one (x, y, net) each."""
    first = BITS[0]
    switch, inverter_n, inverter_p, driver_n, driver_p = (Device(key) for key in [first["switch"]] + first["drivers"])

    def width(*devices):
        return max(device.active.width() for device in devices)

    def height(*devices):
        return max(device.active.height() for device in devices)

    # rows from the bottom: outer ring, NWell ring, PMOS, NWell ring, NMOS drivers, switches, outer ring
    pad_reach = PAD_OFFSET + 0.2
    y_outer = RING_WIDTH
    y_well = y_outer + 0.6 + 0.5 + RING_WIDTH
    y_p = y_well + 0.6
    y_p_pads = y_p + height(inverter_p, driver_p) + PAD_OFFSET
    y_well_top = y_p_pads + 0.2 + 0.4
    y_n = y_well_top + RING_WIDTH + 0.5 + 0.4 + pad_reach
    y_switch = y_n + height(inverter_n, driver_n) + 0.4 + pad_reach
    y_outer_top = y_switch + switch.active.height() + 0.7
    shift_y = y_top - RING_WIDTH - y_outer_top
    y_outer, y_well, y_p, y_p_pads, y_well_top, y_n, y_switch, y_outer_top = (
        y + shift_y for y in (y_outer, y_well, y_p, y_p_pads, y_well_top, y_n, y_switch, y_outer_top))
    y_n_pads = y_n - PAD_OFFSET

    # slice widths from the devices: the switch's drops reach out on both sides of the driver's output
    def centre(device, part):
        return getattr(device, part).center().x - device.active.left

    b_offset = width(inverter_n, inverter_p) + PAIR_GAP
    out_offset = b_offset + centre(driver_n, "drain")
    low_drop = out_offset - centre(switch, "gate") + centre(switch, "source") - REACH
    high_drop = out_offset - centre(switch, "gate") + centre(switch, "drain") + REACH
    if low_drop - 0.19 < b_offset + centre(driver_n, "source") + 0.13 + 0.3:
        stop("the switch's drops no longer clear its driver's source")
    pitch = round((high_drop + 0.19 + SLICE_GAP - centre(inverter_n, "source") + 0.13) * 100) / 100
    span = (len(BITS) - 1) * pitch + high_drop + 0.2
    x_start = round((x_mid - span / 2) * 200) / 200
    drops, inputs, right = [], [], x_start
    for index, slice_ in enumerate(BITS):
        x_a = x_start + index * pitch
        x_b = x_a + b_offset
        # P devices sit under their N partners, gate over gate
        a_n = inverter_n.put(x_a, y_n)
        a_p = inverter_p.put(None, y_p, gate_x=a_n["gate"].center().x)
        b_n = driver_n.put(x_b, y_n)
        b_p = driver_p.put(None, y_p, gate_x=b_n["gate"].center().x)
        out_x = b_n["drain"].center().x
        if abs(b_p["drain"].center().x - out_x) > 0.1:
            stop("the driver PMOS and NMOS drains must line up")
        # the switch stands over the driver's output
        sw = switch.put(None, y_switch, gate_x=out_x)

        # first inverter: the trim input, in on Metal2 from the bottom edge
        in_x, _ = gate_contact(a_n["gate"], y_n_pads)
        gate_contact(a_p["gate"], y_p_pads)
        via(in_x, y_n_pads, 1, 2)
        via(in_x, y_p_pads, 1, 2)
        wire("Metal2", in_x, y_outer - RING_WIDTH, in_x, y_n_pads, 0.24)
        inputs.append((in_x, y_outer - RING_WIDTH + 0.2, f"TRIM{slice_['bit']}"))

        # its output to the second inverter's gates
        mid_x, _ = gate_contact(b_n["gate"], y_n_pads)
        gate_contact(b_p["gate"], y_p_pads)
        for drain, y in ((a_n["drain"], y_n_pads), (a_p["drain"], y_p_pads)):
            box("Metal1", drain.left, min(drain.bottom, y - 0.155), drain.right, max(drain.top, y + 0.155))
            wire("Metal1", drain.center().x, y, mid_x, y, 0.31)
        via(mid_x, y_n_pads, 1, 2)
        via(mid_x, y_p_pads, 1, 2)
        wire("Metal2", mid_x, y_n_pads, mid_x, y_p_pads, 0.24)

        # second inverter's output to the switch gate
        gate_x, gate_y = gate_contact(sw["gate"], y_switch - PAD_OFFSET)
        n_out = (out_x, b_n["drain"].center().y)
        wire("Metal1", out_x, n_out[1], gate_x, gate_y, 0.26)
        via(*n_out, 1, 2)
        via(out_x, b_p["drain"].center().y, 1, 2)
        wire("Metal2", out_x, b_p["drain"].center().y, out_x, n_out[1], 0.24)

        # sources to the rings: NMOS up to the outer ring, PMOS down to the NWell ring
        for source in (a_n["source"], b_n["source"]):
            wire("Metal1", source.center().x, source.center().y, source.center().x, y_outer_top + RING_WIDTH / 2, 0.26)
        for source in (a_p["source"], b_p["source"]):
            wire("Metal1", source.center().x, source.center().y, source.center().x, y_well - RING_WIDTH / 2, 0.26)

        # switch terminals out sideways, then up on Metal2 to the segment's lines
        middle = sw["active"].center().y
        for terminal, direction, net in ((sw["source"], -1, slice_["high"]), (sw["drain"], 1, slice_["low"])):
            reach = terminal.center().x + direction * REACH
            box("Metal1", min(terminal.left, reach), middle - 0.2, max(terminal.right, reach), middle + 0.2)
            via(reach, middle, 1, 2)
            drops.append((reach, middle, net))
            right = max(right, reach + 0.2, b_p["active"].right)

    # NWell ring round the PMOS row inside the outer ring round everything
    well_x1, well_x2 = x_start - 0.6, right + 0.6
    well = ring(well_x1, y_well, well_x2, y_well_top, well=True)
    outer = ring(well_x1 - RING_WIDTH - 0.5 - 0.6, y_outer, well_x2 + RING_WIDTH + 0.5 + 0.6, y_outer_top)
    via(well["left"], well["top"], 1, 2)
    drops.append((well["left"], well["top"], "VDRV"))
    via(outer["left"] + 1.0, outer["top"], 1, 2)
    drops.append((outer["left"] + 1.0, outer["top"], "VSS"))
    return drops, inputs


def free_x(low, high, taken, clearance):
    """The x nearest the middle of low to high that keeps clearance from every x taken."""
    middle = (low + high) / 2
    for x in sorted((low + step * 0.1 for step in range(int((high - low) / 0.1) + 1)), key=lambda x: abs(x - middle)):
        if all(abs(x - other) >= clearance for other in taken):
            return x
    stop("no room for a capacitor's connection")


def draw_caps(outline, line_ys, taken):
    """Both capacitors over the resistor array: the larger at its lower left, the smaller at its upper right.

    Each top plate comes down on TopMetal1 to its own line, and the bottom plates, joined on Metal5,
    go down to VSS."""
    x1, y1, x2, y2 = outline
    (_, (_, _, big_w, big_l)), (_, (_, _, small_w, small_l)) = CAPS
    corners = [(x1 + CAP_MARGIN + 0.6, y1 + CAP_MARGIN + 0.6), (x2 - CAP_MARGIN - 0.6 - small_w, y2 - CAP_MARGIN - 0.6 - small_l)]
    big_right, small_left = corners[0][0] + big_w + 0.6, corners[1][0] - 0.6
    if big_right + 3.0 + STRAP > x2 or corners[0][1] + big_l + 0.6 + 2.0 > corners[1][1] - 0.6:
        stop("the capacitors no longer fit over the resistor array")

    for (name, (plate, _, w, l)), (x, y) in zip(CAPS, corners):
        place(canvas.pcell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
        # The larger capacitor's strap runs straight down, the smaller one's beside the larger capacitor.
        low = x if name == CAPS[0][0] else max(x, big_right + 2.0)
        strap_x = free_x(low + STRAP / 2 + 0.5, x + w - STRAP / 2 - 0.5, taken, 1.2)
        taken.append(strap_x)
        line_y = line_ys[plate]
        box("TopMetal1", strap_x - STRAP / 2, line_y - STRAP / 2, strap_x + STRAP / 2, y + min(l, 4.0))
        box("Metal5", strap_x - STRAP / 2, line_y - STRAP / 2, strap_x + STRAP / 2, line_y + STRAP / 2)
        box("TopVia1", strap_x - 0.21, line_y - 0.21, strap_x + 0.21, line_y + 0.21)
        box("Via4", strap_x - 0.095, line_y - 0.095, strap_x + 0.095, line_y + 0.095)
        via(strap_x, line_y, 3, 4)

    # bottom plates joined across the gap between them, and a Metal5 tab down to VSS
    box("Metal5", min(small_left, big_right) - 2.5, corners[0][1] + big_l, max(small_left, big_right) + 2.5, corners[1][1])
    tab_x = free_x(corners[0][0] + 1.5, corners[0][0] + big_w / 2, taken, 3.0)
    vss_y = line_ys["VSS"]
    box("Metal5", tab_x - 1.0, vss_y - 0.5, tab_x + 1.0, corners[0][1])
    for dx in (-0.5, 0.5):
        box("Via4", tab_x + dx - 0.095, vss_y - 0.095, tab_x + dx + 0.095, vss_y + 0.095)
        via(tab_x + dx, vss_y, 3, 4)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "trim_resistor.gds"))
    args = parser.parse_args()

    # the array, its lines above and below, and the switch strip under the lower lines
    ends, outline = draw_array(0.0, 0.0)
    x1, y1, x2, y2 = outline
    line_ys = {net: y2 + LINE_MARGIN + i * LINE_PITCH for i, net in enumerate(TOP_NETS)}
    line_ys.update({net: y1 - LINE_MARGIN - i * LINE_PITCH for i, net in enumerate(BUS_NETS)})
    drops, labels = draw_strip((x1 + x2) / 2, line_ys[BUS_NETS[-1]] - LINE_MARGIN)
    # X and VDD run only from their risers to the nearer edge, which keeps supply noise off X
    for net, y in line_ys.items():
        reached = [x for x, _, end in ends if end == net]
        left, right = x1, x2
        if net in TOP_NETS:
            left, right = (x1, max(reached)) if sum(reached) / len(reached) < (x1 + x2) / 2 else (min(reached), x2)
        wire("Metal3", left, y, right, y, LINE_WIDTH)
        if net in PORTS:
            labels.append((left + 0.5 if left == x1 else right - 0.5, y, net))

    for x, y, net in ends:
        riser(x, y, 1, line_ys[net], 3)
    for x, y, net in drops:
        wire("Metal2", x, y, x, line_ys[net], 0.24)
        via(x, line_ys[net], 2, 3)
    if sorted(net for *_, net in labels) != sorted(PORTS):
        stop(f"the ports {' '.join(PORTS)} must each get one label")
    for x, y, net in labels:
        label("Metal3" if net in line_ys else "Metal2", net, x, y)
    draw_caps(outline, line_ys, [x for x, _, _ in ends])

    canvas.write(args.out)


if __name__ == "__main__":
    main()
