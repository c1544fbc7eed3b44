import argparse
import itertools
import os
import queue
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from etal import kit, logic

GENERATOR = "python -m etal.characterise"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @property
    def library(self):
        return f"etal_{self.name}"


CORNERS = {corner.name: corner for corner in (
    Corner("typ_1p20V_25C", "mos_tt", 1.20, 25),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
)}

# the kit's TIMING_DELAY_7x7ds1 and POWER_7x7ds1 axes, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
MAX_CAPACITANCE = LOADS[-1]
MAX_TRANSITION = SLEWS[-1]

DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0

# a table slew is the 20-80% time of a straight rail-to-rail ramp, so the ramp lasts slew / 0.6
RAMP_PER_SLEW = SLEW_DERATE / (SLEW_UPPER - SLEW_LOWER)

# stimulus and run length
EDGE_START = 50e-12
MAX_STEP = 10e-12
SETTLE_FLOOR = 2e-9
SETTLE_TAUS = 5
LONGEST = 100e-9
SETTLED = 0.02

# about 2.5 times the output resistance of a drive 1 inverter at the slow corner (4.5 kohm from its
# 20-80% slew into 0.3 pF). Every run still checks that its outputs reached their rails.
SETTLE_OHMS = 12e3

# input charge is taken at a short edge into the lightest load
CAPACITANCE_POINT = (SLEWS[1], LOADS[0])

# the integration method and tolerances of signoff's own arcs runs, so that both integrate alike
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 klu"


class CharacteriseError(Exception):
    pass


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    pins: dict
    inputs: list
    outputs: list
    power: str
    ground: str
    trees: dict
    drive: float

    def output_levels(self, vector):
        return {output: logic.evaluate(self.trees[output], vector) for output in self.outputs}


# cell data

def cell_paths(name):
    return kit.PROJECT / "cells" / name / f"{name}.toml", kit.BUILD / "extracted" / f"{name}.spice"


def all_cells():
    return sorted(path.stem for path in (kit.PROJECT / "cells").glob("*/*.toml") if path.stem == path.parent.name)


def subckt_ports(netlist, name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"cell {name}: no .subckt {name} in {netlist}")


def load_cell(name, metadata=None, netlist=None):
    default_metadata, default_netlist = cell_paths(name)
    metadata, netlist = Path(metadata or default_metadata), Path(netlist or default_netlist)
    if not metadata.is_file():
        raise CharacteriseError(f"cell {name}: no metadata {metadata}")
    if not netlist.is_file():
        raise CharacteriseError(f"cell {name}: no extracted netlist {netlist} (run signoff extract)")
    try:
        with open(metadata, "rb") as stream:
            data = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"cell {name}: cannot read {metadata.name}: {error}") from error

    pins = data.get("pins", {})

    def having(role):
        return [pin for pin, kind in pins.items() if kind == role]

    inputs, outputs, power, ground = having("input"), having("output"), having("power"), having("ground")
    if len(power) != 1 or len(ground) != 1:
        raise CharacteriseError(f"cell {name}: needs exactly one power and one ground pin")
    if not inputs or not outputs:
        raise CharacteriseError(f"cell {name}: needs inputs and outputs")

    functions = data.get("function", {})
    trees = {}
    for output in outputs:
        if output not in functions:
            raise CharacteriseError(f"cell {name}: no function for {output}")
        try:
            trees[output] = logic.parse(functions[output], inputs)
        except logic.FunctionError as error:
            raise CharacteriseError(f"cell {name}: function of {output}: {error}") from error

    return Cell(name, netlist, subckt_ports(netlist, name), pins, inputs, outputs, power[0], ground[0], trees,
                float(data.get("drive", 1)))


def lef_area(name, lef=None):
    path = Path(lef or kit.BUILD / "lef" / "etal.lef")
    if not path.is_file():
        raise CharacteriseError(f"cell {name}: no LEF {path} for the area")
    match = re.search(rf"MACRO\s+{re.escape(name)}\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.S)
    if not match:
        raise CharacteriseError(f"cell {name}: no SIZE in {path}")
    return float(match.group(1)) * float(match.group(2))


# arcs

def vector_text(vector):
    return " ".join(f"{pin}={level}" for pin, level in vector.items())


def condition(vector):
    return "&".join(pin if level else f"!{pin}" for pin, level in vector.items())


def when_text(states):
    terms = [condition(dict(state)) for state in states]
    return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)


@dataclass(frozen=True)
class Run:
    cell: str
    corner: str
    pin: str
    side: tuple
    edge: int
    switching: tuple
    points: tuple

    @property
    def arc(self):
        moves = f"{self.pin} {'rise' if self.edge else 'fall'}"
        outputs = ", ".join(f"{output} {'rise' if level else 'fall'}" for output, level in self.switching) or "no output switching"
        side = vector_text(dict(self.side))
        return f"{moves} to {outputs}" + (f" with {side}" if side else "")

    @property
    def where(self):
        return f"cell {self.cell} arc {self.arc} corner {self.corner}"

    @property
    def stem(self):
        side = "".join(f"{pin}{level}" for pin, level in self.side)
        return f"{self.cell}-{self.corner}-{self.pin}{'r' if self.edge else 'f'}-{side or 'alone'}"


def side_states(cell, pin):
    others = [other for other in cell.inputs if other != pin]
    return [tuple(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def grid():
    return tuple((slew, load) for slew in SLEWS for load in LOADS)


def quiet_grid():
    return tuple((slew, LOADS[0]) for slew in SLEWS)


def runs(cell, corner):
    found = []
    for pin in cell.inputs:
        for side in side_states(cell, pin):
            for edge in (1, 0):
                before = cell.output_levels(dict(side) | {pin: 1 - edge})
                after = cell.output_levels(dict(side) | {pin: edge})
                switching = tuple((output, after[output]) for output in cell.outputs if before[output] != after[output])
                found.append(Run(cell.name, corner.name, pin, side, edge, switching, grid() if switching else quiet_grid()))
    return found


def arc_groups(cell, output, pin):
    """[(timing_sense, side states, when or None)] of an output against one input."""
    senses = {"positive_unate": [], "negative_unate": []}
    for side in side_states(cell, pin):
        low = logic.evaluate(cell.trees[output], dict(side) | {pin: 0})
        high = logic.evaluate(cell.trees[output], dict(side) | {pin: 1})
        if low != high:
            senses["positive_unate" if high else "negative_unate"].append(side)
    groups = [(sense, states) for sense, states in senses.items() if states]
    return [(sense, states, when_text(states) if len(groups) > 1 else None) for sense, states in groups]


def quiet_states(cell, pin):
    return [side for side in side_states(cell, pin)
            if cell.output_levels(dict(side) | {pin: 0}) == cell.output_levels(dict(side) | {pin: 1})]


# decks

def stop_time(cell, slew, load):
    ramp = slew * 1e-9 * RAMP_PER_SLEW
    settle = SETTLE_FLOOR + SETTLE_TAUS * SETTLE_OHMS / cell.drive * load * 1e-12
    return min(EDGE_START + ramp + settle, LONGEST)


def measured_until(stop):
    # a picosecond short of the stop time, which the last time point can miss by rounding
    return float(f"{stop:.6g}") - 1e-12


def model_lines(corner):
    return [f".lib {kit.ngspice_models() / 'cornerMOSlv.lib'} {corner.section}", f".temp {corner.temp:g}"]


def check_ports(cell, where):
    for pin in cell.pins:
        if pin not in cell.ports:
            raise CharacteriseError(f"{where}: {cell.netlist.name} has no port {pin}")
    for port in cell.ports:
        if port not in cell.pins:
            raise CharacteriseError(f"{where}: port {port} of {cell.netlist.name} has no pin in the metadata")


def measure_name(kind, point, output=None):
    return f"{kind}_{output.lower()}_{point}" if output else f"{kind}_{point}"


def transient_deck(cell, run, corner, max_step=MAX_STEP):
    check_ports(cell, run.where)
    vdd = corner.vdd
    side = dict(run.side)
    slew, load = run.points[0]
    lines = [f"{run.stem}", *model_lines(corner), f".include {cell.netlist}",
             f".param ramp={slew * 1e-9 * RAMP_PER_SLEW:.6g} load={load * 1e-12:.6g}", OPTIONS,
             f"v{cell.power} {cell.power} 0 {vdd:g}", f"v{cell.ground} {cell.ground} 0 0"]
    for pin in cell.inputs:
        if pin == run.pin:
            start, end = (1 - run.edge) * vdd, run.edge * vdd
            lines.append(f"v{pin} {pin} 0 pwl(0 {start:g} {EDGE_START:g} {start:g} {{{EDGE_START:g}+ramp}} {end:g})")
        else:
            lines.append(f"v{pin} {pin} 0 {side[pin] * vdd:g}")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines += [f"cload_{output} {output} 0 {{load}}" for output in cell.outputs]

    lines += [".control", "set num_threads=1"]
    switching = dict(run.switching)
    for index, (slew, load) in enumerate(run.points):
        if index:
            lines += [f"alterparam ramp={slew * 1e-9 * RAMP_PER_SLEW:.6g}", f"alterparam load={load * 1e-12:.6g}", "reset"]
        stop = stop_time(cell, slew, load)
        until = measured_until(stop)
        lines.append(f"tran 1p {stop:.6g} 0 {max_step:.6g}")
        for output in cell.outputs:
            if output in switching:
                word = "rise" if switching[output] else "fall"
                for kind, share in (("mid", DELAY_THRESHOLD), ("low", SLEW_LOWER), ("high", SLEW_UPPER)):
                    lines.append(f"meas tran {measure_name(kind, index, output)} when v({output})={share * vdd:.6g} {word}=last")
            lines.append(f"meas tran {measure_name('end', index, output)} find v({output}) at={until:.6g}")
        for kind, source in (("supply", cell.power), ("input", run.pin)):
            lines.append(f"meas tran {measure_name('q' + kind, index)} integ i(v{source}) from=0 to={until:.6g}")
            lines.append(f"meas tran {measure_name('i' + kind, index)} find i(v{source}) at={until:.6g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vectors(cell):
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def leakage_deck(cell, corner, where):
    check_ports(cell, where)
    vdd = corner.vdd
    lines = [f"{cell.name}-{corner.name}-leakage", *model_lines(corner), f".include {cell.netlist}", OPTIONS,
             f"v{cell.power} {cell.power} 0 {vdd:g}", f"v{cell.ground} {cell.ground} 0 0",
             *(f"v{pin} {pin} 0 0" for pin in cell.inputs),
             f"xdut {' '.join(cell.ports)} {cell.name}", ".control", "set num_threads=1"]
    for index, vector in enumerate(vectors(cell)):
        lines += [f"alter v{pin} dc={level * vdd:g}" for pin, level in vector.items()]
        lines += ["op", f"let leak_{index} = -i(v{cell.power}) * {vdd:g}", f"print leak_{index}"]
        lines += [f"let level_{output.lower()}_{index} = v({output})" for output in cell.outputs]
        lines += [f"print level_{output.lower()}_{index}" for output in cell.outputs]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice

FAULTS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|could not find|too (few|many) parameters|singular matrix|"
                    r"unknown subckt|gmin stepping failed|source stepping failed", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)", re.IGNORECASE)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit.ngspice_osdi() / "psp103.osdi"
    models = kit.ngspice_models() / "cornerMOSlv.lib"
    for path in (models, osdi):
        if not path.is_file():
            raise CharacteriseError(f"missing {path}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def ngspice(folder, stem, deck, where):
    """(log, exit code, core-seconds, wall-seconds) of one batch run."""
    (folder / f"{stem}.cir").write_text(deck)
    log = folder / f"{stem}.log"
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", f"{stem}.cir"], cwd=folder,
                                       stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise CharacteriseError(f"{where}: cannot start ngspice ({error})") from error
    return log.read_text(errors="replace"), process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - start


def read_values(log, names, where, point_text, returncode):
    """{name: value} for every wanted name; point_text names the point a measurement belongs to."""
    for line in log.splitlines():
        if FAULTS.search(line) and not FAILED_MEASURE.match(line):
            raise CharacteriseError(f"{where}: ngspice reports {line.strip()!r}")
    if returncode != 0:
        raise CharacteriseError(f"{where}: ngspice exited with {returncode}")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.lower())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in names:
        if name not in values:
            raise CharacteriseError(f"{where}: no measurement {name} ({point_text(name)})")
    return values


# results

@dataclass
class Outcome:
    run: Run
    points: list
    core_seconds: float
    wall_seconds: float


@dataclass
class Leakage:
    cell: str
    corner: str
    watts: list
    core_seconds: float
    wall_seconds: float


def point_index(name):
    return int(name.rsplit("_", 1)[1])


def simulate(cell, run, corner, folder, max_step=MAX_STEP):
    vdd = corner.vdd
    deck = transient_deck(cell, run, corner, max_step)
    log, returncode, core, wall = ngspice(folder, run.stem, deck, run.where)

    switching = dict(run.switching)
    names = []
    for index in range(len(run.points)):
        names += [measure_name(kind, index, output) for output in switching for kind in ("mid", "low", "high")]
        names += [measure_name("end", index, output) for output in cell.outputs]
        names += [measure_name(kind, index) for kind in ("qsupply", "isupply", "qinput", "iinput")]

    def point_text(name):
        slew, load = run.points[point_index(name)]
        return f"slew {slew:g} ns, load {load:g} pF"

    values = read_values(log, names, run.where, point_text, returncode)

    before = dict(run.side) | {run.pin: 1 - run.edge}
    levels = cell.output_levels(before) | switching
    points = []
    for index, (slew, load) in enumerate(run.points):
        until = measured_until(stop_time(cell, slew, load))
        for output in cell.outputs:
            end = values[measure_name("end", index, output)]
            if abs(end - levels[output] * vdd) > SETTLED * vdd:
                raise CharacteriseError(f"{run.where}: {output} is at {end:.4g} V, not settled, at the end of the run "
                                        f"({until * 1e9:.3g} ns) at slew {slew:g} ns, load {load:g} pF")
        middle = EDGE_START + slew * 1e-9 * RAMP_PER_SLEW / 2
        delays, slews = {}, {}
        for output in switching:
            delays[output] = (values[measure_name("mid", index, output)] - middle) * 1e9
            lower, upper = (values[measure_name(kind, index, output)] for kind in ("low", "high"))
            slews[output] = abs(upper - lower) / SLEW_DERATE * 1e9
        supply = values[measure_name("qsupply", index)] - values[measure_name("isupply", index)] * until
        charge = values[measure_name("qinput", index)] - values[measure_name("iinput", index)] * until
        points.append({
            "delay": delays,
            "slew": slews,
            # pJ drawn from the supply beyond its standing current
            "energy": -supply * vdd * 1e12,
            # pF, charge over swing
            "capacitance": abs(charge) / vdd * 1e12,
        })
    return Outcome(run, points, core, wall)


def simulate_leakage(cell, corner, folder):
    where = f"cell {cell.name} arc leakage corner {corner.name}"
    stem = f"{cell.name}-{corner.name}-leakage"
    log, returncode, core, wall = ngspice(folder, stem, leakage_deck(cell, corner, where), where)
    table = vectors(cell)
    names = [f"leak_{index}" for index in range(len(table))]
    names += [f"level_{output.lower()}_{index}" for index in range(len(table)) for output in cell.outputs]
    values = read_values(log, names, where, lambda name: vector_text(table[point_index(name)]), returncode)
    for index, vector in enumerate(table):
        for output, level in cell.output_levels(vector).items():
            volts = values[f"level_{output.lower()}_{index}"]
            if abs(volts - level * corner.vdd) > SETTLED * corner.vdd:
                raise CharacteriseError(f"{where}: {output} is at {volts:.4g} V at {vector_text(vector)}")
    return Leakage(cell.name, corner.name, [values[f"leak_{index}"] for index in range(len(table))], core, wall)


# tables

def slowest(tables):
    """Largest value at every point over the side states."""
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def average(tables):
    return [[sum(values) / len(values) for values in zip(*rows)] for rows in zip(*tables)]


def shape(points, key, output=None):
    """7x7 table from a run's points, slew down and load across."""
    values = [point[key][output] if output else point[key] for point in points]
    width = len(LOADS)
    return [values[row * width:(row + 1) * width] for row in range(len(values) // width)]


def internal_energy(outcome, corner):
    """Per switching output at each point, pJ: supply energy less the load's CV^2 where the supply charges it."""
    rising = [output for output, level in outcome.run.switching if level]
    count = len(outcome.run.switching)
    energies = []
    for point, (_, load) in zip(outcome.points, outcome.run.points):
        energies.append({"energy": (point["energy"] - len(rising) * load * corner.vdd ** 2) / count})
    return shape(energies, "energy")


@dataclass
class CellTables:
    cell: Cell
    corner: Corner
    timing: list
    passive: dict
    capacitance: dict
    leakage: list


def collect(cell, corner, outcomes, leakage):
    """Liberty tables of one cell at one corner; outcomes are keyed by (cell, corner, input, side state, edge)."""
    def find(pin, side, edge):
        return outcomes[(cell.name, corner.name, pin, side, edge)]

    timing = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for sense, states, when in arc_groups(cell, output, pin):
                # the input edge that makes the output rise
                rising = 1 if sense == "positive_unate" else 0
                entry = {"output": output, "pin": pin, "sense": sense, "when": when}
                for word, edge in (("rise", rising), ("fall", 1 - rising)):
                    found = [find(pin, side, edge) for side in states]
                    entry[f"cell_{word}"] = slowest([shape(outcome.points, "delay", output) for outcome in found])
                    entry[f"{word}_transition"] = slowest([shape(outcome.points, "slew", output) for outcome in found])
                    entry[f"{word}_power"] = average([internal_energy(outcome, corner) for outcome in found])
                timing.append(entry)

    passive = {}
    for pin in cell.inputs:
        states = quiet_states(cell, pin)
        if states:
            passive[pin] = {word: [sum(find(pin, side, edge).points[index]["energy"] for side in states) / len(states)
                                   for index in range(len(SLEWS))]
                            for word, edge in (("rise", 1), ("fall", 0))}

    capacitance = {}
    for pin in cell.inputs:
        figures = {}
        for word, edge in (("rise", 1), ("fall", 0)):
            values = []
            for side in side_states(cell, pin):
                outcome = find(pin, side, edge)
                values.append(outcome.points[outcome.run.points.index(CAPACITANCE_POINT)]["capacitance"])
            figures[word] = max(values)
        capacitance[pin] = figures

    return CellTables(cell, corner, timing, passive, capacitance, leakage.watts)


# library text

def number(value):
    return f"{value:.6g}"


def index_lines(indent, *axes):
    return [f'{indent}index_{at} ("{", ".join(number(value) for value in axis)}");' for at, axis in enumerate(axes, 1)]


def table_lines(indent, kind, template, rows, axes):
    lines = [f"{indent}{kind} ({template}) {{", *index_lines(indent + "  ", *axes), f"{indent}  values ( \\"]
    body = [f'{indent}    "{", ".join(number(value) for value in row)}"' for row in rows]
    lines += [line + (", \\" if at < len(body) - 1 else " \\") for at, line in enumerate(body)]
    return lines + [f"{indent}  );", f"{indent}}}"]


def header_lines(corner):
    name = corner.library
    return [
        f"/* generated by {GENERATOR} from build/extracted and the cells' metadata */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(MAX_CAPACITANCE)};",
        f"  default_max_transition : {number(MAX_TRANSITION)};",
        "  default_output_pin_cap : 0;",
        f"  input_threshold_pct_fall : {DELAY_THRESHOLD * 100:g};",
        f"  input_threshold_pct_rise : {DELAY_THRESHOLD * 100:g};",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  output_threshold_pct_fall : {DELAY_THRESHOLD * 100:g};",
        f"  output_threshold_pct_rise : {DELAY_THRESHOLD * 100:g};",
        f"  slew_derate_from_library : {SLEW_DERATE:g};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOWER * 100:g};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOWER * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_UPPER * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_UPPER * 100:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  power_lut_template (POWER_7x7ds1) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        *index_lines("    ", SLEWS, LOADS),
        "  }",
        "  lu_table_template (TIMING_DELAY_7x7ds1) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        *index_lines("    ", SLEWS, LOADS),
        "  }",
        "  power_lut_template (passive_POWER_7x1ds1) {",
        "    variable_1 : input_transition_time;",
        *index_lines("    ", SLEWS),
        "  }",
    ]


def cell_lines(tables, area):
    cell = tables.cell
    leakage = [watts * 1e12 for watts in tables.leakage]
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(leakage) / len(leakage))};"]
    for vector, value in zip(vectors(cell), leakage):
        lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{condition(vector)}";', "    }"]

    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{logic.render(cell.trees[output])}";',
                  f"      max_capacitance : {number(MAX_CAPACITANCE)};", f"      max_transition : {number(MAX_TRANSITION)};"]
        entries = [entry for entry in tables.timing if entry["output"] == output]
        for entry in entries:
            lines += ["      timing () {", f'        related_pin : "{entry["pin"]}";',
                      f"        timing_sense : {entry['sense']};", "        timing_type : combinational;"]
            if entry["when"]:
                lines.append(f'        when : "{entry["when"]}";')
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table_lines("        ", kind, "TIMING_DELAY_7x7ds1", entry[kind], (SLEWS, LOADS))
            lines.append("      }")
        for entry in entries:
            lines += ["      internal_power () {", f'        related_pin : "{entry["pin"]}";']
            if entry["when"]:
                lines.append(f'        when : "{entry["when"]}";')
            for kind in ("rise_power", "fall_power"):
                lines += table_lines("        ", kind, "POWER_7x7ds1", entry[kind], (SLEWS, LOADS))
            lines.append("      }")
        lines.append("    }")

    for pin in cell.inputs:
        rise, fall = tables.capacitance[pin]["rise"], tables.capacitance[pin]["fall"]
        lines += [f"    pin ({pin}) {{", '      direction : "input";', f"      max_transition : {number(MAX_TRANSITION)};",
                  f"      capacitance : {number(max(rise, fall))};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
        if pin in tables.passive:
            lines.append("      internal_power () {")
            for word in ("rise", "fall"):
                lines += table_lines("        ", f"{word}_power", "passive_POWER_7x1ds1", [tables.passive[pin][word]], (SLEWS,))
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def library_text(corner, cells):
    """cells: [(CellTables, area)]."""
    lines = header_lines(corner)
    for tables, area in cells:
        lines += cell_lines(tables, area)
    return "\n".join(lines + ["}", ""])


# work

class Workers:
    """A folder under build/char/ for each worker, handed out while a run lasts."""

    def __init__(self, root, count):
        self.free = queue.Queue()
        for index in range(count):
            folder = root / f"worker{index}"
            prepare(folder)
            self.free.put(folder)

    def call(self, function, *arguments):
        folder = self.free.get()
        try:
            return function(*arguments, folder)
        finally:
            self.free.put(folder)


def cores():
    """Cores this process may run on, which taskset and CI runners can limit below the machine's."""
    return len(os.sched_getaffinity(0)) or 1


def characterise(cells, corners, root=None, workers=None):
    """{corner name: [CellTables]}, and the outcomes for the summary. Raises with every failure."""
    root = root or kit.BUILD / "char"
    count = workers or cores()
    pool = Workers(root, count)
    jobs = []
    for corner in corners:
        for cell in cells:
            jobs.append(("leakage", cell, None, corner))
            jobs += [("run", cell, run, corner) for run in runs(cell, corner)]

    def work(job):
        kind, cell, run, corner = job
        try:
            if kind == "leakage":
                return pool.call(simulate_leakage, cell, corner)
            return pool.call(simulate, cell, run, corner)
        except CharacteriseError as error:
            return error

    with ThreadPoolExecutor(max_workers=count) as executor:
        results = list(executor.map(work, jobs))
    errors = [result for result in results if isinstance(result, CharacteriseError)]
    if errors:
        raise CharacteriseError("\n".join(str(error) for error in errors))

    outcomes = {(result.run.cell, result.run.corner, result.run.pin, result.run.side, result.run.edge): result
                for result in results if isinstance(result, Outcome)}
    leakages = {(result.cell, result.corner): result for result in results if isinstance(result, Leakage)}
    tables = {corner.name: [collect(cell, corner, outcomes, leakages[(cell.name, corner.name)]) for cell in cells]
              for corner in corners}
    return tables, results


def summary(results, wall_seconds, count):
    lines = [f"{'cell':14} {'corner':16} {'arc':48} {'points':>6} {'core s':>8} {'wall s':>8}"]
    per_corner = {}
    for result in results:
        if isinstance(result, Outcome):
            cell, corner, arc, points = result.run.cell, result.run.corner, result.run.arc, len(result.points)
        else:
            cell, corner, arc, points = result.cell, result.corner, "leakage", len(result.watts)
        per_corner[corner] = per_corner.get(corner, 0) + result.core_seconds
        lines.append(f"{cell:14} {corner:16} {arc:48} {points:6d} {result.core_seconds:8.2f} {result.wall_seconds:8.2f}")
    lines.append("")
    for corner, seconds in per_corner.items():
        lines.append(f"corner {corner}: {seconds:.1f} core-s ({seconds / 60:.2f} core-min)")
    total = sum(per_corner.values())
    lines.append(f"total: {len(results)} runs, {total:.1f} core-s ({total / 60:.2f} core-min), "
                 f"{wall_seconds:.1f} s wall-clock on {count} workers")
    return "\n".join(lines) + "\n"


def arc_list(cell):
    lines = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for sense, states, when in arc_groups(cell, output, pin):
                lines.append(f"{cell.name} {pin} -> {output} {sense}" + (f' when "{when}"' if when else "")
                             + f" ({len(states)} side states)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of the cells from their extracted netlists")
    parser.add_argument("cells", nargs="*", help="cell names (default every cell with metadata)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    options = parser.parse_args(argv)

    names = options.cells or all_cells()
    corners = [CORNERS[name] for name in (options.corner or list(CORNERS))]
    # runs of different corners may go side by side, so each set of corners has its own folders
    root = kit.BUILD / "char" / "-".join(corner.name for corner in corners)
    start = time.monotonic()
    try:
        cells = [load_cell(name) for name in names]
        areas = {cell.name: lef_area(cell.name) for cell in cells}
        for cell in cells:
            print("\n".join(arc_list(cell)))
        tables, results = characterise(cells, corners, root)
    except (CharacteriseError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"error: characterisation crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    folder = kit.BUILD / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = folder / f"{corner.library}.lib"
        path.write_text(library_text(corner, [(found, areas[found.cell.name]) for found in tables[corner.name]]))
        print(f"wrote {path.relative_to(kit.PROJECT)}")

    text = summary(results, time.monotonic() - start, cores())
    (root / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
