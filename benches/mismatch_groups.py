#!/usr/bin/env python3
"""Shares of VREF spread and drift under mismatch, by group of devices.

Each case is a copy of the project under build/mismatch_groups in which the devices
of some groups get mm_ok=0, run through the drift bench at typical and 1.2 V over
the fixed-seed samples. A longer run of the function bench on the project itself,
with the core extracted, follows. The tables go to doc/mismatch.md.
"""
import argparse
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "mismatch.md"

# group name, then (cell, instance pattern) pairs
GROUPS = {
    "bandgap OTA": [("bandgap_amplifier", r"X")],
    "core mirror": [("bandgap_core", r"XM")],
    "npn pair": [("bandgap_core", r"XQ")],
    "rhigh units": [("bandgap_core", r"XR")],
    "rest": [("startup", r"X"), ("converter", r"X"), ("trim_resistor", r"X")],
}
CELLS = ("bandgap_core", "bandgap_amplifier", "startup", "converter", "trim_resistor")
WHOLE_SAMPLES = 100
WHOLE_OUT = "build/core-mc100"


def instance_lines(text):
    lines = text.splitlines()
    return [index for index, line in enumerate(lines) if re.match(r"X\S+\s", line)]


def group_of(cell, name):
    found = [group for group, members in GROUPS.items()
             for member_cell, pattern in members if member_cell == cell and re.match(pattern, name)]
    if len(found) != 1:
        raise SystemExit(f"mismatch_groups: {cell} {name} is in {len(found)} groups, expected one")
    return found[0]


def switch_off(folder, groups_off):
    for cell in CELLS:
        path = folder / "design" / f"{cell}.spice"
        lines = path.read_text().splitlines()
        for index in instance_lines(path.read_text()):
            name = lines[index].split()[0]
            if group_of(cell, name) in groups_off:
                lines[index] += " mm_ok=0"
        path.write_text("\n".join(lines) + "\n")


def default_solver(folder):
    """The cases run the core's schematic, on which KLU loses operating points that the
    default solver finds, so the copy's configuration drops it."""
    config = folder / "signoff" / "tsubiasref.toml"
    text = config.read_text()
    changed = re.sub(r'^(options = ".*?) klu(.*")$', r"\1\2", text, flags=re.M)
    if changed == text:
        raise SystemExit("mismatch_groups: no klu option found in the copied configuration")
    config.write_text(changed)


def run_case(work, label, groups_off, samples, jobs):
    case = work / re.sub(r"\W+", "_", label).strip("_")
    if case.exists():
        shutil.rmtree(case)
    for folder in ("design", "benches", "signoff"):
        shutil.copytree(ROOT / folder, case / folder)
    switch_off(case, groups_off)
    default_solver(case)
    result = subprocess.run(["signoff", "sim", "signoff/tsubiasref.toml", "drift", "--corner", "typ",
                             "--samples", str(samples), "--at", "vdd=1.2", "-j", str(jobs), "--schematic",
                             "--out", "build/sim"],
                            cwd=case, capture_output=True, text=True)
    vref, drift = [], []
    for log in sorted((case / "build" / "sim" / "spec" / "drift").glob("*_sample_*/run.log")):
        text = log.read_text()
        vref_match = re.search(r"^vref_27_mv = (\S+)", text, flags=re.M)
        drift_match = re.search(r"^tc_ppm = (\S+)", text, flags=re.M)
        if vref_match and drift_match:
            vref.append(float(vref_match.group(1)))
            drift.append(float(drift_match.group(1)))
    if len(drift) < 2:
        raise SystemExit(f"mismatch_groups: {label} gave {len(drift)} of {samples} samples:\n"
                         f"{result.stdout}{result.stderr}")
    row = (label, len(drift), statistics.mean(vref), statistics.stdev(vref),
           statistics.mean(drift), statistics.stdev(drift))
    print(f"{label}: {len(drift)} of {samples} samples, VREF {row[2]:.1f} sigma {row[3]:.2f} mV, "
          f"drift {row[4]:.1f} sigma {row[5]:.1f} mean+3sigma {row[4] + 3 * row[5]:.1f} ppm/C", flush=True)
    return row


def whole_circuit_command(samples, jobs):
    return ["signoff", "sim", "signoff/tsubiasref.toml", "function", "--corner", "typ", "--at", "vdd=1.2",
            "--at", "temp=27", "--samples", str(samples), "--out", WHOLE_OUT, "-j", str(jobs)]


def run_whole_circuit(samples, jobs):
    """VREF of the function bench over the seeded samples, core extracted, as the own row reads it."""
    command = whole_circuit_command(samples, jobs)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    vref = []
    for log in sorted((ROOT / WHOLE_OUT / "spec" / "function").glob("*_sample_*/run.log")):
        match = re.search(r"^vref_mv = (\S+)", log.read_text(), flags=re.M)
        if match:
            vref.append(float(match.group(1)))
    if len(vref) < 2:
        raise SystemExit(f"mismatch_groups: the function bench gave {len(vref)} of {samples} samples:\n"
                         f"{result.stdout}{result.stderr}")
    mean, sigma = statistics.mean(vref), statistics.stdev(vref)
    print(f"function: {len(vref)} of {samples} samples, VREF {mean:.1f} sigma {sigma:.2f} mV", flush=True)
    return " ".join(command), len(vref), mean, sigma


def core_summary():
    core = (ROOT / "design" / "bandgap_core.spice").read_text()
    mirror = [line.split() for line in core.splitlines() if re.match(r"XM\S*\s", line)]
    npn = [line.split()[0] for line in core.splitlines() if re.match(r"XQ\S*\s", line)]
    unit = re.search(r"^\* units R1 .* (w=\S+ l=\S+)", core, flags=re.M).group(1)
    size = " ".join(field for field in mirror[0] if field.startswith(("w=", "l=")))
    q1 = sum(1 for name in npn if name.startswith("XQ1"))
    return (f"{len(mirror)} mirror PMOS instances of {size}, Q1:Q2 as {q1}:{len(npn) - q1} npn13G2 "
            f"instances, rhigh unit {unit}")


def write_table(rows, samples, command, whole):
    lines = [
        "# Bandgap mismatch by device group",
        "",
        f"Generated by `{command}` (benches/mismatch_groups.py). Do not edit by hand.",
        "",
        f"The drift bench runs at typical and 1.2 V over {samples} fixed-seed mismatch samples on",
        "copies of the design in which the devices of some groups have their mismatch switched",
        "off (mm_ok=0), with the core as its schematic and the default solver in place of KLU.",
        "VREF is read at 27 C, and the drift is the box method over 0 to 70 C.",
        "The seeds are the same in every case, but a device with mm_ok=0 draws no random number,",
        "so the devices after it in the netlist get other draws than in the all-vary case.",
        "Each row is therefore its own estimate, with a sigma known to about 15%, and the shares",
        "add up only roughly in quadrature.",
        "",
        f"Core as measured: {core_summary()}.",
        "",
        "| Group | Devices |",
        "|---|---|",
        "| bandgap OTA | every device of bandgap_amplifier |",
        "| core mirror | the mirror PMOS of bandgap_core (M1 to M3) |",
        "| npn pair | Q1 and Q2 of bandgap_core |",
        "| rhigh units | R1 to R4 of bandgap_core |",
        "| rest | startup, converter and trim_resistor |",
        "",
        "| Case | Samples run | VREF mean (mV) | VREF sigma (mV) | drift mean (ppm/C) "
        "| drift sigma (ppm/C) | drift mean + 3 sigma (ppm/C) |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, count, vref_mean, vref_sigma, drift_mean, drift_sigma in rows:
        lines.append(f"| {label} | {count} | {vref_mean:.1f} | {vref_sigma:.2f} | {drift_mean:.1f} | "
                     f"{drift_sigma:.1f} | {drift_mean + 3 * drift_sigma:.1f} |")
    whole_command, whole_count, whole_mean, whole_sigma = whole
    lines += [
        "",
        "## Whole circuit with the core extracted",
        "",
        "The function bench runs the whole circuit with the core extracted from its layout, as the",
        "own row on VREF under mismatch reads it (582 to 618 mV for the mean minus and plus 3 sigma),",
        f"over more samples than that row's 30. It was run as `{whole_command}`.",
        "",
        "| Samples run | VREF mean (mV) | VREF sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |",
        "|---|---|---|---|---|",
        f"| {whole_count} | {whole_mean:.1f} | {whole_sigma:.2f} | {whole_mean - 3 * whole_sigma:.1f} | "
        f"{whole_mean + 3 * whole_sigma:.1f} |",
    ]
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "mismatch_groups")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", action="store_true", help="leave out the cases with one group off")
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    names = list(GROUPS)
    cases = [("all vary", [])]
    cases += [(f"only {name}", [other for other in names if other != name]) for name in names]
    if not args.only:
        cases += [(f"all except {name}", [name]) for name in names]
    cases.append(("none vary", names))

    rows = [run_case(work, label, off, args.samples, args.jobs) for label, off in cases]
    whole = run_whole_circuit(WHOLE_SAMPLES, args.jobs)
    write_table(rows, args.samples, "make mismatch-table", whole)

    # A case with a failed sample keeps its row, but the run fails.
    short = [row[0] for row in rows if row[1] != args.samples]
    if whole[1] != WHOLE_SAMPLES:
        short.append("whole circuit")
    if short:
        raise SystemExit(f"mismatch_groups: samples failed in: {', '.join(short)}")


if __name__ == "__main__":
    main()
