#!/usr/bin/env python3
"""Figures that ngspice's .meas does not give reliably: loop margin, settling and the EN transient.

Both read tables written by wrdata with wr_singlescale and wr_vecnames set,
and print `name = number` lines for signoff. Any missing, short or garbled
input raises MeasureError and exits with status 1.
"""
import argparse
import cmath
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Rows of floats from a wrdata file, with exactly `columns` columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if len(header) != columns:
        raise MeasureError(f"{path}: {len(header)} columns in the header, {columns} expected")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    return rows


# Loop gain by double injection

def return_ratio(forward, back, probe_current):
    """Loop gain from Middlebrook's voltage and current injection at one break.

    forward and back are the voltages on the two sides of the series probe
    (forward drives the loop's input) with 1 V injected; probe_current is the
    current through the series probe, forward to back, with 1 A injected into
    the forward side. The two partial gains are T_v = -back/forward and
    T_i = (current into the back side)/(current into the forward side), and
    T = (T_v T_i - 1)/(T_v + T_i + 2). It is written over the forward current
    so that an ideal high-impedance forward side needs no special case.
    """
    t_voltage = -back / forward
    into_forward = 1 - probe_current
    numerator = t_voltage * probe_current - into_forward
    denominator = t_voltage * into_forward + probe_current + 2 * into_forward
    if denominator == 0:
        raise MeasureError("double injection is singular at a frequency point")
    return numerator / denominator


def loop_gain(voltage_file, current_file):
    voltage_rows = read_table(voltage_file, 5)
    current_rows = read_table(current_file, 3)
    if len(voltage_rows) != len(current_rows):
        raise MeasureError(f"{voltage_file} and {current_file} differ in length")
    frequencies, gains = [], []
    for (f_v, a_re, a_im, b_re, b_im), (f_i, i_re, i_im) in zip(voltage_rows, current_rows):
        if not math.isclose(f_v, f_i, rel_tol=1e-9):
            raise MeasureError(f"frequencies differ: {f_v} and {f_i}")
        frequencies.append(f_v)
        gains.append(return_ratio(complex(a_re, a_im), complex(b_re, b_im), complex(i_re, i_im)))
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not rise")
    return frequencies, gains


def unwrapped_phase_deg(gains):
    phases = []
    previous = None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(frequencies, gains):
    """Worst phase margin over every unity-gain crossing, and its frequency.

    The loop must be negative at the lowest frequency (phase near 0) with a
    gain above one, so a swapped sign or a dead loop is an error, not a figure.
    """
    magnitudes = [abs(gain) for gain in gains]
    phases = unwrapped_phase_deg(gains)
    if magnitudes[0] <= 1:
        raise MeasureError(f"loop gain {magnitudes[0]:.3g} at {frequencies[0]:.3g} Hz is not above one")
    if abs(phases[0]) > 45:
        raise MeasureError(f"loop phase {phases[0]:.1f} deg at the lowest frequency: positive feedback")
    crossings = []
    for k in range(len(gains) - 1):
        m0, m1 = magnitudes[k], magnitudes[k + 1]
        if (m0 - 1) * (m1 - 1) < 0 or (m1 == 1 and m0 != 1):
            x0, x1 = math.log10(frequencies[k]), math.log10(frequencies[k + 1])
            share = math.log10(m0) / (math.log10(m0) - math.log10(m1))
            frequency = 10 ** (x0 + share * (x1 - x0))
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise MeasureError("the loop gain never falls to one in the swept range")
    for margin, frequency in crossings:
        if not -180 < margin <= 180:
            raise MeasureError(f"phase margin {margin:.1f} deg at {frequency:.3g} Hz lies outside"
                               " -180 to 180 deg, so the loop's phase wrapped before unity gain")
    return min(crossings)


# Settling after an event

def settling(rows, start, band, final_window, flat=None):
    """Settling time to a relative band, and the signed peak deviation in percent.

    With flat set, the wave must also stay within flat times the band over the
    final window, so a plateau that still drifts is an error, not a final value.
    """
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    end = times[-1]
    if not times[0] <= start < end - final_window:
        raise MeasureError(f"event at {start:g} s lies outside the record {times[0]:g} to {end:g} s")
    tail = [v for t, v in zip(times, values) if t >= end - final_window]
    if len(tail) < 2:
        raise MeasureError("too few points in the final window")
    final = sum(tail) / len(tail)
    if final == 0:
        raise MeasureError("final value is zero")
    limit = band * abs(final)
    if flat is not None and max(tail) - min(tail) > flat * limit:
        raise MeasureError(f"still moving by {100 * (max(tail) - min(tail)) / abs(final):.3g}%"
                           " over the final window")
    after = [(t, v) for t, v in zip(times, values) if t >= start]
    if abs(after[-1][1] - final) > limit:
        raise MeasureError("still outside the band at the end of the record")
    settled_at = start
    for (t0, v0), (t1, v1) in zip(after, after[1:]):
        outside0 = abs(v0 - final) > limit
        outside1 = abs(v1 - final) > limit
        if outside0 and not outside1:
            edge = final + math.copysign(limit, v0 - final)
            settled_at = t0 + (t1 - t0) * (edge - v0) / (v1 - v0)
        elif outside1:
            settled_at = t1
    peak = max(after, key=lambda point: abs(point[1] - final))
    peak_pct = 100 * (peak[1] - final) / abs(final)
    return settled_at - start, peak_pct, final


def event_records(rows, starts):
    """The part of the record that belongs to each event, up to the next event.

    Each part keeps the rows from the event before, so the event lies inside it,
    and its final value is taken just before the next event.
    """
    if not starts:
        raise MeasureError("no event time")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError(f"event times do not rise: {starts}")
    records = []
    for k, start in enumerate(starts):
        low = starts[k - 1] if k else -math.inf
        high = starts[k + 1] if k + 1 < len(starts) else math.inf
        part = [row for row in rows if low <= row[0] < high]
        if len(part) < 3:
            raise MeasureError(f"only {len(part)} rows around the event at {start:g} s")
        records.append((part, start))
    return records


# EN low and high

# times of benches/enable.sp, in seconds
EN_FALLS = (10e-6, 1210e-6)
EN_RISES = (1010e-6, 1212e-6)
EN_END = 1412e-6
EN_FINAL_WINDOW = 20e-6
# EN low, with the word at 01111 in the first window and at 10000 in the second
EN_OFF_WINDOWS = ((500e-6, 600e-6), (900e-6, 1000e-6))
# EN low, from well after the fall until just before the rise, across both trim word changes
EN_OFF_IREF = (110e-6, 1000e-6)
CORE_RUNNING = 0.9e-6


def window_mean(times, values, start, end):
    """Time average of a piecewise-linear wave from start to end."""
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the record")
    area = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        low, high = max(t0, start), min(t1, end)
        if high <= low:
            continue
        middle = (low + high) / 2
        area += (high - low) * (v0 + (v1 - v0) * (middle - t0) / (t1 - t0))
    return area / (end - start)


def fall_time(times, values, start, level):
    """Time after start until |value| stays under level to the end of the record."""
    after = [(t, v) for t, v in zip(times, values) if t >= start]
    if len(after) < 2:
        raise MeasureError("no record after the event")
    if abs(after[-1][1]) >= level:
        raise MeasureError("still above the level at the end of the record")
    last_above = start
    for (t0, v0), (t1, v1) in zip(after, after[1:]):
        if abs(v0) >= level and abs(v1) < level:
            last_above = t0 + (t1 - t0) * (abs(v0) - level) / (abs(v0) - abs(v1))
    return last_above - start


def wake(times, vref, iref, rise, end, band):
    """Wake-up time and the peaks above the final values, after one EN rise.

    The record runs from the rise to end, the next fall or the end of the run, and
    the final values are the means over its last EN_FINAL_WINDOW. The wake-up time
    lasts until VREF and IREF both stay within the band of their final values.
    """
    times_vref, times_iref = [], []
    for t, v, i in zip(times, vref, iref):
        if rise <= t <= end:
            times_vref.append((t, v))
            times_iref.append((t, i))
    vref_time, _, vref_final = settling(times_vref, rise, band, EN_FINAL_WINDOW)
    iref_time, _, iref_final = settling(times_iref, rise, band, EN_FINAL_WINDOW)
    if vref_final <= 0 or iref_final <= 0:
        raise MeasureError(f"final VREF {vref_final:g} V or IREF {iref_final:g} A is not positive")
    vref_peak = max(v for _, v in times_vref)
    iref_peak = max(i for _, i in times_iref)
    return (max(vref_time, iref_time), 100 * (vref_peak - vref_final) / vref_final,
            100 * (iref_peak - iref_final) / iref_final)


def enable_figures(rows, band=0.01):
    """Wake-up, stop and the currents with EN low and high, from the EN testbench's table.

    The columns are time, VREF, IREF (into the sink), the supply source's current,
    EN's source current and the core current. EN falls and rises twice: it stays low
    for 1 ms, then for 2 us. Each wake-up is timed from EN rising, and the stop from
    the first fall until VREF and IREF both stay under the band times their values
    before it.
    """
    times = [row[0] for row in rows]
    if times[0] > 0 or times[-1] < EN_END * (1 - 1e-6):
        raise MeasureError(f"the record runs from {times[0]:g} to {times[-1]:g} s, not 0 to {EN_END:g} s")
    vref = [row[1] for row in rows]
    iref = [row[2] for row in rows]
    supply = [-(row[3] + row[4]) for row in rows]
    enable = [row[4] for row in rows]
    ends = (EN_FALLS[1], EN_END)
    for end in (EN_FALLS[0],) + ends:
        core = [row[5] for row in rows if end - EN_FINAL_WINDOW <= row[0] <= end]
        if not core or min(core) < CORE_RUNNING:
            raise MeasureError(f"core is not running before {end:g} s")

    wakes = [wake(times, vref, iref, rise, end, band) for rise, end in zip(EN_RISES, ends)]
    before = (EN_FALLS[0] - 8e-6, EN_FALLS[0])
    vref_on = window_mean(times, vref, *before)
    iref_on = window_mean(times, iref, *before)
    # the stop is read up to the next rise, where the outputs must still be down
    low = sum(1 for t in times if t <= EN_RISES[0])
    stop = max(fall_time(times[:low], vref[:low], EN_FALLS[0], band * abs(vref_on)),
               fall_time(times[:low], iref[:low], EN_FALLS[0], band * abs(iref_on)))
    high = (EN_FALLS[1] - EN_FINAL_WINDOW - 1e-6, EN_FALLS[1] - 1e-6)
    off_iref = [abs(i) for t, i in zip(times, iref) if EN_OFF_IREF[0] <= t <= EN_OFF_IREF[1]]
    return {
        "wake_us": max(w[0] for w in wakes) * 1e6,
        "wake_long_us": wakes[0][0] * 1e6,
        "wake_short_us": wakes[1][0] * 1e6,
        "vref_peak_pct": max(w[1] for w in wakes),
        "iref_peak_pct": max(w[2] for w in wakes),
        "stop_us": stop * 1e6,
        "off_current_na": max(window_mean(times, supply, *window) for window in EN_OFF_WINDOWS) * 1e9,
        "off_iref_na": max(off_iref) * 1e9,
        "en_current_na": max(abs(window_mean(times, enable, *window))
                             for window in (high, EN_OFF_WINDOWS[1])) * 1e9,
        "on_current_ua": window_mean(times, supply, *high) * 1e6,
    }


# Command line

def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def run_loop(args):
    directory = Path(args.dir)
    for label in args.labels.split(","):
        frequencies, gains = loop_gain(directory / f"{args.prefix}_{label}_v.txt",
                                       directory / f"{args.prefix}_{label}_i.txt")
        margin, unity = phase_margin(frequencies, gains)
        print_figure("pm_deg", margin)
        print_figure(f"ugf_khz_{label}", unity / 1e3)
        print_figure(f"pm_deg_{label}", margin)


def event_times(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of times: {text!r}") from None


def run_settle(args):
    rows = read_table(Path(args.dir) / args.file, 2)
    # measure every event before printing, so a failed one leaves no figure at all
    results = [settling(part, start, args.band, args.window, args.flat)
               for part, start in event_records(rows, args.start)]
    for seconds, peak_pct, final in results:
        print_figure(args.name, seconds * 1e6)
        if args.peak_name:
            print_figure(args.peak_name, abs(peak_pct))
            print_figure(args.peak_name + "_signed", peak_pct)
        print_figure(args.name.rsplit("_", 1)[0] + "_final", final)


def run_enable(args):
    for name, value in enable_figures(read_table(Path(args.dir) / args.file, 6)).items():
        print_figure(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    commands = parser.add_subparsers(dest="command", required=True)

    loop = commands.add_parser("loop", help="phase margin from double-injection tables")
    loop.add_argument("--prefix", required=True)
    loop.add_argument("--labels", required=True, help="comma-separated run labels")
    loop.set_defaults(run=run_loop)

    settle = commands.add_parser("settle", help="settling time and peak of a transient")
    settle.add_argument("--file", required=True)
    settle.add_argument("--start", type=event_times, required=True,
                        help="event times in s, comma-separated; each event settles before the next")
    settle.add_argument("--band", type=float, default=0.01)
    settle.add_argument("--window", type=float, required=True,
                        help="final-value window in s, at the end of each event's part")
    settle.add_argument("--flat", type=float,
                        help="largest spread over the final window, as a share of the band")
    settle.add_argument("--name", required=True)
    settle.add_argument("--peak-name")
    settle.set_defaults(run=run_settle)

    enable = commands.add_parser("enable", help="wake-up, stop and currents of the EN testbench")
    enable.add_argument("--file", required=True)
    enable.set_defaults(run=run_enable)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
