#!/usr/bin/env python3
"""Draws the converter of design/converter.spice with klayout.db into build/gds/converter.gds."""
import argparse
import os

from kit import MosBlock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PORTS = ["VDD", "VSS", "EN", "VREF", "X", "XS", "PG", "IREF", "REL"]


# layout choices
MATCHED_FINGERS = 2     # each device of a matched row, in equal fingers that LVS adds back up
DUMMIES = 1             # at each end of a matched row
# The pass gate and the load mirror's gate take the tracks nearest their row and the columns
# nearest the rings, with a free one between them and the rest, because their coupling to
# nets that stay put when VDD moves reaches IREF on a supply edge.
QUIET = ("GATE", "MIRROR", "CASP")

block = MosBlock("converter", PORTS, os.path.join(ROOT, "design", "converter.spice"), quiet=QUIET)
DEVICES = block.devices
single, stack = block.single, block.stack


def matched(first, second):
    """The two devices in equal fingers, ABBA with dummies at the ends, each device with one finger of each orientation."""
    w, l = block.matched_size(first, second)
    order = []
    for k in range(MATCHED_FINGERS):
        order += [first, second] if k % 2 == 0 else [second, first]
    return block.fingers(order, w / MATCHED_FINGERS, l, DUMMIES)


# rows from the bottom, the NMOS rows first and the PMOS rows above them in one NWell
ROWS = [
    single("XKB") + single("XNC"),
    matched("XN1", "XN2") + single("XK1") + single("XK2") + single("XNB") + single("XNT"),
    stack("XB1", "XB2", "XB3", "XB4") + stack("XBN1", "XBN2", "XBN3", "XBN4") + single("XPB"),
    matched("XL1", "XL2") + single("XEN") + single("XCD"),
    single("XPK") + matched("XP", "XC") + single("XCK"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "converter.gds"))
    args = parser.parse_args()

    block.draw(ROWS, caps=["XCC"])
    block.write(args.out)


if __name__ == "__main__":
    main()
