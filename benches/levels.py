import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etal import kit  # noqa: E402
from etal.logic import FunctionError, compile_function  # noqa: E402,F401

CORNERS = {
    "typ_1p20V_25C": ("mos_tt", 1.20, 25),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125),
}

LOAD = 300e-15
EDGE = 100e-12

# 1% settling into 300 fF took at most 16.3 ns (typ) and 25.1 ns (slow) over every vector of the four
# library cells, both in etal_fa_1, whose outputs are passed from inner nodes, so 50 ns leaves 2.0 times
# the slow figure
HOLD = 50e-9

SWING = 0.10


class SimulationError(Exception):
    pass


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    power: str
    ground: str
    functions: dict
    # outputs judged against the rails; the metadata's reduced_swing are reported only
    full_swing: dict


# cell data

def load_cell(name):
    folder = kit.PROJECT / "cells" / name
    netlist = folder / f"{name}.spice"
    metadata = folder / f"{name}.toml"
    for path in (netlist, metadata):
        if not path.is_file():
            raise SimulationError(f"missing {path.relative_to(kit.PROJECT)}")

    ports = subckt_ports(netlist, name)
    with open(metadata, "rb") as stream:
        data = tomllib.load(stream)
    pins = data.get("pins", {})
    if sorted(pins) != sorted(ports):
        raise SimulationError(f"toml pins {sorted(pins)} differ from subckt ports {ports}")

    def having(role):
        return [port for port in ports if pins[port] == role]

    power, ground = having("power"), having("ground")
    if len(power) != 1 or len(ground) != 1:
        raise SimulationError("needs exactly one power and one ground pin")
    outputs = having("output")
    reduced = reduced_swing(data, outputs, metadata.name)
    return Cell(name, netlist, ports, having("input"), outputs, power[0], ground[0], dict(data.get("function", {})),
                {output: output not in reduced for output in outputs})


def reduced_swing(data, outputs, where):
    """The outputs that the metadata lists as not reaching their rails."""
    reduced = data.get("reduced_swing", [])
    if not isinstance(reduced, list) or not all(isinstance(pin, str) for pin in reduced):
        raise SimulationError(f"{where}: reduced_swing is {reduced!r}, not a list of output names")
    for pin in reduced:
        if pin not in outputs:
            raise SimulationError(f"{where}: reduced_swing names {pin}, which is not an output")
    return set(reduced)


def subckt_ports(netlist, name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SimulationError(f"no .subckt {name} in {netlist.name}")


def vectors(cell):
    count = len(cell.inputs)
    return [{pin: (index >> (count - 1 - bit)) & 1 for bit, pin in enumerate(cell.inputs)}
            for index in range(2 ** count)]


def expected(cell):
    table = {}
    for output in cell.outputs:
        if output not in cell.functions:
            raise FunctionError(f"no function for {output}")
        function = compile_function(cell.functions[output], cell.inputs)
        table[output] = [function(vector) for vector in vectors(cell)]
    return table


def label(vector):
    return " ".join(f"{pin}={value}" for pin, value in vector.items())


# ngspice

def model_lib():
    return kit.ngspice_models() / "cornerMOSlv.lib"


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit.ngspice_osdi() / "psp103.osdi"
    for path in (model_lib(), osdi):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def corner_lines(corner):
    lib, vdd, temp = CORNERS[corner]
    return [f".lib {model_lib()} {lib}", f".temp {temp}"]


def run_ngspice(folder, deck, where):
    (folder / "deck.cir").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SimulationError(f"{place(where, None)}: cannot start ngspice ({error})") from error
    (folder / "ngspice.log").write_text(result.stdout)
    return result.stdout, result.returncode


def place(where, vector):
    return f"{where}, every vector" if vector is None else f"{where} vector {vector}"


FAULTS = re.compile(r"error|fatal|timestep too small|aborted|singular matrix|failed", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def read_measurements(log, names, where, when=None, returncode=0):
    """Map measurement name to value; names maps each name to the vector it belongs to.

    when, if given, turns a simulation time into the vector being simulated then.
    """
    lowered = {name.lower(): name for name in names}
    for line in log.splitlines():
        if not FAULTS.search(line):
            continue
        vector = None
        for word in re.findall(r"\w+", line.lower()):
            if word in lowered:
                vector = names[lowered[word]]
                break
        else:
            time = re.search(r"time\s*=\s*([-+0-9.eE]+)", line)
            if time and when:
                vector = when(float(time.group(1)))
        raise SimulationError(f"{place(where, vector)}: ngspice reports {line.strip()!r}")
    if returncode != 0:
        raise SimulationError(f"{place(where, None)}: ngspice exited with {returncode}")

    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in lowered:
            values[lowered[match.group(1)]] = float(match.group(2))
    for name, vector in names.items():
        if name not in values:
            raise SimulationError(f"{place(where, vector)}: no measurement {name}")
    return values


# level bench

def pwl(levels, vdd):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(index * HOLD, levels[index - 1]), (index * HOLD + EDGE, levels[index])]
    return "pwl(" + " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in points) + ")"


def measurement_name(output, index):
    return f"lv_{output}_{index}"


def level_deck(cell, corner):
    vdd = CORNERS[corner][1]
    table = vectors(cell)
    lines = [f"levels {cell.name} {corner}", *corner_lines(corner), f".include {cell.netlist}",
             f"vpower {cell.power} 0 {vdd}", f"vground {cell.ground} 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{pin} {pin} 0 {pwl([vector[pin] for vector in table], vdd)}")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    for output in cell.outputs:
        lines.append(f"cload_{output} {output} 0 {LOAD}")

    # sample just before the next edge starts
    for index in range(len(table)):
        for output in cell.outputs:
            at = (index + 1) * HOLD - 10e-12
            lines.append(f".meas tran {measurement_name(output, index)} find v({output}) at={at:.6g}")
    lines += [f".tran 10p {len(table) * HOLD:.6g}", ".end", ""]
    return "\n".join(lines)


def parse_levels(log, cell, corner, returncode=0):
    table = vectors(cell)
    names = {measurement_name(output, index): label(vector)
             for index, vector in enumerate(table) for output in cell.outputs}

    def when(time):
        return label(table[min(max(int(time // HOLD), 0), len(table) - 1)])

    values = read_measurements(log, names, f"cell {cell.name} corner {corner}", when, returncode)
    return {output: [values[measurement_name(output, index)] for index in range(len(table))]
            for output in cell.outputs}


def extremes(levels, wanted):
    """Lowest level where 1 is expected and highest where 0 is, each with its vector index."""
    highs = [(level, index) for index, (level, bit) in enumerate(zip(levels, wanted)) if bit]
    lows = [(level, index) for index, (level, bit) in enumerate(zip(levels, wanted)) if not bit]
    return (min(highs) if highs else None), (max(lows) if lows else None)


def judge(cell, corner, levels):
    vdd = CORNERS[corner][1]
    table = vectors(cell)
    rows = []
    for output, wanted in expected(cell).items():
        high, low = extremes(levels[output], wanted)
        passed = (high is None or high[0] >= vdd * (1 - SWING)) and (low is None or low[0] <= vdd * SWING)
        # an output listed as reduced swing is reported, not judged
        if not cell.full_swing[output]:
            passed = None
        rows.append({
            "cell": cell.name, "corner": corner, "output": output,
            "high": high and (high[0], label(table[high[1]])),
            "low": low and (low[0], label(table[low[1]])),
            "passed": passed,
        })
    return rows


def simulate(cell, corner, folder):
    prepare(folder)
    log, returncode = run_ngspice(folder, level_deck(cell, corner), f"cell {cell.name} corner {corner}")
    return parse_levels(log, cell, corner, returncode)


def bench(name, corner):
    where = f"cell {name} corner {corner}"
    try:
        cell = load_cell(name)
        expected(cell)
        levels = simulate(cell, corner, kit.BUILD / "levels" / f"{name}-{corner}")
    except (SimulationError, FunctionError, kit.KitError) as error:
        message = str(error)
        if not message.startswith(where):
            message = f"{place(where, None)}: {message}"
        return None, message
    return judge(cell, corner, levels), None


def result_text(passed):
    return "reported" if passed is None else "pass" if passed else "FAIL"


def show(rows):
    print(f"{'cell':12} {'corner':16} {'output':6} {'lowest high/mV':>14}  {'vector':14} "
          f"{'highest low/mV':>14}  {'vector':14} result")
    for row in rows:
        high = row["high"] or (float("nan"), "-")
        low = row["low"] or (float("nan"), "-")
        print(f"{row['cell']:12} {row['corner']:16} {row['output']:6} {high[0] * 1e3:14.3f}  {high[1]:14} "
              f"{low[0] * 1e3:14.3f}  {low[1]:14} {result_text(row['passed'])}")


def all_cells():
    return sorted(path.parent.name for path in (kit.PROJECT / "cells").glob("*/*.spice")
                  if path.stem == path.parent.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="output levels of cell schematics over every input vector")
    parser.add_argument("--cell", action="append", help="cell name (default every cell under cells/)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    options = parser.parse_args(argv)

    cells = options.cell or all_cells()
    corners = options.corner or list(CORNERS)
    runs = [(cell, corner) for cell in cells for corner in corners]
    if not runs:
        print("error: no cells under cells/", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=max(1, min(options.jobs, len(runs)))) as pool:
        outcomes = list(pool.map(lambda run: bench(*run), runs))

    rows = [row for found, _ in outcomes if found for row in found]
    errors = [error for _, error in outcomes if error]
    show(rows)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        return 2
    return 0 if all(row["passed"] is not False for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
