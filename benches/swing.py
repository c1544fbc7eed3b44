import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from etal import kit  # noqa: E402
from etal.logic import FunctionError, compile_function  # noqa: E402
import levels  # noqa: E402

CORNERS = levels.CORNERS

# signoff's least time a vector is held for a cell without Liberty
STEP = 6e-9
EDGE = 100e-12
SAMPLE_BEFORE = 10e-12
MAX_STEP = 20e-12
LOAD = 5e-15

# a full-swing output must settle within 10 % of vdd of its rail, as signoff's logic check asks
SWING = 0.10

# a carry output drives the carry input of the next cell, as in a ripple chain
CARRY_OUTPUT = "CO"
CARRY_INPUTS = ("CI", "CI_N")


class SwingError(Exception):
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
    full_swing: dict


def read_metadata(name, cells_dir):
    path = Path(cells_dir) / name / f"{name}.toml"
    if not path.is_file():
        raise SwingError(f"cell {name}: no metadata {path}")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise SwingError(f"cell {name}: cannot read {path}: {error}") from error


def load_cell(name, netlist, cells_dir):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SwingError(f"cell {name}: no netlist {netlist} (run signoff extract)")
    data = read_metadata(name, cells_dir)
    try:
        ports = levels.subckt_ports(netlist, name)
    except levels.SimulationError as error:
        raise SwingError(f"cell {name}: {error}") from error
    pins = data.get("pins", {})
    if sorted(pins) != sorted(ports):
        raise SwingError(f"cell {name}: metadata pins {sorted(pins)} differ from netlist ports {ports}")

    # vectors follow the metadata's pin order, whatever order the extractor gave the ports
    def having(role):
        return [pin for pin in pins if pins[pin] == role]

    power, ground = having("power"), having("ground")
    if len(power) != 1 or len(ground) != 1:
        raise SwingError(f"cell {name}: needs exactly one power and one ground pin")
    inputs, outputs = having("input"), having("output")
    functions = data.get("function", {})
    for output in outputs:
        if output not in functions:
            raise SwingError(f"cell {name}: no function for {output}")
    try:
        reduced = levels.reduced_swing(data, outputs, f"cell {name}")
    except levels.SimulationError as error:
        raise SwingError(str(error)) from error
    return Cell(name, netlist, ports, inputs, outputs, power[0], ground[0], dict(functions),
                {output: output not in reduced for output in outputs})


# every ordered pair of input vectors once: an Euler circuit of the complete directed graph

def pair_sequence(count):
    """Vector indices in which each vector follows each other one exactly once, from vector 0."""
    if count < 2:
        return [0]
    unused = {vector: [other for other in range(count) if other != vector] for vector in range(count)}
    stack, circuit = [0], []
    while stack:
        vector = stack[-1]
        if unused[vector]:
            stack.append(unused[vector].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def vectors(cell):
    count = len(cell.inputs)
    return [{pin: (index >> (count - 1 - bit)) & 1 for bit, pin in enumerate(cell.inputs)}
            for index in range(2 ** count)]


def expected(cell):
    table = vectors(cell)
    return {output: [compile_function(cell.functions[output], cell.inputs)(vector) for vector in table]
            for output in cell.outputs}


def pwl(sequence, bit, vdd):
    points = [(0.0, bit(sequence[0]))]
    for step in range(1, len(sequence)):
        points += [(step * STEP, bit(sequence[step - 1])), (step * STEP + EDGE, bit(sequence[step]))]
    return "pwl(" + " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in points) + ")"


def carry_input(cell):
    return next((pin for pin in CARRY_INPUTS if pin in cell.inputs), None) if CARRY_OUTPUT in cell.outputs else None


def measure_name(output, step):
    return f"sw_{output.lower()}_{step}"


def swing_deck(cell, corner, sequence):
    vdd = CORNERS[corner][1]
    table = vectors(cell)
    lines = [f"swing {cell.name} {corner}", *levels.corner_lines(corner), f".include {cell.netlist}",
             f"vpower {cell.power} 0 {vdd}", f"vground {cell.ground} 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{pin} {pin} 0 {pwl(sequence, lambda index: table[index][pin], vdd)}")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")

    # the next cell of a ripple chain takes CO on its carry input and the same other inputs
    chained = carry_input(cell)
    if chained:
        nets = {port: f"next_{port}" for port in cell.outputs}
        nets.update({pin: pin for pin in cell.inputs if pin != chained})
        nets.update({chained: CARRY_OUTPUT, cell.power: cell.power, cell.ground: cell.ground})
        lines.append(f"xnext {' '.join(nets[port] for port in cell.ports)} {cell.name}")
        lines += [f"cnext_{output} next_{output} 0 {LOAD:g}" for output in cell.outputs]
    lines += [f"cload_{output} {output} 0 {LOAD:g}" for output in cell.outputs if not (chained and output == CARRY_OUTPUT)]

    for step in range(1, len(sequence)):
        at = (step + 1) * STEP - SAMPLE_BEFORE
        for output in cell.outputs:
            lines.append(f".meas tran {measure_name(output, step)} find v({output}) at={at:.6g}")
    lines += [".option method=gear", f".tran 10p {len(sequence) * STEP:.6g} 0 {MAX_STEP:g}", ".end", ""]
    return "\n".join(lines)


def label(cell, index):
    return levels.label(vectors(cell)[index])


def transition(cell, sequence, step):
    return f"{label(cell, sequence[step - 1])} to {label(cell, sequence[step])}"


def parse_swing(log, cell, corner, sequence, returncode=0):
    names = {measure_name(output, step): transition(cell, sequence, step)
             for step in range(1, len(sequence)) for output in cell.outputs}

    def when(time):
        step = min(max(int(time // STEP), 1), len(sequence) - 1)
        return transition(cell, sequence, step)

    try:
        values = levels.read_measurements(log, names, f"cell {cell.name} corner {corner}", when, returncode)
    except levels.SimulationError as error:
        raise SwingError(str(error)) from error
    return {output: [values[measure_name(output, step)] for step in range(1, len(sequence))] for output in cell.outputs}


def worst(samples):
    """(lowest high, highest low) over (level, expected bit, where) samples; None where a side has no sample."""
    highs = [(level, where) for level, bit, where in samples if bit]
    lows = [(level, where) for level, bit, where in samples if not bit]
    high = min(highs, key=lambda item: item[0]) if highs else None
    low = max(lows, key=lambda item: item[0]) if lows else None
    return high, low


def rails_pass(high, low, vdd):
    return (high is None or high[0] >= vdd * (1 - SWING)) and (low is None or low[0] <= vdd * SWING)


def judge(cell, corner, sequence, found):
    vdd = CORNERS[corner][1]
    rows = []
    for output, wanted in expected(cell).items():
        samples = [(level, wanted[sequence[step]], transition(cell, sequence, step))
                   for step, level in enumerate(found[output], 1)]
        high, low = worst(samples)
        rows.append({"cell": cell.name, "corner": corner, "output": output, "vdd": vdd, "high": high, "low": low,
                     "full_swing": cell.full_swing[output],
                     "passed": rails_pass(high, low, vdd) if cell.full_swing[output] else None})
    return rows


def envelope(rows):
    """Per cell and output over every corner: the highest 0 and the lowest 1, and whether they separate."""
    merged = {}
    for row in rows:
        key = (row["cell"], row["output"])
        high, low = merged.get(key, (None, None))
        if row["high"] and (high is None or row["high"][0] < high[0]):
            high = (row["high"][0], f"{row['corner']} {row['high'][1]}")
        if row["low"] and (low is None or row["low"][0] > low[0]):
            low = (row["low"][0], f"{row['corner']} {row['low'][1]}")
        merged[key] = (high, low)
    return {key: (high, low, high is not None and low is not None and low[0] < high[0])
            for key, (high, low) in merged.items()}


def simulate(cell, corner, folder):
    levels.prepare(folder)
    sequence = pair_sequence(2 ** len(cell.inputs))
    try:
        log, returncode = levels.run_ngspice(folder, swing_deck(cell, corner, sequence), f"cell {cell.name} corner {corner}")
    except levels.SimulationError as error:
        raise SwingError(str(error)) from error
    return sequence, parse_swing(log, cell, corner, sequence, returncode)


def bench(name, netlist, corner, cells_dir, root):
    where = f"cell {name} corner {corner}"
    try:
        cell = load_cell(name, netlist, cells_dir)
        expected(cell)
        sequence, found = simulate(cell, corner, Path(root) / f"{name}-{corner}")
    except (SwingError, levels.SimulationError, FunctionError, kit.KitError) as error:
        message = str(error)
        return None, message if message.startswith(f"cell {name}") else f"{where}: {message}"
    return judge(cell, corner, sequence, found), None


def show(rows):
    print(f"{'cell':12} {'corner':16} {'output':6} {'lowest high/mV':>14}  {'transition':38} "
          f"{'highest low/mV':>14}  {'transition':38} result")
    for row in rows:
        high = row["high"] or (float("nan"), "-")
        low = row["low"] or (float("nan"), "-")
        result = "reported" if row["passed"] is None else "pass" if row["passed"] else "FAIL"
        print(f"{row['cell']:12} {row['corner']:16} {row['output']:6} {high[0] * 1e3:14.1f}  {high[1]:38} "
              f"{low[0] * 1e3:14.1f}  {low[1]:38} {result}")
    print()
    print("envelope over both corners")
    for (cell, output), (high, low, separate) in envelope(rows).items():
        high_text = f"{high[0] * 1e3:.1f} mV ({high[1]})" if high else "none"
        low_text = f"{low[0] * 1e3:.1f} mV ({low[1]})" if low else "none"
        gap = f", gap {(high[0] - low[0]) * 1e3:.1f} mV" if high and low else ""
        print(f"{cell:12} {output:6} lowest high {high_text}, highest low {low_text}: "
              f"{'separate' if separate else 'overlap'}{gap}")


def all_cells(cells_dir):
    return sorted(path.parent.name for path in Path(cells_dir).glob("*/*.toml") if path.stem == path.parent.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="output levels of extracted cells over every ordered pair of "
                                                 "input vectors")
    parser.add_argument("--cell", action="append", help="cell name (default every cell under cells/)")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="netlist of a cell (default build/extracted/CELL.spice)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--cells-dir", type=Path, default=kit.PROJECT / "cells")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    options = parser.parse_args(argv)

    netlists = {}
    for text in options.netlist:
        name, _, path = text.partition("=")
        if not path:
            print(f"error: --netlist {text!r} is not CELL=PATH", file=sys.stderr)
            return 2
        netlists[name] = Path(path)
    names = options.cell or all_cells(options.cells_dir)
    if not names:
        print(f"error: no cells under {options.cells_dir}", file=sys.stderr)
        return 2
    corners = options.corner or list(CORNERS)
    runs = [(name, netlists.get(name, kit.BUILD / "extracted" / f"{name}.spice"), corner)
            for name in names for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, min(options.jobs, len(runs)))) as pool:
        outcomes = list(pool.map(lambda run: bench(*run, options.cells_dir, kit.BUILD / "swing"), runs))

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
