"""The kit's PCell library and the few drawing steps that every block's script uses."""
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
