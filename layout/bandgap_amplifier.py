#!/usr/bin/env python3
"""Draws the bandgap OTA of design/bandgap_amplifier.spice with klayout.db into build/gds/bandgap_amplifier.gds."""
import argparse
import os

from kit import MosBlock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PORTS = ["VDD", "VSS", "VB", "VA", "PG"]

# layout choices
PAIR_FINGERS = 2        # each input device, in equal fingers that LVS adds back up
DUMMIES = 1             # at each end of a matched group
# Every device here is 12 to 30 um long, so dummies of a finger's full size would make
# the block about 40% wider. They keep the finger's width and the row's spacing, which is
# what the outer fingers see, at a short length.
DUMMY_L = 0.5           # um
# XM4's VDD strip goes straight down to the NWell ring. The pair's dummies keep their VSS track,
# which runs beside LOAD: without it LOAD lost 20 fF to VSS, and at the fast corner the loop
# bench's power-up no longer reached an operating point.
STRAPS = ["VDD"]

block = MosBlock("bandgap_amplifier", PORTS, os.path.join(ROOT, "design", "bandgap_amplifier.spice"))
DEVICES = block.devices


def side_by_side(first, second):
    """The two devices next to each other, turned against each other, with short dummies at the ends."""
    w, l = block.matched_size(first, second)
    return block.fingers([first, second], w, l, DUMMIES, DUMMY_L)


def pair(first, second):
    """The input pair as one multi-finger device, ABBA on a shared source, with short dummies at the ends.

    Each finger shares its drain with the next finger of the same device and its source
    with the next of the other, so the strips run drain, source, drain, source and so on.
    """
    w, l = block.matched_size(first, second)
    source = DEVICES[first][1][2]
    if DEVICES[second][1][2] != source:
        block.stop(f"{first} and {second} share their source strips, so they must have one source")
    order = []
    for k in range(PAIR_FINGERS):
        order += [first, second] if k % 2 == 0 else [second, first]
    strips = [DEVICES[order[0]][1][0]]
    for k, name in enumerate(order):
        strips.append(source if k % 2 == 0 else DEVICES[name][1][0])
    gates = [DEVICES[name][1][1] for name in order]
    finger = block.finger_width(first, w, PAIR_FINGERS)
    dummy = block.dummy(first, finger, DUMMY_L)
    return [dummy] * DUMMIES + [block.unit(order, finger, l, strips, gates)] + [dummy] * DUMMIES


# rows from the bottom: the input pair, then XM4 and the load mirror in the NWell
# The capacitor over the pair reaches into the NWell, so XM4 takes the row under its top edge
# and the load mirror stands above the plates.
ROWS = [
    pair("XM7", "XM8"),
    block.single("XM4"),
    side_by_side("XM9", "XM10"),
]
# the tail mirror, left of the NWell
BESIDE = [side_by_side("XM5", "XM6")]


def check_centroid(first, second):
    """Stops unless both devices have as many fingers and one centroid, taken from the gates as placed."""
    found = {}
    for name in (first, second):
        gates = [gate for one, _, unit_gates in block.placed for owner, gate in zip(one["devices"], unit_gates) if owner == name]
        found[name] = (len(gates), sum(gate.center().x * gate.area() for gate in gates) / sum(gate.area() for gate in gates),
                       sum(gate.center().y * gate.area() for gate in gates) / sum(gate.area() for gate in gates))
    (count_1, x_1, y_1), (count_2, x_2, y_2) = found.values()
    if count_1 != count_2 or abs(x_1 - x_2) > 0.001 or abs(y_1 - y_2) > 0.001:
        block.stop(f"the input pair lost its common centroid: {first} has {count_1} fingers about ({x_1:.3f}, {y_1:.3f}) um, "
                   f"{second} has {count_2} about ({x_2:.3f}, {y_2:.3f}) um")


def over_pair(name):
    """The capacitor centred on the pair's last source strip, between a finger of each device.

    Metal over a gate can shift its threshold, so the plates cover the same length of one
    finger of each device, on the source side of both.
    """
    _, _, gates = next(entry for entry in block.placed if len(set(entry[0]["devices"])) > 1)
    half = DEVICES[name][2]["w"] / 2 + 0.6
    if half > gates[-1].width():
        block.stop(f"{name} is wider than two pair fingers, so it would cover more of one device than of the other")
    return (gates[-2].right + gates[-1].left) / 2


def check_cover(name, first, second):
    """Stops when the capacitor lies over a gate of any device but the input pair."""
    covered = {owner for one, _, gates in block.placed for owner, gate in zip(one["devices"], gates) if gate.overlaps(block.plates[name])}
    if covered - {first, second}:
        block.stop(f"{name} lies over {' '.join(sorted(covered - {first, second}))}, which would shift their thresholds")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "bandgap_amplifier.gds"))
    args = parser.parse_args()

    block.draw(ROWS, caps=["XCA"], over=over_pair, beside=BESIDE, straps=STRAPS, share=True, columns="ring")
    check_centroid("XM7", "XM8")
    check_cover("XCA", "XM7", "XM8")
    block.write(args.out)


if __name__ == "__main__":
    main()
