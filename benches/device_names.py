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
    """Fields of every MOS line of the subcircuit, continuation lines joined, or None if the file lacks it."""
    lines, inside, found_subckt = [], False, False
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
            found_subckt = found_subckt or inside
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append(line)
    if not found_subckt:
        return None
    found = []
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        if fields[0][0] in "Xx" and len(fields) == 6 and fields[5].lower().startswith("sg13_"):
            found.append(fields)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", help="files to search, with colons between them; the first that holds the subcircuit is read")
    parser.add_argument("subckt")
    parser.add_argument("script", help="the ngspice script to write")
    parser.add_argument("roles", nargs="+", metavar="NAME=GATE:NET:NET")
    args = parser.parse_args()

    for netlist in args.netlists.split(":"):
        mos = devices(netlist, args.subckt)
        if mos is not None:
            break
    else:
        sys.exit(f"device_names.py: no subcircuit {args.subckt} in {args.netlists}")
    lines = ["*ng_script"]
    for role in args.roles:
        name, nets = role.split("=")
        gate, *channel = nets.upper().split(":")
        found = [fields[0].lower() for fields in mos
                 if fields[2].upper() == gate and sorted((fields[1].upper(), fields[3].upper())) == sorted(channel)]
        if not found:
            sys.exit(f"device_names.py: {args.subckt} in {netlist} has no MOS with its gate on {gate} "
                     f"and its channel between {' and '.join(channel)}")
        lines.append(f"set {name} = ( {' '.join(found)} )")
    with open(args.script, "w") as script:
        script.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
