"""The real-number model and its testbenches in Icarus Verilog and Verilator."""
import functools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_params_typ.txt"
BUILD = ROOT / "build" / "model"
SIMULATORS = list(model.SIMULATORS)
NUMBER = r"-?\d\.\d{9}e[-+]\d\d"


@functools.cache
def build(simulator, bench):
    folder = BUILD / simulator / bench
    folder.mkdir(parents=True, exist_ok=True)
    compile_command, run_command = model.simulator_commands(simulator, bench, ROOT, folder)
    assert shutil.which(compile_command[0]), f"{compile_command[0]} is not on PATH"
    result = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return run_command


def run(simulator, bench, *plusargs):
    command = build(simulator, bench) + list(plusargs)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


# the test input and the parameter files that `make model-params` generated for each corner
PARAMETER_FILES = [TYPICAL] + sorted((ROOT / "model").glob("tsubiasref_*.params"))


def test_every_corner_has_its_parameter_file():
    assert [path.name for path in PARAMETER_FILES[1:]] == [
        "tsubiasref_fast.params", "tsubiasref_slow.params", "tsubiasref_typ.params"]


@pytest.mark.parametrize("parameters", PARAMETER_FILES, ids=lambda path: path.name)
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_self_checking_testbench_passes(simulator, parameters):
    result = run(simulator, "tsubiasref_model_tb", f"+tsubiasref_params={parameters}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^model testbench passed, \d+ checks$", result.stdout, re.M), result.stdout


def sweep(simulator, *plusargs):
    result = run(simulator, "tsubiasref_sweep_tb", f"+tsubiasref_params={TYPICAL}", *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("word ")]
    assert len(lines) == 32, result.stdout
    table = {}
    for word, line in enumerate(lines):
        match = re.fullmatch(rf"word (\d+) vref_v ({NUMBER}) iref_a ({NUMBER})", line)
        assert match and int(match[1]) == word, line
        table[word] = (float(match[2]), float(match[3]))
    return table


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_sweep_at_typical(simulator):
    table = sweep(simulator)
    assert all(vref == pytest.approx(0.6022, rel=1e-9) for vref, _ in table.values())

    # 78 units for 00000, 62 units and the MSB switch for 10000
    assert table[0b00000][1] == pytest.approx((0.6022 + 0.0005) / (78 * 38700), rel=1e-6)
    assert table[0b10000][1] == pytest.approx((0.6022 + 0.0005) / (62 * 38700 + 600), rel=1e-6)
    assert table[0b11111][1] == pytest.approx((0.6022 + 0.0005) / (47 * 38700 + 5 * 600), rel=1e-6)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_sweep_at_70_c_and_1_32_v(simulator):
    table = sweep(simulator, "+temp_c=70", "+vdd=1.32")
    vref = 0.6022 + 2e-6 * 43 - 1.5e-7 * 43 ** 2 + 2e-4 * 0.12
    resistance = 62 * 38700 * (1 + 1.7e-4 * 43 + 4e-7 * 43 ** 2) + 600
    assert table[0b10000][0] == pytest.approx(vref, rel=1e-6)
    assert table[0b10000][1] == pytest.approx((vref + 0.0005) / resistance, rel=1e-6)


BAD_FILES = {
    "unknown name": (lambda lines: lines + ["vref_gain 1.0"], "unknown parameter vref_gain"),
    "garbled line": (lambda lines: [line.replace("unit_ohm 38700", "unit_ohm 38.7k") for line in lines],
                     "does not read as"),
    "value missing": (lambda lines: [line.replace("offset_v 0.0005", "offset_v") for line in lines],
                      "does not read as"),
    "name given twice": (lambda lines: lines + ["offset_v 0.001"], "gives offset_v again"),
    "required name absent": (lambda lines: [line for line in lines if not line.startswith("stop_us")],
                             "lacks parameter stop_us"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_bad_parameter_file_fails(tmp_path, simulator, case):
    change, message = BAD_FILES[case]
    lines = TYPICAL.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    result = run(simulator, "tsubiasref_model_tb", f"+tsubiasref_params={path}")
    assert result.returncode != 0, result.stdout
    assert message in result.stdout + result.stderr
    assert "passed" not in result.stdout


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_missing_parameter_file_fails(tmp_path, simulator):
    result = run(simulator, "tsubiasref_model_tb", f"+tsubiasref_params={tmp_path / 'absent.txt'}")
    assert result.returncode != 0, result.stdout
    assert "cannot open parameter file" in result.stdout + result.stderr


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_missing_plusarg_fails(simulator):
    result = run(simulator, "tsubiasref_model_tb")
    assert result.returncode != 0, result.stdout
    assert "no parameter file" in result.stdout + result.stderr
