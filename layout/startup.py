#!/usr/bin/env python3
"""Draws the start-up of design/startup.spice with klayout.db into build/gds/startup.gds."""
import argparse
import os

from kit import MosBlock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PORTS = ["VDD", "VSS", "EN", "VREF", "PG", "REL"]


# layout choices
# PG takes the track nearest its rows and the column nearest the rings, with a free one
# between it and the rest. REL lags VDD on a supply edge, and with the two side by side PG
# had 18 fF to REL.
QUIET = ("PG",)
# The detector's pull-up has its body on the switched supply, so it stands in a well of its own.
WELLS = ("ENV",)

block = MosBlock("startup", PORTS, os.path.join(ROOT, "design", "startup.spice"), quiet=QUIET, wells=WELLS)
single, stack = block.single, block.stack

# rows from the bottom, the NMOS first, then the PMOS on VDD and the detector's pull-up above them
ROWS = [
    single("XM20") + stack("XM19", "XM18"),
    single("XM12") + single("XM14") + single("XM13") + single("XR2") + single("XR3") + single("XEI") + single("XEI2"),
    single("XR1") + stack("XM16", "XM17") + single("XM15") + single("XSW") + single("XEP") + single("XEP2"),
    single("XM11"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "startup.gds"))
    args = parser.parse_args()

    block.draw(ROWS, caps=["XCR"], over=True)
    block.write(args.out)


if __name__ == "__main__":
    main()
