#!/usr/bin/env python3
"""Writes an ngspice script that names the MOS devices of one subcircuit by the nets they sit on.

An extracted block numbers its devices afresh and splits some of them into fingers, so a
testbench that reads operating points finds each device by its gate and channel nets. A role
NAME=GATE:NET:NET sets the ngspice list NAME to every MOS instance (in lower case) whose gate is
on GATE and whose drain and source are the two NETs, in either order.
"""
import argparse
import sys


def devices(path, subckt):
    """Fields of every MOS line of the subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in open(path).read().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == subckt.lower()
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append(line)
    found = []
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        if fields[0][0] in "Xx" and len(fields) == 6 and fields[5].lower().startswith("sg13_"):
            found.append(fields)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("script", help="the ngspice script to write")
    parser.add_argument("roles", nargs="+", metavar="NAME=GATE:NET:NET")
    args = parser.parse_args()

    mos = devices(args.netlist, args.subckt)
    lines = ["*ng_script"]
    for role in args.roles:
        name, nets = role.split("=")
        gate, *channel = nets.upper().split(":")
        found = [fields[0].lower() for fields in mos
                 if fields[2].upper() == gate and sorted((fields[1].upper(), fields[3].upper())) == sorted(channel)]
        if not found:
            sys.exit(f"device_names.py: {args.subckt} in {args.netlist} has no MOS with its gate on {gate} "
                     f"and its channel between {' and '.join(channel)}")
        lines.append(f"set {name} = ( {' '.join(found)} )")
    with open(args.script, "w") as script:
        script.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
