#!/usr/bin/env python3
"""Runs the shortest bench of each block once at each crossing of benches/crossings.toml.

Each run pins the crossing's own supply and temperature where the deck takes them. The verdict
line of every row that holds at all corners goes to doc/crossings.md, misses and runs that
gave no figure included, and the script exits non-zero if there was any.
"""
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
WORK = Path("build") / "crossings"
TABLE = ROOT / "doc" / "crossings.md"
BENCHES = ("function", "enable", "bandgap_loop", "converter_loop", "trim", "trim_step")
VERDICT = re.compile(r"^row (\w+), (met|missed|not measured)(?: on the [\w ]+?)?: (.*)$")


def load(path):
    """Rows, benches, corners and drawn cells of a configuration and the ones it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    specs, benches, drawn = [], [], []
    if "include" in data:
        specs, benches, _, drawn = load(data["include"])
    drawn += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    return specs + data.get("spec", []), benches + data.get("bench", []), data.get("corner", []), drawn


def decks_of(benches):
    """The deck of every bench that the crossings run. Command benches (the model) have none and are not run."""
    decks = {bench["name"]: bench["deck"] for bench in benches if "deck" in bench}
    missing = [name for name in BENCHES if name not in decks]
    if missing:
        raise SystemExit(f"crossings.py: {CONFIG} has no deck for {' '.join(missing)}")
    return decks


def blocks(drawn, cells):
    """How the table's header names the blocks: extracted from their layout or as schematics."""
    names = {"bandgap_core": "bandgap core", "bandgap_amplifier": "bandgap OTA", "startup": "start-up",
             "converter": "converter", "trim_resistor": "trim resistor"}

    def listed(group):
        words = [names.get(cell, cell) for cell in group]
        return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]

    extracted = [cell for cell in cells if cell in drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    if not schematic:
        return f"with every block ({listed(extracted)}) extracted from its layout"
    if not extracted:
        return "with every block as its schematic"
    return f"with the {listed(extracted)} extracted from their layout and the {listed(schematic)} as schematics"


def rows_for(specs, bench):
    # Rows tied to named corners or to mismatch samples do not apply at a crossing.
    return [spec["name"] for spec in specs
            if spec["figure"].split(".")[0] == bench
            and not spec.get("stretch") and "corners" not in spec and "samples" not in spec]


def run(bench, deck, corner):
    out = WORK / f"{bench}_{corner['name']}"
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner["name"],
               "--samples", "0", "--out", str(out)]
    # signoff refuses --at on a deck without {vdd}, such as the trim search, which sets its own.
    if "{vdd}" in (ROOT / deck).read_text():
        command += ["--at", f"vdd={corner['vdd']}", "--at", f"temp={corner['temp']}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "crossings.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    verdicts = {}
    for line in result.stdout.splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = (match.group(2), match.group(3))
    failure = None
    if result.returncode != 0 and not verdicts:
        lines = (result.stdout + result.stderr).strip().splitlines()
        failure = lines[-1] if lines else f"signoff exited with {result.returncode}"
    return verdicts, failure


def figure(verdict, text):
    if verdict == "not measured":
        return "not measured"
    value = text.split(" (")[0]
    return value if verdict == "met" else f"**{value}, missed**"


def version(path):
    blob = subprocess.run(["git", "hash-object", path], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", path], cwd=ROOT).returncode != 0
    tracked = subprocess.run(["git", "ls-files", "--error-unmatch", path], cwd=ROOT,
                             capture_output=True).returncode == 0
    state = "changed since the last commit" if changed else "as committed"
    return blob[:10], state if tracked else "not committed yet"


def wrapped(text, width=90):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def main():
    specs, benches, corners, drawn = load(CONFIG)
    decks = decks_of(benches)
    cells = tomllib.loads((ROOT / "signoff" / "tsubiasref.toml").read_text())["library"]["cells"]
    jobs = [(bench, corner) for bench in BENCHES for corner in corners]
    with ThreadPoolExecutor(max_workers=3) as pool:
        outcomes = pool.map(lambda job: run(job[0], decks[job[0]], job[1]), jobs)
        results = {(bench, corner["name"]): outcome for (bench, corner), outcome in zip(jobs, outcomes)}

    names = [corner["name"] for corner in corners]
    lines = [
        "# Crossings",
        "",
        *wrapped("Generated by `make crossings` (benches/crossings.py), which runs the shortest bench of each block "
                 f"once at each crossing of benches/crossings.toml, {blocks(drawn, cells)}, at the crossing's own "
                 "supply and temperature. Do not edit by hand."),
        "",
        "The sign-off corners pair slow MOS with the cold end and low supply, and fast MOS with",
        "the hot end and high supply, each with the passives and bipolars of the same side. The",
        "crossings below take the other ends with each process, and set the passives and",
        "bipolars against typical MOS.",
        "",
        "| Crossing | MOS | Passives and bipolars | Supply (V) | Temperature (C) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        cells = [corner["name"], corner["process"], corner.get("res", "typical"), corner["vdd"], corner["temp"]]
        lines.append("| " + " | ".join(str(cell) for cell in cells) + " |")
    lines += ["", "## Results", "",
              "Rows that hold at every corner are listed, and rows tied to typical alone and the",
              "mismatch rows are left out. The trim bench chooses its word at 27 C and 1.2 V and then",
              "runs its own supply and temperature ends, so only the process and the passives of a",
              "crossing reach it.", "",
              "| Row | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    problems = []
    for bench in BENCHES:
        for row in rows_for(specs, bench):
            cells = []
            for corner in corners:
                verdicts, failure = results[(bench, corner["name"])]
                if row in verdicts:
                    verdict, text = verdicts[row]
                    cells.append(figure(verdict, text))
                    if verdict != "met":
                        problems.append(f"- {row} at {corner['name']}: {verdict}, {text}")
                else:
                    cells.append("run failed")
                    reason = failure or "no verdict line"
                    problems.append(f"- {row} at {corner['name']}: the {bench} run failed, {reason}")
            lines.append(f"| {row} ({bench}) | " + " | ".join(cells) + " |")
    lines += ["", "## Misses and failed runs", ""]
    lines += problems or ["Every row was met at every crossing."]
    lines += ["", "## Versions", "",
              "The runs used these files (git blob, first ten digits).", "",
              "| File | Blob | State |", "|---|---|---|"]
    paths = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "design").glob("*.spice"))
    paths += [decks[bench] for bench in BENCHES] + ["benches/measure.py", CONFIG, "signoff/tsubiasref.toml"]
    for path in paths:
        blob, state = version(path)
        lines.append(f"| {path} | {blob} | {state} |")
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
