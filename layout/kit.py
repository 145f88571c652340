"""The kit's PCell library, the few drawing steps that every block's script uses, and the row placer of the MOS blocks."""
import math
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT_TECH, "python"), os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)

# The kit's library writes each preprocessed PCell module to a fixed name in the temp
# folder and removes it after loading, so two scripts that load it at once (parallel fault
# builds) removed each other's files. Each load gets a folder of its own.
import shutil  # noqa: E402
import tempfile  # noqa: E402

import klayout.db as db  # noqa: E402

_shared_temp = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _shared_temp

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]
RING_WIDTH = 1.0


class Canvas:
    """The top cell of one block, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def pcell(self, name, **params):
        """A device from the kit's library SG13_dev, parameters given as strings such as '2u'."""
        return self.layout.create_cell(name, "SG13_dev", params)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, metal, x1, y1, x2, y2, width):
        """A straight wire along x or y, carried 0.1 um past both ends to enclose the vias there."""
        half = width / 2
        if y1 == y2:
            self.box(metal, min(x1, x2) - 0.1, y1 - half, max(x1, x2) + 0.1, y1 + half)
        else:
            self.box(metal, x1 - half, min(y1, y2) - 0.1, x1 + half, max(y1, y2) + 0.1)

    def via(self, x, y, low, high):
        """Vias from Metal<low> up to Metal<high>, with a pad on every metal large enough for Mn.d."""
        for level in range(low, high + 1):
            self.box(METALS[level - 1], x - 0.19, y - 0.2, x + 0.19, y + 0.2)
            if level < high:
                self.box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def riser(self, x, y_from, low_from, y_to, low_to):
        self.via(x, y_from, low_from, 4)
        self.via(x, y_to, low_to, 4)
        self.wire("Metal4", x, y_from, x, y_to, 0.4)

    def ring(self, x1, y1, x2, y2, well=False):
        """A tie ring of RING_WIDTH around the box, P+ in the substrate or N+ in an NWell. Returns its centre lines.

        The contacts are spaced from the middle of each side, so the box is grown to whole
        hundredths of a um: a side of an odd number of 5 nm steps put every contact on it off
        the manufacturing grid.
        """
        def whole(length):
            return math.ceil(round(length * 100, 6)) / 100
        x2, y2 = x1 + whole(x2 - x1), y1 + whole(y2 - y1)
        w = RING_WIDTH
        outer = db.DBox(x1 - w, y1 - w, x2 + w, y2 + w)
        inner = db.DBox(x1, y1, x2, y2)

        def annulus(layer, grow):
            shape = db.Region(outer.enlarged(grow, grow).to_itype(self.layout.dbu)) - db.Region(inner.enlarged(-grow, -grow).to_itype(self.layout.dbu))
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

        annulus("Activ", 0)
        annulus("Metal1", -0.05)
        if well:
            self.box("NWell", outer.left - 0.5, outer.bottom - 0.5, outer.right + 0.5, outer.top + 0.5)
        else:
            annulus("pSD", 0.1)

        self.ring_contacts(x1, y1, x2, y2, w)
        return {"bottom": y1 - w / 2, "top": y2 + w / 2, "left": x1 - w / 2, "right": x2 + w / 2,
                "outline": (outer.left, outer.bottom, outer.right, outer.top)}

    def ring_contacts(self, x1, y1, x2, y2, w):
        """One row of contacts along the middle of a ring of width w around the box."""
        for sx1, sy1, sx2, sy2 in [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w), (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]:
            along_x = sx2 - sx1 > sy2 - sy1
            length = sx2 - sx1 if along_x else sy2 - sy1
            count = int((length - 0.4) / 0.5) + 1
            start = (length - (count - 1) * 0.5) / 2
            for i in range(count):
                cx = sx1 + start + i * 0.5 if along_x else (sx1 + sx2) / 2
                cy = (sy1 + sy2) / 2 if along_x else sy1 + start + i * 0.5
                self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def place(self, cell, x, y, rotation=0):
        """An instance of cell with its origin at (x, y), turned by rotation quarter turns."""
        trans = db.DTrans(rotation, False, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer):
        """Bounding boxes of a cell's merged shapes on one layer, from the left and then from the bottom."""
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))

    def label(self, metal, name, x, y):
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(name, x, y))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        bbox = self.top.dbbox()
        print(f"{path}: {bbox.width():.1f} by {bbox.height():.1f} um")


def read_devices(path, cell, ports):
    """{name: (model, nets, sizes in um)} of every device of one subcircuit, read from its schematic."""
    devices, inside = {}, False
    for line in open(path).read().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
            if inside and fields[2:] != ports:
                raise SystemExit(f"{cell}.py: the schematic's ports are {' '.join(fields[2:])}, the drawing has {' '.join(ports)}")
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            if not fields[0].upper().startswith("X"):
                raise SystemExit(f"{cell}.py: {fields[0]} is no kit device, and LVS refuses ideal elements")
            words = [word for word in fields[1:] if "=" not in word]
            sizes = {key: float(value[:-1]) if value.endswith("u") else float(value) * (1e6 if key in "wl" else 1)
                     for key, value in (word.split("=") for word in fields if "=" in word)}
            if sizes.get("m", 1) != 1:
                raise SystemExit(f"{cell}.py: {fields[0]} has m={sizes['m']:g}, and the drawing places one device per line")
            devices[fields[0].upper()] = (words[-1], words[:-1], sizes)
    return devices


class MosBlock(Canvas):
    """Rows of kit MOS from the bottom, the NMOS rows first and the PMOS rows above them in one NWell.

    Each row has the Metal2 tracks of its sources and drains below it and of its gates above
    it. Nets on more than one track, the ports and the capacitor plates get Metal3 columns
    left of the rings, and the capacitors stand left of the columns or over the rows.
    A PMOS whose body is one of wells stands in an NWell of its own, tied to that net and
    placed above the VDD well.
    """

    GAP = 0.7               # between devices in a row, which keeps their pSD 0.34 um apart
    PITCH = 0.42            # of the Metal2 tracks beside each row and the Metal3 columns on the left
    MARGIN = 0.6            # from the outermost devices and tracks to the rings
    RING_GAP = 1.0          # from the NWell tie ring out to the substrate ring
    WELL_GAP = 2.0          # between NWells on different nets, above NW.b1
    CAP_TAB = 2.0           # a capacitor's top plate reaches this far right of its Metal5 for the contact

    def __init__(self, name, ports, schematic, quiet=(), wells=()):
        super().__init__(name)
        self.name, self.ports, self.quiet, self.wells = name, ports, tuple(quiet), tuple(wells)
        self.devices = read_devices(schematic, name, ports)
        self.cells = {}
        self.placed = []    # (unit, active, gates) as drawn, for a script's own checks
        self.plates = {}    # each capacitor's outline as drawn

    def stop(self, message):
        raise SystemExit(f"{self.name}.py: {message}")

    # units of a row

    def kind(self, name):
        """pmos or nmos, after checking that the body sits on the supply that its ring gives it."""
        model, nets, _ = self.devices[name]
        found = {"sg13_lv_pmos": ("pmos", "VDD"), "sg13_lv_nmos": ("nmos", "VSS")}.get(model)
        if found and found[0] == "pmos" and nets[3] in self.wells:
            return "pmos"
        if not found or nets[3] != found[1]:
            self.stop(f"{name} must be an sg13_lv MOS with its body on the ring's supply, it is {model} on {nets[3]}")
        return found[0]

    def unit(self, names, w, l, strips, gates):
        return {"devices": names, "kind": self.kind(names[0]), "body": self.devices[names[0]][1][3],
                "w": w, "l": l, "strips": strips, "gates": gates}

    def single(self, name):
        drain, gate, source, _ = self.devices[name][1]
        return [self.unit([name], self.devices[name][2]["w"], self.devices[name][2]["l"], [source, drain], [gate])]

    def matched_size(self, first, second):
        """The W and L that two matched devices share, after checking that they are of one kind and size."""
        sizes = [self.devices[name][2] for name in (first, second)]
        if sizes[0]["w"] != sizes[1]["w"] or sizes[0]["l"] != sizes[1]["l"] or self.kind(first) != self.kind(second):
            self.stop(f"{first} and {second} are matched, so they must be of one kind and size")
        return sizes[0]["w"], sizes[0]["l"]

    def finger_width(self, name, w, count):
        """The width of each of count fingers of w, which the kit's PCell draws whole only on the 10 nm grid and from 0.3 um."""
        finger = w / count
        if abs(finger * 100 - round(finger * 100)) > 1e-6 or finger < 0.3:
            self.stop(f"{name} in fingers of w={finger:g}u is off the 10 nm grid or under 0.3 um")
        return finger

    def dummy(self, name, w, l):
        """A dummy beside the fingers of name, with gate, source and drain on its ring's supply, which LVS drops."""
        supply = "VDD" if self.kind(name) == "pmos" else "VSS"
        return dict(self.unit([name], w, l, [supply, supply], [supply]), devices=[])

    def fingers(self, order, w, l, dummies, dummy_l=None):
        """One finger of w for each name in order, each turned against the one before, with dummies at both ends.

        The dummies are the size of a finger unless dummy_l gives them a length of their own.
        """
        self.finger_width(order[0], w, 1)
        dummy = self.dummy(order[0], w, dummy_l or l)
        fingers = []
        for k, name in enumerate(order):
            drain, gate, source, _ = self.devices[name][1]
            fingers.append(self.unit([name], w, l, [source, drain] if k % 2 == 0 else [drain, source], [gate]))
        return [dummy] * dummies + fingers + [dummy] * dummies

    def stack(self, *names):
        """Devices in series as one multi-finger PCell. The strips inside the chain stay unwired, so their nets must be private."""
        sizes = {(self.devices[name][2]["w"], self.devices[name][2]["l"]) for name in names}
        gates = {self.devices[name][1][1] for name in names}
        if len(sizes) != 1 or len(gates) != 1 or len({(self.kind(name), self.devices[name][1][3]) for name in names}) != 1:
            self.stop(f"the stack {' '.join(names)} must share one size, one gate and one kind")
        strips = [self.devices[names[0]][1][2]]
        for name in names:
            drain, _, source, _ = self.devices[name][1]
            if source != strips[-1]:
                self.stop(f"{name} does not continue the stack {' '.join(names)} at {strips[-1]}")
            strips.append(drain)
        for net in strips[1:-1]:
            users = [name for name, (_, nets, _) in self.devices.items() if net in nets and name not in names]
            if users or net in self.ports:
                self.stop(f"{net} inside the stack {' '.join(names)} also reaches {' '.join(users) or 'a port'}")
        (w, l), = sizes
        return [self.unit(list(names), w, l, [strips[0]] + [None] * (len(names) - 1) + [strips[-1]], [gates.pop()] * len(names))]

    def check(self, rows, caps, beside=()):
        """Stops unless the rows and capacitors draw every device of the schematic and no other, one kind a row, PMOS last."""
        drawn = {name for row in list(rows) + list(beside) for one in row for name in one["devices"]} | set(caps)
        if drawn != set(self.devices):
            self.stop(f"the schematic has {' '.join(sorted(set(self.devices) - drawn)) or 'nothing'} that the drawing lacks, "
                      f"and the drawing places {' '.join(sorted(drawn - set(self.devices))) or 'nothing'} that the schematic lacks")
        if any(len({one["kind"] for one in row}) != 1 for row in rows) or sorted(row[0]["kind"] for row in rows) != [row[0]["kind"] for row in rows]:
            self.stop("every row holds one kind of MOS, and the PMOS rows come last")
        bodies = [row[0]["body"] for row in rows if row[0]["kind"] == "pmos"]
        runs = [body for k, body in enumerate(bodies) if k == 0 or body != bodies[k - 1]]
        if any(len({one["body"] for one in row}) != 1 for row in rows) or len(runs) != len(set(runs)) or "VDD" in runs[1:]:
            self.stop("every row holds one body, and the PMOS rows of each well stand together above those on VDD")
        if beside and (not bodies or any(one["kind"] != "nmos" for row in beside for one in row)):
            self.stop("the rows beside the NWell hold NMOS only, and there must be PMOS rows to stand beside")

    # small shapes

    def cut(self, layer, x, y, size=0.19):
        """One via of minimum size without pads, since the wires that meet there enclose it."""
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stub(self, x, y1, y2):
        """A Metal1 strap along y, enclosing a Via1 at either end."""
        self.box("Metal1", x - 0.13, min(y1, y2) - 0.15, x + 0.13, max(y1, y2) + 0.15)

    def line(self, metal, x1, y1, x2, y2):
        """A minimum wire along x or y, carried past both ends far enough to end-cap a via there."""
        if y1 == y2:
            self.box(metal, min(x1, x2) - 0.15, y1 - 0.1, max(x1, x2) + 0.15, y1 + 0.1)
        else:
            self.box(metal, x1 - 0.1, min(y1, y2) - 0.15, x1 + 0.1, max(y1, y2) + 0.15)

    # rows

    def mos(self, one):
        key = (one["kind"], one["w"], one["l"], len(one["gates"]))
        if key not in self.cells:
            ng = len(one["gates"])
            cell = self.pcell(one["kind"], w=f"{one['w'] * ng:.4g}u", l=f"{one['l']:.4g}u", ng=str(ng))
            self.cells[key] = cell, self.shapes_of(cell, "Activ")[0], self.shapes_of(cell, "Metal1"), self.shapes_of(cell, "GatPoly")
        return self.cells[key]

    def height(self, row):
        return max(self.mos(one)[1].height() for one in row)

    def width(self, row):
        return sum(self.mos(one)[1].width() for one in row) + self.GAP * (len(row) - 1)

    def spaced(self, nets):
        """The nets in track order, the quiet ones first and a free track between them and the rest."""
        nets = list(nets)
        quiet = [net for net in nets if net in self.quiet]
        rest = [net for net in nets if net not in self.quiet]
        return quiet + [None] * bool(quiet and rest) + rest

    def nets_of(self, row, side, skip=None):
        """The tracks of a row's sources and drains (below) or of its gates (above), from the left."""
        found = []
        for one in row:
            for net in one["strips"] if side == "below" else one["gates"] * bool(one["devices"]):
                if net is not None and net not in found and net != skip:
                    found.append(net)
        return self.spaced(found)

    def draw_row(self, row, base, x=0.0):
        """Places a row with its actives from y = base and x. Returns the pins {net: [(x, y)]} of its sources and drains and of its gates."""
        box, cut = self.box, self.cut
        below, above = {}, {}
        for one in row:
            cell, active, strips, gates = self.mos(one)
            move = db.DVector(x - active.left, base - active.bottom)
            self.place(cell, move.x, move.y)
            self.placed.append((one, active.moved(move), [gate.moved(move) for gate in gates]))
            strips = [strip.moved(move) for strip in strips]
            ceiling = base + active.height()

            # gate contacts on the poly carried past the active's top
            bar_y = ceiling + 0.42
            for gate, net in zip((gate.moved(move) for gate in gates), one["gates"]):
                box("GatPoly", gate.left, gate.bottom, gate.right, ceiling + 0.6)
                if gate.width() < 0.3:
                    # a pad, since a short gate cannot enclose its contact
                    box("GatPoly", gate.center().x - 0.15, bar_y - 0.15, gate.center().x + 0.15, bar_y + 0.15)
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
            x += active.width() + self.GAP
        return below, above

    def draw_cap(self, name, right, bottom, centre=None):
        """A cap_cmim with its top plate's tab ending at x = right, or its plates centred on x = centre. Returns where each plate is reached on Metal4."""
        box, cut = self.box, self.cut
        model, (plate_top, plate_bottom), sizes = self.devices[name]
        if model != "cap_cmim":
            self.stop(f"{name} is drawn as cap_cmim, the schematic has {model}")
        cell = self.pcell("cmim", w=f"{sizes['w']:.4g}u", l=f"{sizes['l']:.4g}u")
        metal5 = cell.dbbox()
        if centre is not None:
            right = centre + metal5.width() / 2 + self.CAP_TAB
        edge = right - self.CAP_TAB
        x0, y0 = edge - metal5.right, bottom - metal5.bottom
        self.place(cell, x0, y0)

        # bottom plate: a Metal5 tab on the right, low down
        y = y0 + 2.0
        box("Metal5", edge - 0.1, y - 0.5, edge + 1.3, y + 0.5)
        cut("Via4", edge + 0.8, y)
        reached = {plate_bottom: (edge + 0.8, y)}

        # top plate: a TopMetal1 tab on the right, high up, down to a Metal5 island clear of the plate;
        # the island starts 0.35 right of the plate's Metal5 (M5.e asks 0.24) and so holds the
        # whole TopVia1 with 0.14 to spare on its left (TV1.c asks 0.10)
        y = y0 + sizes["l"] - 2.0
        x = right - 1.3
        box("TopMetal1", x0 + sizes["w"] - 1.0, y - 1.0, right, y + 1.0)
        box("Metal5", edge + 0.35, y - 0.7, right - 0.3, y + 0.7)
        cut("TopVia1", x, y, 0.42)
        cut("Via4", x, y)
        reached[plate_top] = (x, y)
        self.plates[name] = db.DBox(x0 + metal5.left, y0 + metal5.bottom, right, y0 + metal5.top)
        return reached, x0 + metal5.left

    def draw(self, rows, caps=(), over=None, beside=(), straps=(), share=False, columns="outside"):
        """Draws the rows, their tracks, the rings, the columns and the capacitors, and labels the ports.

        With over, the capacitors lie over the rows, since their plates sit between Metal5 and
        TopMetal1 and the rows use no metal above Metal3 but the capacitors' own contacts.
        over=True puts them in the substrate ring's lower right corner, and a function of a
        capacitor's name gives the x of its centre once the rows are placed, on the bottom side
        of the ring.

        The other options make a block smaller. beside holds NMOS rows that stand left of the
        NWell, from the floor of the first PMOS row's well up, so the NWell ring goes round the
        PMOS rows alone and the substrate ring follows the NMOS rows. Their tracks keep a pitch
        from every track of another net there, since those run across them to the columns.
        In the first row inside the ring of a supply named in straps, the strips on that supply
        go straight down to the ring on Metal1 instead of taking a track. With share, a net on
        the top gate track of one row that also runs below the next row in the same ring takes
        one track for both. columns="ring" puts the Metal3 columns over the left side of the
        substrate ring and the dummies next to it.
        """
        self.check(rows, caps, beside)
        cut, line = self.cut, self.line
        pitch, margin = self.PITCH, self.MARGIN
        out = self.RING_GAP + RING_WIDTH
        shift = max(self.width(row) for row in beside) + out + margin if beside else 0.0

        # Each row has the tracks of its sources and drains below it and of its gates above it, on Metal2.
        tracks, wells, gates_above, y, band_floor = [], [], {}, margin, None
        for r, row in enumerate(rows):
            pmos = row[0]["kind"] == "pmos"
            above = self.nets_of(rows[r - 1], "above") if r else []
            for net in above:
                if net:
                    tracks.append((net, y, gates_above[net]))
                y += pitch
            if r:
                y += 0.1
            opens = pmos and (not wells or wells[-1][0] != row[0]["body"])
            if opens:
                if wells:
                    wells[-1][2] = y - 0.1 - pitch + margin
                    y = wells[-1][2] + RING_WIDTH + 0.5 + self.WELL_GAP
                else:
                    band_floor = y
                wells.append([row[0]["body"], y + 0.5, None])
                y = wells[-1][1] + RING_WIDTH + margin
            tie = row[0]["body"] if row[0]["body"] in straps and (opens or r == 0) else None
            below_nets = self.nets_of(row, "below", skip=tie)
            if share and above and not opens and above[-1] in below_nets:
                y -= pitch + 0.1
                below_nets = [net for net in below_nets if net != above[-1]] + [above[-1]]
            base = y + (len(below_nets) - 1) * pitch + 0.35
            below, gates_above = self.draw_row(row, base, shift if pmos else 0.0)
            for x, pin_y in below.pop(tie, []):
                # to the centre line of the ring under the row
                self.stub(x, pin_y, wells[-1][1] + RING_WIDTH / 2 if pmos else -RING_WIDTH / 2)
            tracks += [(net, y + (len(below_nets) - 1 - k) * pitch, below[net]) for k, net in enumerate(below_nets) if net]
            y = base + self.height(row) + 0.6
        for net in self.nets_of(rows[-1], "above"):
            if net:
                tracks.append((net, y, gates_above[net]))
            y += pitch
        ceiling = y - pitch + margin
        if wells:
            wells[-1][2] = ceiling
        widest = max(self.width(row) for row in rows)

        # rows beside the well, each track on the lowest level that is clear of the band's tracks of other nets
        taken = [(net, at) for net, at, _ in tracks if band_floor is not None and at > band_floor]

        def level(y, net):
            while True:
                near = [at for other, at in taken if other != net and abs(at - y) < pitch - 1e-6]
                if not near:
                    taken.append((net, y))
                    return y
                y = max(near) + pitch

        def gate_tracks(row, y):
            for net in self.nets_of(row, "above"):
                at = level(y, net)
                if net:
                    tracks.append((net, at, gates_above[net]))
                y = at + pitch
            return y

        y = band_floor
        for r, row in enumerate(beside):
            if r:
                y = gate_tracks(beside[r - 1], y) + 0.1
            levels = {}
            for net in reversed(self.nets_of(row, "below")):
                levels[net] = level(y, net)
                y = levels[net] + pitch
            base = y - pitch + 0.35
            below, gates_above = self.draw_row(row, base)
            tracks += [(net, at, below[net]) for net, at in levels.items() if net]
            y = base + self.height(row) + 0.6
        if beside:
            beside_ceiling = gate_tracks(beside[-1], y) - pitch + margin

        # NWell ties round the PMOS rows of each well, and one substrate ring round everything
        if beside:
            well_left, well_right = shift - margin, shift + max(self.width(row) for row in rows if row[0]["kind"] == "pmos") + margin
            nmos_right = max(self.width(row) for row in list(rows) + list(beside) if row[0]["kind"] == "nmos") + margin
            p_box = (-margin, 0.0, max(nmos_right, well_right + out), max(ceiling + out, beside_ceiling))
        else:
            well_left, well_right = -margin, widest + margin
            p_box = (-margin - out, 0.0, widest + margin + out, ceiling + out)
        rings = {net: self.ring(well_left, floor + RING_WIDTH, well_right, top, well=True) for net, floor, top in wells}
        p_ring = self.ring(*p_box)
        rings["VSS"] = p_ring
        left, bottom, right, roof = p_ring["outline"]

        # Metal3 columns left of the rings for the ports, the capacitor plates and every net on more than one track
        counts = {}
        for net, *_ in tracks:
            counts[net] = counts.get(net, 0) + 1
        plates = [net for name in caps for net in self.devices[name][1]]
        columned = self.spaced(net for net in dict.fromkeys(self.ports + plates + [net for net in counts if counts[net] > 1])
                               if net not in ("VDD", "VSS"))
        if columns == "ring":
            inner = left + 0.3 + (len(columned) - 1) * pitch
            column_x = {net: inner - k * pitch for k, net in enumerate(columned) if net}
            first = min(active.left for one, active, _ in self.placed if one["devices"])
            if inner + 0.1 > first:
                self.stop(f"the columns over the ring reach x = {inner + 0.1:.2f} um, over a device at {first:.2f} um; "
                          "give the rows more dummies at their left ends or draw the columns outside")
        else:
            column_x = {net: left - 0.6 - k * pitch for k, net in enumerate(columned) if net}
        cap_right = right if over is True else min(column_x.values()) - 0.6
        cap_reach = {}
        for name in caps:
            if callable(over):
                reached, _ = self.draw_cap(name, None, bottom, centre=over(name))
            else:
                reached, cap_right = self.draw_cap(name, cap_right, bottom)
                cap_right -= 1.0
            cap_reach[name] = reached

        spans, tied, lines = {net: [] for net in column_x}, set(), []
        for net, y, pins in tracks:
            for x, pin_y in pins:
                self.stub(x, pin_y, y)
                cut("Via1", x, y)
            if net in ("VDD", "VSS"):
                if not rings[net]["bottom"] < y < rings[net]["top"]:
                    self.stop(f"a {net} track at y = {y:.2f} lies outside its ring")
                end = rings[net]["left"]
                cut("Via1", end, y)
            elif net in column_x:
                end = column_x[net]
                cut("Via2", end, y)
                spans[net].append(y)
            else:
                end = min(x for x, _ in pins)
            if net in self.wells and rings[net]["bottom"] < y < rings[net]["top"]:
                # the well's own ties, joined where the track crosses its ring
                end = min(end, rings[net]["left"])
                cut("Via1", rings[net]["left"], y)
                tied.add(net)
            line("Metal2", end, y, max(x for x, _ in pins), y)
            lines.append((net, y, end, max(x for x, _ in pins)))
        for k, (net, y, x1, x2) in enumerate(lines):
            for other, at, x3, x4 in lines[:k]:
                if other != net and abs(at - y) < pitch - 1e-6 and x1 < x4 + 0.6 and x3 < x2 + 0.6:
                    self.stop(f"the tracks of {net} and {other} at y = {y:.2f} and {at:.2f} um come too close")
        for net in set(rings) & set(self.wells) - tied:
            self.stop(f"no track of {net} crosses the ring of its own well")
        for reached in cap_reach.values():
            for net, (x, y) in reached.items():
                if net == "VSS":
                    # down to the substrate ring's corner on Metal4, clear of every track
                    line("Metal4", x, y, p_ring["left"], y)
                    line("Metal4", p_ring["left"], y, p_ring["left"], p_ring["bottom"])
                    self.via(p_ring["left"], p_ring["bottom"], 1, 4)
                    continue
                line("Metal4", x, y, column_x[net], y)
                cut("Via3", column_x[net], y)
                spans[net].append(y)

        # ports: the signals at the top of their columns, the supplies on their rings
        for net in column_x:
            if net in self.ports:
                spans[net].append(roof - 0.3)
                self.label("Metal3", net, column_x[net], roof - 0.3)
            line("Metal3", column_x[net], min(spans[net]), column_x[net], max(spans[net]))
        if "VDD" in rings:
            self.label("Metal1", "VDD", rings["VDD"]["left"], rings["VDD"]["top"])
        self.label("Metal1", "VSS", p_ring["left"], p_ring["top"])
