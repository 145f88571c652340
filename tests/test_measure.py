import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
MEASURE = [sys.executable, str(ROOT / "benches" / "measure.py")]


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_ideal_loop(directory, label, gain, frequencies):
    """Probe tables of a loop whose forward side draws no current."""
    voltage_rows, current_rows = [], []
    for frequency in frequencies:
        t = gain(frequency)
        forward = 1 / (1 + t)
        back = -t / (1 + t)
        voltage_rows.append([frequency, forward.real, forward.imag, back.real, back.imag])
        current_rows.append([frequency, 1.0, 0.0])
    write_table(directory / f"loop_{label}_v.txt", ["frequency", "a", "a", "b", "b"], voltage_rows)
    write_table(directory / f"loop_{label}_i.txt", ["frequency", "i", "i"], current_rows)


def sweep(start=10.0, stop=1e9, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def two_pole(dc_gain, pole1, pole2):
    return lambda f: dc_gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def exact_margin(gain, low=1.0, high=1e10):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low))), low


def run_loop(directory, labels):
    return subprocess.run(MEASURE + ["--dir", str(directory), "loop", "--prefix", "loop",
                                     "--labels", labels], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values.setdefault(name, []).append(float(value))
    return values


# Loop gain and phase margin

def test_margin_of_a_simulated_two_pole_loop(tmp_path):
    # gm1 Rm gm2 (Rb || Rin) with the values in the case deck
    rb_rin = 1 / (1 / 10e3 + 1 / 100e3)
    def gain(f):
        w = 2j * math.pi * f
        return (1e-3 * 100e3 / (1 + w * 100e3 * 1e-9)) * 1e-3 * rb_rin / (1 + w * rb_rin * 10e-12)
    expected_margin, expected_unity = exact_margin(gain)

    subprocess.run(["ngspice", "-b", str(CASES / "loop_two_pole.sp")], cwd=tmp_path,
                   capture_output=True, check=True)
    result = run_loop(tmp_path, "case")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_deg"][0] == pytest.approx(expected_margin, abs=0.3)
    assert values["ugf_khz_case"][0] == pytest.approx(expected_unity / 1e3, rel=0.01)


def test_margin_of_known_two_pole_loops(tmp_path):
    for label, gain in {"a": two_pole(1000, 1e3, 1e6), "b": two_pole(2000, 1e3, 1e6)}.items():
        write_ideal_loop(tmp_path, label, gain, sweep())
    result = run_loop(tmp_path, "a,b")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for k, gain in enumerate([two_pole(1000, 1e3, 1e6), two_pole(2000, 1e3, 1e6)]):
        margin, unity = exact_margin(gain)
        assert values["pm_deg"][k] == pytest.approx(margin, abs=0.3)
    # a factor of two in gain moves the margin by far more than the tolerance
    assert values["pm_deg"][0] - values["pm_deg"][1] > 10


def crossing_loop(roots, phases_deg):
    """|T| crosses one exactly at the decades in roots, with the phase linear between them."""
    def gain(f):
        x = math.log10(f)
        log_magnitude = -0.5 * (x - roots[0]) * (x - roots[1]) * (x - roots[2])
        if x <= roots[0]:
            phase = phases_deg[0]
        elif x >= roots[2]:
            phase = phases_deg[2]
        else:
            k = 0 if x < roots[1] else 1
            share = (x - roots[k]) / (roots[k + 1] - roots[k])
            phase = phases_deg[k] + share * (phases_deg[k + 1] - phases_deg[k])
        return 10 ** log_magnitude * cmath.exp(1j * math.radians(phase))
    return gain


@pytest.mark.parametrize("phases, worst", [((-150, -130, -120), 30), ((-120, -130, -150), 30)])
def test_worst_of_several_crossings_in_either_order(phases, worst):
    # low-frequency phase is forced near zero so the loop counts as negative
    roots = (4.0, 5.0, 6.0)
    shaped = crossing_loop(roots, phases)
    gain = lambda f: shaped(f) if f > 10 ** 3 else 10 ** (-0.5 * math.prod(3 - r for r in roots))
    frequencies = sweep(start=1e3 - 1, stop=1e8, per_decade=200)
    margin, frequency = measure.phase_margin(frequencies, [gain(f) for f in frequencies])
    assert margin == pytest.approx(worst, abs=0.3)
    expected_at = 1e4 if phases[0] == -150 else 1e6
    assert frequency == pytest.approx(expected_at, rel=0.01)


def test_phase_wrapped_past_180_is_an_error():
    # phase climbs from 0 to +200 deg by the crossing at 1 MHz, which would read as 380 deg
    def gain(f):
        x = math.log10(f)
        magnitude = 1000 if x <= 3 else 1000 * 10 ** (3 - x)
        phase = 0 if x <= 3 else 200 * (x - 3) / 3
        return magnitude * cmath.exp(1j * math.radians(phase))
    frequencies = sweep(stop=1e8)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.phase_margin(frequencies, [gain(f) for f in frequencies])


def test_swapped_sign_is_an_error(tmp_path):
    write_ideal_loop(tmp_path, "neg", lambda f: -two_pole(1000, 1e3, 1e6)(f), sweep())
    result = run_loop(tmp_path, "neg")
    assert result.returncode == 1
    assert "positive feedback" in result.stderr


def test_dead_loop_is_an_error(tmp_path):
    write_ideal_loop(tmp_path, "dead", two_pole(0.5, 1e3, 1e6), sweep())
    result = run_loop(tmp_path, "dead")
    assert result.returncode == 1
    assert "not above one" in result.stderr


def test_loop_without_crossing_is_an_error(tmp_path):
    write_ideal_loop(tmp_path, "flat", two_pole(1e6, 1e-3, 1e12), sweep(stop=1e4))
    result = run_loop(tmp_path, "flat")
    assert result.returncode == 1


def test_missing_loop_table_fails(tmp_path):
    write_ideal_loop(tmp_path, "a", two_pole(1000, 1e3, 1e6), sweep())
    result = run_loop(tmp_path, "a,b")
    assert result.returncode == 1
    assert "missing" in result.stderr


@pytest.mark.parametrize("table, row, damage, message", [
    ("v", 5, lambda line: line.replace("e", "x", 1), "not a number"),
    ("i", 3, lambda line: " ".join(line.split()[:2]), "columns"),
])
def test_garbled_loop_table_fails(tmp_path, table, row, damage, message):
    write_ideal_loop(tmp_path, "a", two_pole(1000, 1e3, 1e6), sweep())
    path = tmp_path / f"loop_a_{table}.txt"
    lines = path.read_text().splitlines()
    lines[row] = damage(lines[row])
    path.write_text("\n".join(lines) + "\n")
    result = run_loop(tmp_path, "a")
    assert result.returncode == 1
    assert message in result.stderr


# Settling and peak

def step_rows(final, amplitude, tau, start=10e-6, stop=200e-6, points=20000):
    rows = []
    for k in range(points + 1):
        t = stop * k / points
        value = final if t < start else final * (1 + amplitude * math.exp(-(t - start) / tau))
        rows.append([t, value])
    return rows


def run_settle(directory, rows, start=10e-6):
    write_table(directory / "wave.txt", ["time", "value"], rows)
    return subprocess.run(MEASURE + ["--dir", str(directory), "settle", "--file", "wave.txt",
                                     "--start", str(start), "--window", "10e-6",
                                     "--name", "settle_us", "--peak-name", "peak_pct"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("amplitude", [0.04, -0.04])
def test_settling_of_an_exponential(tmp_path, amplitude):
    tau = 5e-6
    result = run_settle(tmp_path, step_rows(250e-9, amplitude, tau))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"][0] == pytest.approx(tau * math.log(100 * abs(amplitude)) * 1e6, rel=0.01)
    assert values["peak_pct"][0] == pytest.approx(4.0, rel=0.01)
    assert math.copysign(1, values["peak_pct_signed"][0]) == math.copysign(1, amplitude)


def test_settling_doubles_with_tau(tmp_path):
    first = figures(run_settle(tmp_path, step_rows(1.0, 0.5, 4e-6)).stdout)["settle_us"][0]
    second = figures(run_settle(tmp_path, step_rows(1.0, 0.5, 8e-6)).stdout)["settle_us"][0]
    assert second == pytest.approx(2 * first, rel=0.01)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_peak_is_the_larger_excursion_in_either_order(tmp_path, order):
    rows = step_rows(1.0, 0.0, 1e-6)
    early, late = (-0.03, 0.07) if order == "low first" else (0.07, -0.03)
    for row in rows:
        if 20e-6 <= row[0] <= 21e-6:
            row[1] = 1 + early
        if 40e-6 <= row[0] <= 41e-6:
            row[1] = 1 + late
    values = figures(run_settle(tmp_path, rows).stdout)
    assert values["peak_pct"][0] == pytest.approx(7.0, rel=0.01)
    assert values["peak_pct_signed"][0] > 0
    # the later excursion sets the settling time whichever is larger
    assert values["settle_us"][0] == pytest.approx(31.0, abs=0.1)


def test_unsettled_record_fails(tmp_path):
    rows = step_rows(1.0, 0.5, 1e-3)
    rows[-1][1] = 1.2
    assert run_settle(tmp_path, rows).returncode == 1


def test_event_outside_record_fails(tmp_path):
    assert run_settle(tmp_path, step_rows(1.0, 0.1, 1e-6), start=500e-6).returncode == 1


def test_missing_and_garbled_wave_fail(tmp_path):
    result = subprocess.run(MEASURE + ["--dir", str(tmp_path), "settle", "--file", "none.txt",
                                       "--start", "0", "--window", "1e-6", "--name", "settle_us"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    rows = step_rows(1.0, 0.1, 1e-6)
    write_table(tmp_path / "wave.txt", ["time", "value"], rows)
    text = (tmp_path / "wave.txt").read_text().replace("\n", "\nnan 1\n", 1)
    (tmp_path / "wave.txt").write_text(text)
    result = subprocess.run(MEASURE + ["--dir", str(tmp_path), "settle", "--file", "wave.txt",
                                       "--start", "10e-6", "--window", "10e-6", "--name", "settle_us"],
                            capture_output=True, text=True)
    assert result.returncode == 1


def two_event_rows(events, stop=200e-6, points=20000):
    """Plateaus after events at 20 and 120 us, each reached by a decaying exponential.

    events holds (final, amplitude, tau) for each plateau; the record starts on 1.0.
    """
    starts = [20e-6, 120e-6]
    rows = []
    for k in range(points + 1):
        t = stop * k / points
        value = 1.0
        for start, (final, amplitude, tau) in zip(starts, events):
            if t >= start:
                value = final * (1 + amplitude * math.exp(-(t - start) / tau))
        rows.append([t, value])
    return rows


def run_events(directory, rows, starts="20e-6,120e-6", flat="0.1"):
    write_table(directory / "wave.txt", ["time", "value"], rows)
    return subprocess.run(MEASURE + ["--dir", str(directory), "settle", "--file", "wave.txt",
                                     "--start", starts, "--window", "10e-6", "--flat", flat,
                                     "--name", "settle_us", "--peak-name", "peak_pct"],
                          capture_output=True, text=True)


def test_two_events_known_answer(tmp_path):
    result = run_events(tmp_path, two_event_rows([(1.1, -0.5, 2e-6), (0.95, 0.2, 4e-6)]))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx([2 * math.log(50), 4 * math.log(20)], rel=0.01)
    assert values["peak_pct"] == pytest.approx([50, 20], rel=0.01)
    assert values["peak_pct_signed"] == pytest.approx([-50, 20], rel=0.01)
    # each event settles on its own plateau, taken before the next event
    assert values["settle_final"] == pytest.approx([1.1, 0.95], rel=1e-4)


@pytest.mark.parametrize("amplitudes", [(0.08, -0.03), (-0.03, 0.08)])
def test_two_events_in_either_order(tmp_path, amplitudes):
    events = [(1.0, amplitudes[0], 3e-6), (1.0, amplitudes[1], 3e-6)]
    values = figures(run_events(tmp_path, two_event_rows(events)).stdout)
    assert values["peak_pct"] == pytest.approx([100 * abs(a) for a in amplitudes], rel=0.01)
    assert values["settle_us"] == pytest.approx([3 * math.log(100 * abs(a)) for a in amplitudes], rel=0.01)


@pytest.mark.parametrize("starts", ["120e-6,20e-6", "20e-6,20e-6", "20e-6,250e-6", "20e-6,x"])
def test_bad_event_times_fail(tmp_path, starts):
    result = run_events(tmp_path, two_event_rows([(1.1, -0.5, 2e-6), (0.95, 0.2, 4e-6)]), starts)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_plateau_still_drifting_fails(tmp_path):
    # 0.46% of drift over the first plateau's final window, inside the 1% band but not flat
    rows = two_event_rows([(1.1, -0.5, 25e-6), (0.95, 0.2, 4e-6)])
    assert run_events(tmp_path, rows, flat="1").returncode == 0
    result = run_events(tmp_path, rows)
    assert result.returncode == 1
    assert "still moving" in result.stderr
    assert "settle_us" not in result.stdout


# EN transient

def test_window_mean_known_answer():
    times = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 1.0, 3.0, 4.0]
    assert measure.window_mean(times, values, 0.5, 3.5) == pytest.approx(2.0)
    assert measure.window_mean(times, [2.0] * 4, 0.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(times, values, 3.0, 5.0)


def test_fall_time_of_an_exponential():
    tau = 2e-6
    times = [k * 1e-8 for k in range(3001)]
    values = [1.0 if t < 5e-6 else -math.exp(-(t - 5e-6) / tau) for t in times]
    assert measure.fall_time(times, values, 5e-6, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_fall_time_fails_when_the_wave_stays_up():
    times = [k * 1e-6 for k in range(10)]
    with pytest.raises(measure.MeasureError):
        measure.fall_time(times, [1.0] * 10, 2e-6, 0.01)


def enable_rows(wake_tau=10e-6, stop_tau=2e-6, off_current=3e-9, on_current=2.6e-6,
                en_high=-0.2e-9, en_low=0.05e-9, bump=0.0):
    """EN testbench table: VREF and IREF fall and rise exponentially after the EN edges.

    The reference starts on, and bump adds a 1 us step of that share of IREF 60 us
    after each rise.
    """
    edges = sorted([(t, 0) for t in measure.EN_FALLS] + [(t, 1) for t in measure.EN_RISES])
    rows = []
    for step in range(14121):
        t = step * 1e-7
        level, high, since = 1.0, True, None
        for edge, rising in edges:
            if t < edge:
                break
            start = level if since is None else since[2](edge)
            tau = wake_tau if rising else stop_tau
            target = 1.0 if rising else 0.0
            since = (edge, rising, lambda at, e=edge, s=start, g=target, k=tau: g + (s - g) * math.exp(-(at - e) / k))
            high = bool(rising)
        if since is not None:
            level = since[2](t)
        extra = bump if since is not None and since[1] and 60e-6 <= t - since[0] < 61e-6 else 0.0
        supply = off_current + (on_current - off_current) * level
        enable = en_high if high else en_low
        rows.append([t, 0.6 * level, 250e-9 * (level + extra), -supply - enable, enable,
                     1.35e-6 if level > 0.5 else 0.0])
    return rows


def test_enable_known_answer():
    figures = measure.enable_figures(enable_rows())
    assert figures["wake_long_us"] == pytest.approx(10 * math.log(100), rel=2e-3)
    # after 2 us low at a 2 us stop constant, the outputs start from 1/e of their values
    assert figures["wake_short_us"] == pytest.approx(10 * math.log(100 * (1 - math.exp(-1))), rel=2e-3)
    assert figures["wake_us"] == pytest.approx(figures["wake_long_us"])
    assert figures["stop_us"] == pytest.approx(2 * math.log(100), rel=2e-3)
    assert figures["off_current_na"] == pytest.approx(3.0, rel=1e-6)
    assert figures["on_current_ua"] == pytest.approx(2.6, rel=1e-6)
    assert figures["en_current_na"] == pytest.approx(0.2, rel=1e-6)
    assert figures["off_iref_na"] < 1e-6
    assert 0 <= figures["iref_peak_pct"] < 1e-3
    assert 0 <= figures["vref_peak_pct"] < 1e-3


def test_enable_peak_and_late_settling():
    figures = measure.enable_figures(enable_rows(bump=0.2))
    # the short wake peaks higher, at the bump's last row 60.9 us after its rise
    assert figures["iref_peak_pct"] == pytest.approx(100 * (0.2 - (1 - math.exp(-1)) * math.exp(-6.09)), rel=1e-4)
    assert figures["vref_peak_pct"] < 1e-3
    # IREF leaves the band until the bump ends, 61 us after each rise
    assert figures["wake_us"] == pytest.approx(61, abs=0.2)


def test_enable_current_into_en_with_en_low_counts():
    figures = measure.enable_figures(enable_rows(en_high=0.0, en_low=-1.5e-9))
    assert figures["en_current_na"] == pytest.approx(1.5, rel=1e-6)


def test_enable_core_off_fails():
    rows = enable_rows()
    for row in rows:
        row[5] = 0.2e-6
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(rows)


def test_enable_iref_never_released_fails():
    rows = enable_rows()
    for row in rows:
        if row[0] > measure.EN_RISES[0]:
            row[2] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(rows)


def test_enable_short_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(enable_rows()[:13000])


def test_enable_command_missing_or_garbled_file_fails(tmp_path):
    assert subprocess.run(MEASURE + ["--dir", str(tmp_path), "enable", "--file", "enable.txt"]).returncode == 1
    (tmp_path / "enable.txt").write_text("time a b c d e\n1 2 3\n4 5 6\n7 8 9\n")
    assert subprocess.run(MEASURE + ["--dir", str(tmp_path), "enable", "--file", "enable.txt"]).returncode == 1
