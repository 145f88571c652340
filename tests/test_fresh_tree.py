"""The README's first command works on a tree as a fresh clone has it, with no build folder."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_make_sim_from_a_clean_tree(tmp_path):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    files = [name for name in listed.stdout.decode().split("\0") if name]
    assert "Makefile" in files
    tree = tmp_path / "tsubiasref"
    for name in files:
        source = ROOT / name
        if not source.is_file():
            continue
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(source.read_bytes())
        target.chmod(source.stat().st_mode)
    assert not (tree / "build").exists()

    result = subprocess.run(["make", "sim"], cwd=tree, capture_output=True, text=True, timeout=1200)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    for figure in ("vref_mv", "iref_na", "idd_ua"):
        assert f"{figure}=" in output, f"{figure} missing from make sim:\n{output}"
    assert "there is no file" not in output, output
