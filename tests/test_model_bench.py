import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def sweep_text(currents, vref=0.6):
    return "\n".join(f"word {word} vref_v {vref:.9e} iref_a {current:.9e}"
                     for word, current in enumerate(currents)) + "\n"


# ngspice failures in a log

@pytest.mark.parametrize("line", [
    "Error on line 1938 or its substitute:",
    "Error: incomplete or empty netlist",
    "tran: error: no such vector",
    "doAnalyses: TRAN:  Timestep too small; time = 2.5e-05, timestep = 1.25e-19: trouble with node",
    "run simulation(s) aborted",
])
def test_ngspice_failure_found(line):
    assert model.ngspice_failure(f"Circuit: * a deck\n{line}\nmore\n") == line


def test_deck_text_with_error_is_no_failure():
    text = ("Circuit: * tsubiasref trim: word chosen at 27 c and 1.2 v, then iref error at the ends\n"
            "chosen word 16: error 0.18 %, core min 1.3e-06 A\n"
            "load 0 at 1.14 V and 0 C: error 0.2 %, core min 1.2e-06 A\n"
            "iref_error_pct = 0.2\n")
    assert model.ngspice_failure(text) is None


# printed figures

def test_figures_known_answer():
    text = "Note: something\ncopy_ratio = 1.0032\noffset_v = -4.8e-04\ncopy_ratio = 0.998\n"
    figures = model.parse_figures(text, ["copy_ratio", "offset_v"])
    assert figures == {"copy_ratio": 0.998, "offset_v": -4.8e-4}


@pytest.mark.parametrize("text", [
    "copy_ratio = 1.0\n",
    "copy_ratio = 1.0\noffset_v = 4.8e-4x\n",
    "copy_ratio = 1.0\noffset_v = nan\n",
    "",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        model.parse_figures(text, ["copy_ratio", "offset_v"])


# sweep testbench output

def test_sweep_known_answer():
    currents = [200e-9 + word * 4e-9 for word in range(32)]
    text = "model sweep at 27 C\n" + sweep_text(currents) + "done\n"
    assert model.parse_sweep(text) == pytest.approx(currents, rel=1e-9)


def test_sweep_order_follows_the_word_not_the_line():
    currents = [200e-9 + word * 4e-9 for word in range(32)]
    lines = sweep_text(currents).splitlines()
    assert model.parse_sweep("\n".join(reversed(lines))) == pytest.approx(currents, rel=1e-9)


@pytest.mark.parametrize("change", ["drop", "repeat", "garble", "nan", "range"])
def test_sweep_missing_or_garbled_fail(change):
    lines = sweep_text([250e-9] * 32).splitlines()
    if change == "drop":
        lines = lines[:-1]
    elif change == "repeat":
        lines[5] = lines[4]
    elif change == "garble":
        lines[7] = "word 7 vref_v 0.6 iref_a"
    elif change == "nan":
        lines[9] = "word 9 vref_v 0.6 iref_a nan"
    else:
        lines[31] = "word 32 vref_v 0.6 iref_a 2.5e-07"
    with pytest.raises(MeasureError):
        model.parse_sweep("\n".join(lines))


# worst agreement

def test_worst_error_known_answer():
    reference = [100e-9, 200e-9, 300e-9]
    assert model.worst_error_pct(reference, {"icarus": [110e-9, 200e-9, 300e-9]}) == \
        pytest.approx((10.0, "icarus", 0))
    # a model at half or double the current is 50% or 100% off, whatever the sign
    assert model.worst_error_pct(reference, {"icarus": [100e-9, 100e-9, 300e-9]})[0] == pytest.approx(50.0)
    assert model.worst_error_pct(reference, {"icarus": [100e-9, 200e-9, 600e-9]})[0] == pytest.approx(100.0)
    assert model.worst_error_pct(reference, {"icarus": [100e-9, 200e-9, -300e-9]})[0] == pytest.approx(200.0)


def test_worst_error_picks_the_larger_in_both_orders():
    reference = [100e-9, 200e-9]
    one_pct = [101e-9, 200e-9]
    three_pct = [100e-9, 206e-9]
    assert model.worst_error_pct(reference, {"icarus": one_pct, "verilator": three_pct}) == \
        pytest.approx((3.0, "verilator", 1))
    assert model.worst_error_pct(reference, {"icarus": three_pct, "verilator": one_pct}) == \
        pytest.approx((3.0, "icarus", 1))
    assert model.worst_error_pct(reference, {"icarus": [97e-9, 201e-9]}) == pytest.approx((3.0, "icarus", 0))


@pytest.mark.parametrize("reference, values", [
    ([100e-9, 200e-9], [100e-9]),
    ([0.0, 200e-9], [0.0, 200e-9]),
    ([100e-9, 200e-9], [100e-9, math.nan]),
])
def test_worst_error_bad_input_fails(reference, values):
    with pytest.raises(MeasureError):
        model.worst_error_pct(reference, {"icarus": values})


def test_worst_error_without_models_fails():
    with pytest.raises(MeasureError):
        model.worst_error_pct([100e-9], {})


# parameter fits

def test_quadratic_known_answer():
    points = [(t, 0.6 + 2e-6 * (t - 27) - 3e-8 * (t - 27) ** 2) for t in range(0, 71, 5)]
    assert model.quadratic_about(points, 27.0) == pytest.approx([0.6, 2e-6, -3e-8], rel=1e-6)


def test_quadratic_needs_three_points():
    with pytest.raises(MeasureError):
        model.quadratic_about([(0, 1.0), (70, 2.0), (70, 2.1)], 27.0)


def test_slope_known_answer():
    assert model.slope([(1.14, 0.60), (1.2, 0.61), (1.32, 0.63)]) == pytest.approx(1 / 6, rel=1e-9)
    assert model.slope([(1.32, 0.59), (1.14, 0.62)]) == pytest.approx(-1 / 6, rel=1e-9)
    with pytest.raises(MeasureError):
        model.slope([(1.2, 0.6), (1.2, 0.61)])


def test_core_running():
    model.core_running([[0.0, 1.3e-6], [1.0, 1.2e-6]], 1)
    with pytest.raises(MeasureError):
        model.core_running([[0.0, 1.3e-6], [1.0, 0.2e-6]], 1)
    with pytest.raises(MeasureError):
        model.core_running([[0.0, 0.2e-6], [1.0, 1.3e-6]], 1)


def test_plain_testbench_takes_the_cells_from_signoff():
    deck = ("* title\n.include benches/probed.spice\n.include design/converter.spice\n"
            "Vsup SUP 0 {vdd}\n.end\n")
    assert model.plain_to_template(deck).splitlines() == [
        "* title", ".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST",
        ".include $ROOT/benches/probed.spice", "Vsup SUP 0 {vdd}", ".end"]


def test_parameters_must_all_be_measured(tmp_path):
    parameters = {name: 1.0 for name in model.PARAMETERS}
    model.write_parameters(tmp_path / "params.txt", parameters, "typ")
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert [line.split()[0] for line in lines[1:]] == model.PARAMETERS
    del parameters["copy_ratio"]
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "params.txt", parameters, "typ")
