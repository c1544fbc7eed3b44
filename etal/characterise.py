import argparse
import itertools
import math
import os
import queue
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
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
LONGEST = 100e-9
SETTLED = 0.02

# a slow input edge may take a step of up to its ramp over RAMP_STEPS, never below MAX_STEP
RAMP_STEPS = 50

# each point stops at the end of its ramp plus the cell's floor plus SETTLE_TAUS output time constants,
# both measured by a probe of the cell at the fastest edge. Every run still checks that its outputs
# reached their rails, so a stop set too short fails the build instead of shifting a table.
SETTLE_TAUS = 4
FLOOR_MARGIN = 2
FLOOR_LEAST = 0.1e-9

# the probe runs long enough for any output resistance up to PROBE_OHMS
PROBE_OHMS = 40e3
PROBE_FLOOR = 2e-9
PROBE_TAUS = 5
PROBE_POINTS = ((SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]))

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
    # test cases outside the rows (row = false) have no Liberty
    return kit.cell_names(rows_only=True)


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

def ramp_time(slew):
    return slew * 1e-9 * RAMP_PER_SLEW


@dataclass(frozen=True)
class Settling:
    """When the outputs of one cell at one corner have settled: a floor after the ramp and a resistance."""
    ohms: float
    floor: float
    taus: float = SETTLE_TAUS

    def stop(self, slew, load):
        return min(EDGE_START + ramp_time(slew) + self.floor + self.taus * self.ohms * load * 1e-12, LONGEST)

    def text(self):
        return f"{self.ohms / 1e3:.3g} kohm, {self.floor * 1e9:.3g} ns floor"


PROBE = Settling(PROBE_OHMS, PROBE_FLOOR, PROBE_TAUS)


def max_step(slew, least=MAX_STEP):
    return max(least, ramp_time(slew) / RAMP_STEPS)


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


def source_levels(run, corner):
    """(start, end) in volts of every input over a run's edge."""
    side = dict(run.side)
    levels = {}
    for pin, level in side.items():
        levels[pin] = (level * corner.vdd, level * corner.vdd)
    levels[run.pin] = ((1 - run.edge) * corner.vdd, run.edge * corner.vdd)
    return levels


def pwl(start, end, slew):
    return f"0 {start:g} {EDGE_START:g} {start:g} {EDGE_START + ramp_time(slew):.6g} {end:g}"


def standing_index(steps, index):
    """The step whose operating point holds the standing currents of a step: the first of its run."""
    run = steps[index][0]
    while index and steps[index - 1][0] == run:
        index -= 1
    return index


def transient_deck(cell, steps, corner, title, least_step=MAX_STEP):
    """One ngspice deck that runs each step (run, slew, load, stop) in turn; sources and loads are altered
    between steps, so the netlist and models are read once."""
    first = steps[0][0]
    check_ports(cell, first.where)
    vdd = corner.vdd
    levels = source_levels(first, corner)
    slew, load = steps[0][1], steps[0][2]
    lines = [title, *model_lines(corner), f".include {cell.netlist}", OPTIONS,
             f"v{cell.power} {cell.power} 0 {vdd:g}", f"v{cell.ground} {cell.ground} 0 0"]
    lines += [f"v{pin} {pin} 0 pwl({pwl(*levels[pin], slew)})" for pin in cell.inputs]
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines += [f"cload_{output} {output} 0 {load * 1e-12:.6g}" for output in cell.outputs]

    lines += [".control", "set num_threads=1"]
    for index, (run, slew, load, stop) in enumerate(steps):
        check_ports(cell, run.where)
        levels = source_levels(run, corner)
        if standing_index(steps, index) == index:
            # standing currents at the run's final vector, which a point's last time step may not have reached
            lines += [f"alter @v{pin}[pwl] = [ 0 {end:g} 1 {end:g} ]" for pin, (_, end) in levels.items()]
            lines += ["op", f"let {measure_name('dcsupply', index)} = i(v{cell.power})",
                      f"let {measure_name('dcinput', index)} = i(v{run.pin})",
                      f"print {measure_name('dcsupply', index)} {measure_name('dcinput', index)}"]
        if index or standing_index(steps, index) == index:
            lines += [f"alter @v{pin}[pwl] = [ {pwl(*levels[pin], slew)} ]" for pin in cell.inputs]
            lines += [f"alter cload_{output} {load * 1e-12:.6g}" for output in cell.outputs]
        until = measured_until(stop)
        lines.append(f"tran 1p {stop:.6g} 0 {max_step(slew, least_step):.6g}")
        switching = dict(run.switching)
        for output in cell.outputs:
            if output in switching:
                word = "rise" if switching[output] else "fall"
                band = (1 - SETTLED) * vdd if switching[output] else SETTLED * vdd
                for kind, share in (("mid", DELAY_THRESHOLD), ("low", SLEW_LOWER), ("high", SLEW_UPPER)):
                    lines.append(f"meas tran {measure_name(kind, index, output)} when v({output})={share * vdd:.6g} {word}=last")
                lines.append(f"meas tran {measure_name('band', index, output)} when v({output})={band:.6g} {word}=last")
            lines.append(f"meas tran {measure_name('end', index, output)} find v({output}) at={until:.6g}")
        for kind, source in (("supply", cell.power), ("input", run.pin)):
            lines.append(f"meas tran {measure_name('q' + kind, index)} integ i(v{source}) from=0 to={until:.6g}")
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


def steps_of(run, settling):
    return [(run, slew, load, settling.stop(slew, load)) for slew, load in run.points]


def simulate_steps(cell, steps, corner, folder, stem, where, least_step=MAX_STEP,
                   late="it settles after the computed stop"):
    """[point dict] of every step; a step's output that has not settled by its stop fails the run."""
    vdd = corner.vdd
    deck = transient_deck(cell, steps, corner, stem, least_step)
    log, returncode, core, wall = ngspice(folder, stem, deck, where)

    names = []
    for index, (run, *_) in enumerate(steps):
        names += [measure_name(kind, index, output) for output, _ in run.switching for kind in ("mid", "low", "high")]
        names += [measure_name("end", index, output) for output in cell.outputs]
        names += [measure_name(kind, index) for kind in ("qsupply", "qinput")]
        if standing_index(steps, index) == index:
            names += [measure_name(kind, index) for kind in ("dcsupply", "dcinput")]

    def point_text(name):
        run, slew, load, _ = steps[point_index(name)]
        return f"{run.arc}, slew {slew:g} ns, load {load:g} pF"

    values = read_values(log, names, where, point_text, returncode)

    points = []
    for index, (run, slew, load, stop) in enumerate(steps):
        switching = dict(run.switching)
        before = dict(run.side) | {run.pin: 1 - run.edge}
        levels = cell.output_levels(before) | switching
        until = measured_until(stop)
        for output in cell.outputs:
            end = values[measure_name("end", index, output)]
            if abs(end - levels[output] * vdd) > SETTLED * vdd:
                raise CharacteriseError(
                    f"{run.where}: {output} is at {end:.4g} V at the stop ({until * 1e9:.4g} ns) of the point at "
                    f"slew {slew:g} ns, load {load:g} pF, not within {SETTLED:.0%} of vdd of its rail; {late}")
        middle = EDGE_START + ramp_time(slew) / 2
        delays, slews, bands = {}, {}, {}
        for output in switching:
            delays[output] = (values[measure_name("mid", index, output)] - middle) * 1e9
            lower, upper = (values[measure_name(kind, index, output)] for kind in ("low", "high"))
            slews[output] = abs(upper - lower) / SLEW_DERATE * 1e9
            band = values.get(measure_name("band", index, output))
            bands[output] = None if band is None else (band - EDGE_START - ramp_time(slew)) * 1e9
        standing = standing_index(steps, index)
        supply = values[measure_name("qsupply", index)] - values[measure_name("dcsupply", standing)] * until
        charge = values[measure_name("qinput", index)] - values[measure_name("dcinput", standing)] * until
        # the charge that the supply put on a rising load, from where the load ended
        stored = sum(load * 1e-12 * values[measure_name("end", index, output)]
                     for output, level in run.switching if level)
        points.append({
            "delay": delays,
            "slew": slews,
            # ns from the end of the ramp until the output stays within its rail band
            "settle": bands,
            "stop": (stop - EDGE_START - ramp_time(slew)) * 1e9,
            # pJ drawn from the supply beyond its standing current, and what of it the rising loads hold
            "energy": -supply * vdd * 1e12,
            "stored": stored * vdd * 1e12,
            # pF, charge over swing
            "capacitance": abs(charge) / vdd * 1e12,
        })
    return points, core, wall


def simulate(cell, run, corner, settling, folder, least_step=MAX_STEP):
    points, core, wall = simulate_steps(cell, steps_of(run, settling), corner, folder, run.stem, run.where, least_step)
    return Outcome(run, points, core, wall)


# probe

def probe_steps(cell, corner):
    """Every switching run at the fastest edge, into the lightest load for the floor and into the heaviest for the
    resistance. Arcs of one output can differ in drive, as where an output is passed from an inner node or from
    an input, so every run is probed."""
    switching = [run for run in runs(cell, corner) if run.switching]
    for output in cell.outputs:
        for level in (1, 0):
            if not any((output, level) in run.switching for run in switching):
                raise CharacteriseError(f"cell {cell.name} corner {corner.name}: no arc {'raises' if level else 'lowers'} {output}")
    return [(run, *point, PROBE.stop(*point)) for point in PROBE_POINTS for run in switching]


def settling_from(measures):
    """Settling from [(light-load settle after the ramp in ns, heavy-load 20-80% slew in ns, heavy load in pF)]:
    the largest floor and the largest resistance over them."""
    if not measures:
        raise CharacteriseError("no probe measurement to set the stop time from")
    floor = max(FLOOR_LEAST, FLOOR_MARGIN * max(settle for settle, _, _ in measures) * 1e-9)
    ohms = max(slew * 1e-9 / (load * 1e-12 * math.log((1 - SLEW_LOWER) / (1 - SLEW_UPPER)))
               for _, slew, load in measures)
    return Settling(ohms, floor)


@dataclass
class Probe:
    cell: str
    corner: str
    settling: Settling
    points: int
    core_seconds: float
    wall_seconds: float


def simulate_probe(cell, corner, folder):
    steps = probe_steps(cell, corner)
    where = f"cell {cell.name} arc probe corner {corner.name}"
    late = f"it does not settle within the probe's own stop ({PROBE.text()})"
    points, core, wall = simulate_steps(cell, steps, corner, folder, f"{cell.name}-{corner.name}-probe", where,
                                        late=late)
    light, heavy = PROBE_POINTS
    measures = []
    for index, (run, slew, load, _) in enumerate(steps):
        for output, _ in run.switching:
            settle = points[index]["settle"][output]
            if settle is None:
                raise CharacteriseError(f"cell {cell.name} arc {run.arc} corner {corner.name}: {output} never came "
                                        f"within {SETTLED:.0%} of vdd of its rail in the probe at slew {slew:g} ns, "
                                        f"load {load:g} pF")
            if (slew, load) == light:
                measures.append((settle, 0.0, heavy[1]))
            else:
                measures.append((0.0, points[index]["slew"][output], load))
    return Probe(cell.name, corner.name, settling_from(measures), len(steps), core, wall)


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
    """Per switching output at each point, pJ: supply energy less the charge it put on the rising loads, at vdd."""
    count = len(outcome.run.switching)
    energies = [{"energy": (point["energy"] - point["stored"]) / count} for point in outcome.points]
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
    """{corner name: [CellTables]}, and every result for the summary. Raises with every failure."""
    root = root or kit.BUILD / "char"
    count = workers or cores()
    pool = Workers(root, count)

    def guarded(function, *arguments):
        try:
            return pool.call(function, *arguments)
        except CharacteriseError as error:
            return error

    # the probe of a cell and corner sets the stop times of its runs, so its runs start once it is done
    with ThreadPoolExecutor(max_workers=count) as executor:
        probes = {executor.submit(guarded, simulate_probe, cell, corner): (cell, corner)
                  for corner in corners for cell in cells}
        leakages = [executor.submit(guarded, simulate_leakage, cell, corner) for corner in corners for cell in cells]
        started = {}
        for future in as_completed(probes):
            probe = future.result()
            if isinstance(probe, Probe):
                cell, corner = probes[future]
                started[(cell.name, corner.name)] = [executor.submit(guarded, simulate, cell, run, corner, probe.settling)
                                                     for run in runs(cell, corner)]
        results = [future.result() for future in probes] + [future.result() for future in leakages]
        results += [future.result() for corner in corners for cell in cells
                    for future in started.get((cell.name, corner.name), [])]
    errors = [result for result in results if isinstance(result, CharacteriseError)]
    if errors:
        raise CharacteriseError("\n".join(str(error) for error in errors))

    outcomes = {(result.run.cell, result.run.corner, result.run.pin, result.run.side, result.run.edge): result
                for result in results if isinstance(result, Outcome)}
    leakage = {(result.cell, result.corner): result for result in results if isinstance(result, Leakage)}
    tables = {corner.name: [collect(cell, corner, outcomes, leakage[(cell.name, corner.name)]) for cell in cells]
              for corner in corners}
    return tables, results


def summary(results, wall_seconds, count):
    lines = [f"{'cell':14} {'corner':16} {'arc':48} {'points':>6} {'core s':>8} {'wall s':>8} {'margin ns':>9}"]
    per_corner = {}
    for result in results:
        margin = ""
        if isinstance(result, Outcome):
            cell, corner, arc, points = result.run.cell, result.run.corner, result.run.arc, len(result.points)
            spare = [point["stop"] - settle for point in result.points for settle in point["settle"].values()
                     if settle is not None]
            margin = f"{min(spare):9.3f}" if spare else ""
        elif isinstance(result, Probe):
            cell, corner, arc, points = result.cell, result.corner, f"probe: {result.settling.text()}", result.points
        else:
            cell, corner, arc, points = result.cell, result.corner, "leakage", len(result.watts)
        per_corner[corner] = per_corner.get(corner, 0) + result.core_seconds
        lines.append(f"{cell:14} {corner:16} {arc:48} {points:6d} {result.core_seconds:8.2f} {result.wall_seconds:8.2f}"
                     f" {margin}".rstrip())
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
