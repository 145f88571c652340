"""Each testbench must print no figure when the core is off.

EN is tied low in a copy of the testbench (its source and any alter of it), which holds PG at VDD and leaves the
core with no current, and the row that the testbench feeds must then go unmeasured. The copy takes the drawn
core's GDS from build/gds, which `make gds` writes before the tests run.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

BENCHES = {
    "function": ("startup", ["--at", "vdd=1.2", "--at", "temp=27"]),
    # its one row is a mismatch row, which --samples 0 leaves out
    "vref": ("vref_mismatch", ["--at", "vdd=1.2", "--at", "temp=27", "--samples", "2"]),
    "trim_step": ("trim_step_settling", ["--at", "vdd=1.2", "--at", "temp=27"]),
    "drift": ("vref_drift", ["--at", "vdd=1.2"]),
    "trim": ("trim_span", []),
    "converter_loop": ("converter_phase_margin", ["--at", "vdd=1.2", "--at", "temp=27"]),
    "bandgap_loop": ("bandgap_phase_margin", ["--at", "vdd=1.2", "--at", "temp=27"]),
    "psrr": ("vref_psrr", []),
    "supply_step": ("iref_supply_step_peak", ["--at", "temp=27"]),
    "enable": ("wake_time", ["--at", "vdd=1.2", "--at", "temp=27"]),
}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_core_off_gives_no_figure(tmp_path, bench):
    row, options = BENCHES[bench]
    for folder in ("design", "benches", "signoff", "build/gds"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    deck = tmp_path / "benches" / f"{bench}.sp"
    text, count = re.subn(r"^[VB]en ENS 0 .*$", "Ven ENS 0 0", deck.read_text(), flags=re.M)
    assert count == 1, "the EN source line was not found"
    text = re.sub(r"^(\s*alter ven dc =) .*$", r"\1 0", text, flags=re.M)
    deck.write_text(text)
    result = subprocess.run(["signoff", "sim", "signoff/tsubiasref.toml", bench, "--corner", "typ",
                             "--samples", "0", "--out", "build/sim"] + options,
                            cwd=tmp_path, capture_output=True, text=True, timeout=900)
    rows = [line for line in result.stdout.splitlines() if line.startswith(f"row {row},")]
    assert rows, result.stdout + result.stderr
    assert all("not measured" in line for line in rows), "\n".join(rows)
    # the run itself went through: only the figure is missing, or the post found no table
    assert all("was printed" in line or "missing" in line for line in rows), "\n".join(rows)
