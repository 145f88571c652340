#!/usr/bin/env python3
"""Model testbench: the model's parameters from block simulations, then its IREF against the transistors.

signoff runs it once for each corner with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_TEMP set. It prints `name = number` lines, iref_error_pct
among them, and exits with status 1 when a simulation, a compile or a measurement fails.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import CORE_RUNNING, MeasureError, enable_figures, print_figure, read_table  # noqa: E402

WORDS = 32

# rppd units in the trim resistor's fixed string
FIXED_UNITS = 47

PARAMETERS = [
    "vref_v", "vref_temp1_v_per_c", "vref_temp2_v_per_c2", "vref_supply_v_per_v",
    "unit_ohm", "unit_temp1_per_c", "unit_temp2_per_c2",
    "switch0_ohm", "switch1_ohm", "switch2_ohm", "switch3_ohm", "switch4_ohm",
    "copy_ratio", "offset_v", "start_us", "stop_us",
]

MODEL = "model/tsubiasref_model.sv"
SWEEP_TOP = "tsubiasref_sweep_tb"
SIMULATORS = ("icarus", "verilator")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SWEEP_LINE = re.compile(r"^word\s+(\S+)\s+vref_v\s+(\S+)\s+iref_a\s+(\S+)\s*$")
TOKEN = re.compile(r"\$([A-Z][A-Z0-9_]*)")


# Reading results

def parse_figures(text, names):
    """The last value printed as `name = number` for each of names; any missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)}: not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)}: not finite: {match.group(2)!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def parse_sweep(text):
    """IREF of words 0 to 31 from the sweep testbench's `word W vref_v V iref_a I` lines."""
    iref = {}
    for line in text.splitlines():
        if not line.startswith("word"):
            continue
        match = SWEEP_LINE.match(line)
        if not match:
            raise MeasureError(f"garbled sweep line: {line.strip()!r}")
        try:
            word = int(match.group(1))
            vref, current = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise MeasureError(f"garbled sweep line: {line.strip()!r}") from None
        if not 0 <= word < WORDS or word in iref:
            raise MeasureError(f"word {word} out of range or repeated")
        if not (math.isfinite(vref) and math.isfinite(current)):
            raise MeasureError(f"word {word}: not finite")
        iref[word] = current
    if len(iref) != WORDS:
        raise MeasureError(f"{len(iref)} words in the sweep, {WORDS} expected")
    return [iref[word] for word in range(WORDS)]


# Figures

def worst_error_pct(reference, models):
    """Worst relative error in percent over words and models, with the model and word where it lies."""
    worst = None
    for name, values in models.items():
        if len(values) != len(reference):
            raise MeasureError(f"{name}: {len(values)} words, {len(reference)} expected")
        for word, (expected, value) in enumerate(zip(reference, values)):
            if expected == 0 or not math.isfinite(expected) or not math.isfinite(value):
                raise MeasureError(f"{name}, word {word}: {value!r} against {expected!r}")
            error = abs(value - expected) / abs(expected) * 100
            if worst is None or error > worst[0]:
                worst = (error, name, word)
    if worst is None:
        raise MeasureError("no model values")
    return worst


def quadratic_about(points, centre):
    """Least-squares y = c0 + c1 (x - centre) + c2 (x - centre)^2 through (x, y) points."""
    if len({x for x, _ in points}) < 3:
        raise MeasureError("a quadratic needs three distinct points")
    sums = [sum((x - centre) ** power for x, _ in points) for power in range(5)]
    moments = [sum(y * (x - centre) ** power for x, y in points) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]
    return solve3(matrix, moments)


def solve3(matrix, right):
    """Gaussian elimination with partial pivoting on a 3 by 3 system."""
    rows = [list(matrix[row]) + [right[row]] for row in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, 3):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    solution = [0.0] * 3
    for row in (2, 1, 0):
        known = sum(rows[row][column] * solution[column] for column in range(row + 1, 3))
        solution[row] = (rows[row][3] - known) / rows[row][row]
    return solution


def slope(points):
    """Least-squares slope of y on x."""
    if len({x for x, _ in points}) < 2:
        raise MeasureError("a slope needs two distinct points")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    return (sum((x - mean_x) * (y - mean_y) for x, y in points)
            / sum((x - mean_x) ** 2 for x, _ in points))


def core_running(table, column):
    """Fails when the core current in a column falls under the running level anywhere."""
    lowest = min(row[column] for row in table)
    if lowest < CORE_RUNNING:
        raise MeasureError(f"core is off: {lowest:.3g} A")


# Simulations

class Bench:
    def __init__(self):
        self.root = Path.cwd()
        self.directory = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.tokens = {
            "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
            "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
            "ROOT": str(self.root),
            "VDD": repr(self.vdd),
            "TEMP": repr(self.temp),
        }

    def log(self, text):
        print(text, file=sys.stderr)

    def run(self, command, name):
        log_path = self.directory / f"{name}.log"
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=self.directory, stdout=log,
                                    stderr=subprocess.STDOUT, text=True)
        text = log_path.read_text()
        if result.returncode != 0:
            raise MeasureError(f"{name}: exit {result.returncode}, see {log_path}")
        return text

    def spice(self, name, plain=False, edits=(), **tokens):
        """Runs benches/model/NAME.sp with its $TOKENS filled in, in the run folder.

        A plain testbench (benches/NAME.sp) gets the header and the cells in place
        of its own .include lines of the design, as signoff gives them to a deck, and
        each (old, new) of EDITS, whose old line it must hold once.
        """
        values = dict(self.tokens, **tokens)
        if plain:
            template = plain_to_template((self.root / "benches" / f"{name}.sp").read_text())
            for old, new in edits:
                if template.count(old) != 1:
                    raise MeasureError(f"{name}.sp: the line {old.strip()!r} is not there once")
                template = template.replace(old, new)
        else:
            template = (self.root / "benches" / "model" / f"{name}.sp").read_text()
        unknown = sorted(set(TOKEN.findall(template)) - set(values))
        if unknown:
            raise MeasureError(f"{name}.sp: no value for {', '.join(unknown)}")
        deck = self.directory / f"{name}.sp"
        deck.write_text(TOKEN.sub(lambda match: values[match.group(1)], template))
        text = self.run(["ngspice", "-b", deck.name], name)
        failure = ngspice_failure(text)
        if failure:
            raise MeasureError(f"{name}: {failure}")
        return text

    def table(self, name, columns):
        return read_table(self.directory / name, columns)

    # block simulations

    def bandgap(self):
        self.spice("bandgap")
        temperature_points, supply_points = [], []
        for name in ("bandgap_cold.txt", "bandgap_hot.txt"):
            rows = self.table(name, 3)
            core_running(rows, 2)
            temperature_points += [(row[0], row[1]) for row in rows]
        for name in ("bandgap_low.txt", "bandgap_high.txt"):
            rows = self.table(name, 3)
            core_running(rows, 2)
            supply_points += [(row[0], row[1]) for row in rows]
        vref, temp1, temp2 = quadratic_about(temperature_points, 27.0)

        # The fit is moved onto the simulated point at the operating temperature,
        # where the model is compared with the transistors.
        at_operating = [v for t, v in temperature_points if math.isclose(t, self.temp, abs_tol=1e-6)]
        if not at_operating:
            raise MeasureError("no bandgap point at the operating temperature")
        shift = at_operating[0] - (vref + temp1 * (self.temp - 27) + temp2 * (self.temp - 27) ** 2)
        return {
            "vref_v": vref + shift,
            "vref_temp1_v_per_c": temp1,
            "vref_temp2_v_per_c2": temp2,
            "vref_supply_v_per_v": slope(supply_points),
        }

    def trim_resistor(self, vref):
        text = self.spice("trim_resistor", VREF_V=repr(vref))
        switches = parse_figures(text, [f"switch{bit}_ohm" for bit in range(5)])
        points = []
        for name in ("trim_cold.txt", "trim_hot.txt"):
            for temp, x, t16, current in self.table(name, 4):
                points.append((temp, (x - t16) / current / FIXED_UNITS))
        unit, temp1, temp2 = quadratic_about(points, 27.0)
        return dict(switches, unit_ohm=unit,
                    unit_temp1_per_c=temp1 / unit, unit_temp2_per_c2=temp2 / unit)

    def converter(self):
        text = self.spice("converter")
        figures = parse_figures(text, ["core_ua", "copy_ratio", "offset_v"])
        if figures["core_ua"] < CORE_RUNNING * 1e6:
            raise MeasureError(f"core is off: {figures['core_ua']:.3g} uA")
        return {"copy_ratio": figures["copy_ratio"], "offset_v": figures["offset_v"]}

    def enable(self):
        """The EN transient of benches/enable.sp, with its cells taken from signoff's netlist."""
        self.spice("enable", plain=True)
        return enable_figures(self.table("enable.txt", 6))

    # the whole circuit and the model

    def transistor_words(self):
        """IREF at the 32 words from the trim testbench's word sweep at 27 C and 1.2 V."""
        if not (math.isclose(self.temp, 27.0) and math.isclose(self.vdd, 1.2)):
            raise MeasureError(f"the trim testbench sweeps the words at 27 C and 1.2 V, not at"
                               f" {self.temp:g} C and {self.vdd:g} V")
        # the testbench searches the word unless it is told to sweep all 32
        self.spice("trim", plain=True, edits=[("set word_sweep = 0\n", "set word_sweep = 1\n")])
        rows = self.table("words.txt", 4)
        if [round(row[0]) for row in rows] != list(range(WORDS)):
            raise MeasureError("the word sweep did not reach every word")
        core_running(rows, 2)
        return [row[1] for row in rows]

    def model_words(self, parameter_file):
        plusargs = [f"+tsubiasref_params={parameter_file}", f"+temp_c={self.temp!r}", f"+vdd={self.vdd!r}"]
        currents = {}
        for simulator in SIMULATORS:
            folder = self.directory / simulator
            folder.mkdir(exist_ok=True)
            compile_command, run_command = simulator_commands(simulator, SWEEP_TOP, self.root, folder)
            self.run(compile_command, f"{simulator}_compile")
            currents[simulator] = parse_sweep(self.run(run_command + plusargs, f"{simulator}_run"))
        return currents


def simulator_commands(simulator, top, root, folder):
    """Compile and run commands for the model and one testbench top (model/TOP.sv)."""
    sources = [str(Path(root) / MODEL), str(Path(root) / "model" / f"{top}.sv")]
    if simulator == "icarus":
        image = Path(folder) / f"{top}.vvp"
        return ["iverilog", "-g2012", "-Wall", "-o", str(image), *sources], ["vvp", "-n", str(image)]
    if simulator == "verilator":
        return (["verilator", "--binary", "--timing", "-j", "1", "-Wall", "--top-module", top,
                 "--Mdir", str(folder), "-o", top, *sources], [str(Path(folder) / top)])
    raise MeasureError(f"no simulator {simulator}")


# ngspice's own failure lines: "Error: ...", "Error on line ...", "...: error: ...",
# "Timestep too small", "simulation(s) aborted". A deck's title and its echoed
# figures may say "error" (the trim testbench's "IREF error"), so a bare word is not one.
NGSPICE_FAILURE = re.compile(r"^\s*error\b|\berror:|too small|aborted", re.IGNORECASE)


def ngspice_failure(text):
    """The first line of an ngspice log that reports a failure, or None."""
    for line in text.splitlines():
        if NGSPICE_FAILURE.search(line):
            return line.strip()
    return None


def plain_to_template(text):
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include design/"):
            continue
        if line.startswith(".include benches/"):
            line = ".include $ROOT/" + line.split(None, 1)[1]
        body.append(line)
    return "\n".join([lines[0], ".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST", *body]) + "\n"


def write_parameters(path, parameters, where):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"parameters not measured: {', '.join(missing)}")
    lines = [f"# tsubiasref model parameters at {where}, generated by benches/model.py"]
    lines += [f"{name} {parameters[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    bench = Bench()
    where = (f"the {os.environ.get('SIGNOFF_CORNER', '?')} corner's models"
             f" ({', '.join(os.environ.get('SIGNOFF_' + key, '?') for key in ('PROCESS', 'RES', 'CAP', 'HBT'))}),"
             f" {bench.temp:g} C and {bench.vdd:g} V")
    try:
        parameters = bench.bandgap()
        parameters.update(bench.trim_resistor(parameters["vref_v"]))
        parameters.update(bench.converter())
        timing = bench.enable()
        parameters.update(start_us=timing["wake_us"], stop_us=timing["stop_us"])
        parameter_file = bench.directory / "model_params.txt"
        write_parameters(parameter_file, parameters, where)

        transistors = bench.transistor_words()
        models = bench.model_words(parameter_file)
        error, simulator, word = worst_error_pct(transistors, models)
    except (MeasureError, OSError, KeyError, ValueError) as error_message:
        print(f"model bench: {error_message}", file=sys.stderr)
        return 1

    with open(bench.directory / "model_sweep.txt", "w") as table:
        table.write("word iref_transistors_a iref_icarus_a iref_verilator_a\n")
        for index in range(WORDS):
            table.write(f"{index} {transistors[index]:.9e} {models['icarus'][index]:.9e} "
                        f"{models['verilator'][index]:.9e}\n")
    bench.log(f"worst word {word:05b} in {simulator}")

    print_figure("vref_mv", parameters["vref_v"] * 1e3)
    print_figure("unit_kohm", parameters["unit_ohm"] / 1e3)
    print_figure("copy_ratio", parameters["copy_ratio"])
    print_figure("offset_mv", parameters["offset_v"] * 1e3)
    print_figure("start_us", timing["wake_us"])
    print_figure("stop_us", timing["stop_us"])
    for name in ("icarus", "verilator"):
        print_figure(f"iref_error_pct_{name}", worst_error_pct(transistors, {name: models[name]})[0])
    print_figure("iref_error_pct", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
