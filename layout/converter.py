#!/usr/bin/env python3
"""Draws the converter of design/converter.spice with klayout.db into build/gds/converter.gds."""
import argparse
import os

from kit import Canvas, RING_WIDTH, db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PORTS = ["VDD", "VSS", "EN", "VREF", "X", "XS", "PG", "IREF", "REL"]


def schematic_devices(path):
    """{name: (model, nets, sizes in um)} of every device of the converter, read from its schematic."""
    devices, inside = {}, False
    for line in open(path).read().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "converter"
            if inside and fields[2:] != PORTS:
                raise SystemExit(f"converter.py: the schematic's ports are {' '.join(fields[2:])}, the drawing has {' '.join(PORTS)}")
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            if not fields[0].upper().startswith("X"):
                raise SystemExit(f"converter.py: {fields[0]} is no kit device, and LVS refuses ideal elements")
            words = [word for word in fields[1:] if "=" not in word]
            sizes = {key: float(value[:-1]) if value.endswith("u") else float(value) * (1e6 if key in "wl" else 1)
                     for key, value in (word.split("=") for word in fields if "=" in word)}
            if sizes.get("m", 1) != 1:
                raise SystemExit(f"converter.py: {fields[0]} has m={sizes['m']:g}, and the drawing places one device per line")
            devices[fields[0].upper()] = (words[-1], words[:-1], sizes)
    return devices


# sizes, counts and nets, from design/converter.spice
DEVICES = schematic_devices(os.path.join(ROOT, "design", "converter.spice"))

# layout choices
MATCHED_FINGERS = 2     # each device of a matched row, in equal fingers that LVS adds back up
DUMMIES = 1             # at each end of a matched row
GAP = 0.7               # between devices in a row, which keeps their pSD 0.34 um apart
PITCH = 0.42            # of the Metal2 tracks beside each row and the Metal3 columns on the left
MARGIN = 0.6            # from the outermost devices and tracks to the rings
RING_GAP = 1.0          # from the NWell tie ring out to the substrate ring
CAP_TAB = 2.0           # the capacitor's top plate reaches this far right of its Metal5 for the contact
# The pass gate and the load mirror's gate take the tracks nearest their row and the columns
# nearest the rings, with a free one between them and the rest, because their coupling to
# nets that stay put when VDD moves reaches IREF on a supply edge.
QUIET = ("GATE", "MIRROR", "CASP")

canvas = Canvas("converter")
layout, top = canvas.layout, canvas.top
box, ring, place, shapes_of, label = canvas.box, canvas.ring, canvas.place, canvas.shapes_of, canvas.label


def kind(name):
    """pmos or nmos, after checking that the body sits on the supply that its ring gives it."""
    model, nets, _ = DEVICES[name]
    found = {"sg13_lv_pmos": ("pmos", "VDD"), "sg13_lv_nmos": ("nmos", "VSS")}.get(model)
    if not found or nets[3] != found[1]:
        raise SystemExit(f"converter.py: {name} must be an sg13_lv MOS with its body on the ring's supply, it is {model} on {nets[3]}")
    return found[0]


def unit(names, w, l, strips, gates):
    return {"devices": names, "kind": kind(names[0]), "w": w, "l": l, "strips": strips, "gates": gates}


def single(name):
    drain, gate, source, _ = DEVICES[name][1]
    return [unit([name], DEVICES[name][2]["w"], DEVICES[name][2]["l"], [source, drain], [gate])]


def matched(first, second):
    """The two devices in equal fingers, ABBA with dummies at the ends, each device with one finger of each orientation."""
    sizes = [DEVICES[name][2] for name in (first, second)]
    if sizes[0]["w"] != sizes[1]["w"] or sizes[0]["l"] != sizes[1]["l"] or kind(first) != kind(second):
        raise SystemExit(f"converter.py: {first} and {second} share one row of fingers, so they must be of one kind and size")
    w, l = sizes[0]["w"] / MATCHED_FINGERS, sizes[0]["l"]
    if abs(w * 100 - round(w * 100)) > 1e-6 or w < 0.3:
        raise SystemExit(f"converter.py: {first} in {MATCHED_FINGERS} fingers gives w={w:g}u, off the 10 nm grid or under 0.3 um")
    supply = "VDD" if kind(first) == "pmos" else "VSS"
    dummy = dict(unit([first], w, l, [supply, supply], [supply]), devices=[])
    order = []
    for k in range(MATCHED_FINGERS):
        order += [first, second] if k % 2 == 0 else [second, first]
    fingers = []
    for k, name in enumerate(order):
        drain, gate, source, _ = DEVICES[name][1]
        fingers.append(unit([name], w, l, [source, drain] if k % 2 == 0 else [drain, source], [gate]))
    return [dummy] * DUMMIES + fingers + [dummy] * DUMMIES


def stack(*names):
    """Devices in series as one multi-finger PCell. The strips inside the chain stay unwired, so their nets must be private."""
    sizes = {(DEVICES[name][2]["w"], DEVICES[name][2]["l"]) for name in names}
    gates = {DEVICES[name][1][1] for name in names}
    if len(sizes) != 1 or len(gates) != 1 or len({kind(name) for name in names}) != 1:
        raise SystemExit(f"converter.py: the stack {' '.join(names)} must share one size, one gate and one kind")
    strips = [DEVICES[names[0]][1][2]]
    for name in names:
        drain, _, source, _ = DEVICES[name][1]
        if source != strips[-1]:
            raise SystemExit(f"converter.py: {name} does not continue the stack {' '.join(names)} at {strips[-1]}")
        strips.append(drain)
    for net in strips[1:-1]:
        users = [name for name, (_, nets, _) in DEVICES.items() if net in nets and name not in names]
        if users or net in PORTS:
            raise SystemExit(f"converter.py: {net} inside the stack {' '.join(names)} also reaches {' '.join(users) or 'a port'}")
    (w, l), = sizes
    return [unit(list(names), w, l, [strips[0]] + [None] * (len(names) - 1) + [strips[-1]], [gates.pop()] * len(names))]


# rows from the bottom, the NMOS rows first and the PMOS rows above them in one NWell
ROWS = [
    single("XKB") + single("XNC"),
    matched("XN1", "XN2") + single("XK1") + single("XK2") + single("XNB") + single("XNT"),
    stack("XB1", "XB2", "XB3", "XB4") + stack("XBN1", "XBN2", "XBN3", "XBN4") + single("XPB"),
    matched("XL1", "XL2") + single("XEN") + single("XCD"),
    single("XPK") + matched("XP", "XC") + single("XCK"),
]
DRAWN = {name for row in ROWS for one in row for name in one["devices"]} | {"XCC"}
if DRAWN != set(DEVICES):
    raise SystemExit(f"converter.py: the schematic has {' '.join(sorted(set(DEVICES) - DRAWN)) or 'nothing'} that the drawing lacks, "
                     f"and the drawing places {' '.join(sorted(DRAWN - set(DEVICES))) or 'nothing'} that the schematic lacks")
if any(len({one["kind"] for one in row}) != 1 for row in ROWS) or sorted(row[0]["kind"] for row in ROWS) != [row[0]["kind"] for row in ROWS]:
    raise SystemExit("converter.py: every row holds one kind of MOS, and the PMOS rows come last")


def cut(layer, x, y, size=0.19):
    """One via of minimum size without pads, since the wires that meet there enclose it."""
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stub(x, y1, y2):
    """A Metal1 strap along y, enclosing a Via1 at either end."""
    box("Metal1", x - 0.13, min(y1, y2) - 0.15, x + 0.13, max(y1, y2) + 0.15)


def line(metal, x1, y1, x2, y2):
    """A minimum wire along x or y, carried past both ends far enough to end-cap a via there."""
    if y1 == y2:
        box(metal, min(x1, x2) - 0.15, y1 - 0.1, max(x1, x2) + 0.15, y1 + 0.1)
    else:
        box(metal, x1 - 0.1, min(y1, y2) - 0.15, x1 + 0.1, max(y1, y2) + 0.15)


CELLS = {}


def pcell(one):
    key = (one["kind"], one["w"], one["l"], len(one["gates"]))
    if key not in CELLS:
        ng = len(one["gates"])
        cell = canvas.pcell(one["kind"], w=f"{one['w'] * ng:.4g}u", l=f"{one['l']:.4g}u", ng=str(ng))
        CELLS[key] = cell, shapes_of(cell, "Activ")[0], shapes_of(cell, "Metal1"), shapes_of(cell, "GatPoly")
    return CELLS[key]


def height(row):
    return max(pcell(one)[1].height() for one in row)


def width(row):
    return sum(pcell(one)[1].width() for one in row) + GAP * (len(row) - 1)


def spaced(nets):
    """The nets in track order, the quiet ones first and a free track between them and the rest."""
    nets = list(nets)
    quiet = [net for net in nets if net in QUIET]
    rest = [net for net in nets if net not in QUIET]
    return quiet + [None] * bool(quiet and rest) + rest


def nets_of(row, side):
    """The tracks of a row's sources and drains (below) or of its gates (above), from the left."""
    found = []
    for one in row:
        for net in one["strips"] if side == "below" else one["gates"] * bool(one["devices"]):
            if net is not None and net not in found:
                found.append(net)
    return spaced(found)


def draw_row(row, base):
    """Places a row with its actives from y = base. Returns the pins {net: [(x, y)]} of its sources and drains and of its gates."""
    below, above = {}, {}
    x = 0.0
    for one in row:
        cell, active, strips, gates = pcell(one)
        move = db.DVector(x - active.left, base - active.bottom)
        place(cell, move.x, move.y)
        strips = [strip.moved(move) for strip in strips]
        ceiling = base + active.height()

        # gate contacts on the poly carried past the active's top
        bar_y = ceiling + 0.42
        for gate, net in zip((gate.moved(move) for gate in gates), one["gates"]):
            box("GatPoly", gate.left, gate.bottom, gate.right, ceiling + 0.6)
            count = int((gate.width() - 0.3) / 0.34) + 1
            first = gate.center().x - (count - 1) * 0.17
            for k in range(count):
                cut("Cont", first + k * 0.34, bar_y, 0.16)
            box("Metal1", first - 0.13, bar_y - 0.13, first + (count - 1) * 0.34 + 0.13, bar_y + 0.13)
            if not one["devices"]:
                # dummy: gate, source and drain on the supply
                for strip in strips:
                    box("Metal1", strip.left, strip.bottom, strip.right, bar_y + 0.13)
                    box("Metal1", min(strip.left, gate.left), bar_y - 0.13, max(strip.right, gate.right), bar_y + 0.13)
            else:
                above.setdefault(net, []).append((gate.center().x, bar_y))

        for strip, net in zip(strips, one["strips"]):
            if net is not None:
                below.setdefault(net, []).append((strip.center().x, strip.bottom))
            elif strip.area() < 0.09:
                # a bare strip inside a stack, grown for M1.d
                box("Metal1", strip.center().x - 0.13, strip.bottom - 0.2, strip.center().x + 0.13, strip.top)
        x += active.width() + GAP
    return below, above


def draw_cap(right, bottom):
    """Cc with its top plate's tab ending at x = right. Returns where each plate is reached on Metal4."""
    model, (plate_top, plate_bottom), sizes = DEVICES["XCC"]
    if model != "cap_cmim":
        raise SystemExit(f"converter.py: XCC is drawn as cap_cmim, the schematic has {model}")
    cell = canvas.pcell("cmim", w=f"{sizes['w']:.4g}u", l=f"{sizes['l']:.4g}u")
    metal5 = cell.dbbox()
    edge = right - CAP_TAB
    x0, y0 = edge - metal5.right, bottom - metal5.bottom
    place(cell, x0, y0)

    # bottom plate: a Metal5 tab on the right, low down
    y = y0 + 2.0
    box("Metal5", edge - 0.1, y - 0.5, edge + 1.3, y + 0.5)
    cut("Via4", edge + 0.8, y)
    reached = {plate_bottom: (edge + 0.8, y)}

    # top plate: a TopMetal1 tab on the right, high up, down to a Metal5 island clear of the plate
    y = y0 + sizes["l"] - 2.0
    x = right - 1.3
    box("TopMetal1", x0 + sizes["w"] - 1.0, y - 1.0, right, y + 1.0)
    box("Metal5", edge + 0.6, y - 0.7, right - 0.3, y + 0.7)
    cut("TopVia1", x, y, 0.42)
    cut("Via4", x, y)
    reached[plate_top] = (x, y)
    return reached


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "converter.gds"))
    args = parser.parse_args()

    # Each row has the tracks of its sources and drains below it and of its gates above it, on Metal2.
    tracks, well, gates_above, y = [], None, {}, MARGIN
    for r, row in enumerate(ROWS):
        if r:
            for net in nets_of(ROWS[r - 1], "above"):
                if net:
                    tracks.append((net, y, gates_above[net]))
                y += PITCH
            y += 0.1
        if row[0]["kind"] == "pmos" and well is None:
            well = y + 0.5
            y = well + RING_WIDTH + MARGIN
        below_nets = nets_of(row, "below")
        base = y + (len(below_nets) - 1) * PITCH + 0.35
        below, gates_above = draw_row(row, base)
        tracks += [(net, y + (len(below_nets) - 1 - k) * PITCH, below[net]) for k, net in enumerate(below_nets) if net]
        y = base + height(row) + 0.6
    for net in nets_of(ROWS[-1], "above"):
        if net:
            tracks.append((net, y, gates_above[net]))
        y += PITCH
    ceiling = y - PITCH + MARGIN
    widest = max(width(row) for row in ROWS)

    # NWell ties round the PMOS rows, and one substrate ring round everything
    n_ring = ring(-MARGIN, well + RING_WIDTH, widest + MARGIN, ceiling, well=True)
    out = RING_GAP + RING_WIDTH
    p_ring = ring(-MARGIN - out, 0.0, widest + MARGIN + out, ceiling + out)
    left, bottom, _, roof = p_ring["outline"]

    # Metal3 columns left of the rings for the ports, Cc's plates and every net on more than one track
    counts = {}
    for net, *_ in tracks:
        counts[net] = counts.get(net, 0) + 1
    columned = spaced(net for net in dict.fromkeys(PORTS + DEVICES["XCC"][1] + [net for net in counts if counts[net] > 1])
                      if net not in ("VDD", "VSS"))
    column_x = {net: left - 0.6 - k * PITCH for k, net in enumerate(columned) if net}
    cap_reach = draw_cap(min(column_x.values()) - 0.6, bottom)

    spans = {net: [] for net in column_x}
    for net, y, pins in tracks:
        for x, pin_y in pins:
            stub(x, pin_y, y)
            cut("Via1", x, y)
        if net in ("VDD", "VSS"):
            end = (n_ring if net == "VDD" else p_ring)["left"]
            cut("Via1", end, y)
        elif net in column_x:
            end = column_x[net]
            cut("Via2", end, y)
            spans[net].append(y)
        else:
            end = min(x for x, _ in pins)
        line("Metal2", end, y, max(x for x, _ in pins), y)
    for net, (x, y) in cap_reach.items():
        line("Metal4", x, y, column_x[net], y)
        cut("Via3", column_x[net], y)
        spans[net].append(y)

    # ports: the signals at the top of their columns, the supplies on their rings
    for net in column_x:
        if net in PORTS:
            spans[net].append(roof - 0.3)
            label("Metal3", net, column_x[net], roof - 0.3)
        line("Metal3", column_x[net], min(spans[net]), column_x[net], max(spans[net]))
    label("Metal1", "VDD", n_ring["left"], n_ring["top"])
    label("Metal1", "VSS", p_ring["left"], p_ring["top"])

    canvas.write(args.out)


if __name__ == "__main__":
    main()
