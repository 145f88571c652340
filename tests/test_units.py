import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import units  # noqa: E402


def test_string_of_three_units():
    lines = units.expand("R3 A B VSS 3 rhigh w=0.5e-6 l=12e-6 wire=0.5f")
    assert lines[:3] == [
        "XR3_1 A R3_1 VSS rhigh w=0.5e-6 l=12e-6 b=0 m=1",
        "XR3_2 R3_1 R3_2 VSS rhigh w=0.5e-6 l=12e-6 b=0 m=1",
        "XR3_3 R3_2 B VSS rhigh w=0.5e-6 l=12e-6 b=0 m=1",
    ]
    assert lines[3:] == ["Cw_R3_1 R3_1 VSS 0.5f", "Cw_R3_2 R3_2 VSS 0.5f"]


def test_rewrite_replaces_an_old_block_and_keeps_the_rest():
    source = "\n".join([".subckt foo A B VSS", "* units R A B VSS 2 rppd w=1u l=2u",
                        units.BEGIN, "XR_1 old", units.END, "C1 A VSS 1f", ".ends"]) + "\n"
    result = units.rewrite(source)
    assert "XR_1 old" not in result
    assert result.count(units.BEGIN) == 1
    assert "XR_2 R_1 B VSS rppd w=1u l=2u b=0 m=1" in result
    assert result.endswith("C1 A VSS 1f\n.ends\n")
    assert units.rewrite(result) == result


@pytest.mark.parametrize("text", ["R A B VSS 0 rppd", "R A B VSS two rppd", "R A B VSS 2 rppd m=2",
                                  "R A B VSS 2 rppd w", "R A B"])
def test_bad_directives_are_refused(text):
    with pytest.raises(units.DirectiveError):
        units.expand(text)


def test_missing_end_marker_is_refused():
    with pytest.raises(units.DirectiveError):
        units.rewrite("* units R A B VSS 2 rppd\n" + units.BEGIN + "\nXR_1 x\n")


def test_design_files_are_up_to_date():
    files = sorted(str(path) for path in (ROOT / "design").glob("*.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "design" / "units.py"), "--check"] + files,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
