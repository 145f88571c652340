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


# EN rise and fall

# times of benches/enable.sp, in seconds
EN_RISE = 20e-6
EN_FALL = 420e-6
EN_END = 520e-6
EN_FINAL_WINDOW = 20e-6
EN_OFF_WINDOW = (5e-6, 20e-6)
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


def enable_figures(rows, band=0.01):
    """Wake and stop times and supply currents from the EN transient's table.

    The columns are time, VREF, IREF, the supply source's current, EN's source
    current and the core current. The wake time runs from EN rising until VREF
    stays within the band of its value before EN falls, and the stop time from
    EN falling until VREF and IREF both stay under the band times that value.
    """
    times = [row[0] for row in rows]
    if times[-1] < EN_END * (1 - 1e-6):
        raise MeasureError(f"the record stops at {times[-1]:g} s, before {EN_END:g} s")
    vref = [row[1] for row in rows]
    iref = [row[2] for row in rows]
    supply = [-(row[3] + row[4]) for row in rows]
    core = [row[5] for row in rows if EN_FALL - EN_FINAL_WINDOW <= row[0] <= EN_FALL]
    if not core or min(core) < CORE_RUNNING:
        raise MeasureError("core is not running before EN falls")
    on_rows = [(t, v) for t, v in zip(times, vref) if t <= EN_FALL]
    wake, _, vref_on = settling(on_rows, EN_RISE, band, EN_FINAL_WINDOW)
    iref_on = window_mean(times, iref, EN_FALL - EN_FINAL_WINDOW, EN_FALL)
    stop = max(fall_time(times, vref, EN_FALL, band * abs(vref_on)),
               fall_time(times, iref, EN_FALL, band * abs(iref_on)))
    return {
        "wake_us": wake * 1e6,
        "stop_us": stop * 1e6,
        "off_current_na": window_mean(times, supply, *EN_OFF_WINDOW) * 1e9,
        "on_current_ua": window_mean(times, supply, EN_FALL - EN_FINAL_WINDOW, EN_FALL) * 1e6,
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

    enable = commands.add_parser("enable", help="wake and stop times and currents of the EN transient")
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
