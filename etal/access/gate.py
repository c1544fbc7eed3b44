import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from etal import kit
from etal.decks import access
from etal.decks.common import CELLS, SIGNAL_DIRECTIONS, DeckError, load_rules, read_lef_pins, read_metadata

ROW = Path(__file__).with_name("row.tcl")
LEF = kit.BUILD / "lef/etal.lef"
LOG = kit.BUILD / "access/access.log"
ORIENTATIONS = ("R0", "MY")

PIN_LINE = re.compile(r"^access (\S+) (\S+) (\d+) (-?\d+) (\S+) (\d+)$")
END_LINE = re.compile(r"^access end (\d+) (\d+)$")
NO_ACCESS_LINE = re.compile(r"^#stdCellPinNoAp\s*=\s*(\d+)\s*$")
NO_POINT_LINE = re.compile(r"^\[ERROR DRT-0073\] No access point for (\S+)__(R0|MY)__(\d+)/(\S+) \((\S+)\)\.$")


class AccessError(Exception):
    pass


def signal_pins(lef, cells, cells_dir):
    macros = read_lef_pins(lef)
    pins = {}
    for cell in cells:
        if cell not in macros:
            raise AccessError(f"{lef} has no MACRO {cell}")
        signals = sorted(pin for pin, kind in macros[cell].items() if kind in SIGNAL_DIRECTIONS)
        metadata = read_metadata(cells_dir, cell)
        if metadata is not None:
            declared = sorted(pin for pin, kind in metadata.items() if kind in SIGNAL_DIRECTIONS)
            if declared != signals:
                raise AccessError(f"{cell}: LEF signal pins {' '.join(signals)} differ from the metadata's "
                                  f"{' '.join(declared)}")
        if not signals:
            raise AccessError(f"{cell} has no signal pin in {lef}")
        pins[cell] = signals
    return pins


def expected_placements(pins, offsets):
    return {(cell, orientation, k, pin)
            for cell, names in pins.items() for orientation in ORIENTATIONS for k in range(offsets) for pin in names}


def parse_refusal(text, expected):
    failed = set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        match = NO_POINT_LINE.match(line)
        if match:
            cell, orientation, k, pin, master = match.groups()
            key = (cell, orientation, int(k), pin)
            if master != cell or key not in expected:
                raise AccessError(f"log line {number} names no placement of this row: {line}")
            failed.add(key)
        elif "[ERROR" in line:
            raise AccessError(f"log line {number}: {line}")
    return sorted(failed)


def parse(text, returncode, expected, site_width, pitch):
    # pin access stops the script with DRT-0073 for each pin that has no access point
    failed = parse_refusal(text, expected)
    if failed:
        return None, failed
    if returncode:
        raise AccessError(f"OpenROAD exited with {returncode} and no DRT-0073 line")

    counts, ends, no_access = {}, [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("Error:") or line.startswith("access error"):
            raise AccessError(f"log line {number}: {line}")
        match = NO_ACCESS_LINE.match(line)
        if match:
            no_access.append(int(match.group(1)))
            continue
        if not line.startswith("access "):
            continue
        match = END_LINE.match(line)
        if match:
            ends.append((int(match.group(1)), int(match.group(2))))
            continue
        match = PIN_LINE.match(line)
        if not match:
            raise AccessError(f"log line {number} is not understood: {line}")
        cell, orientation, k, x, pin, count = match.groups()
        k, x = int(k), int(x)
        key = (cell, orientation, k, pin)
        if key in counts:
            raise AccessError(f"log line {number} repeats {cell} {orientation} offset {k} pin {pin}")
        if (x - k * site_width) % pitch:
            raise AccessError(f"log line {number}: {cell} at x = {x} nm is not at site offset {k}")
        counts[key] = int(count)

    if len(ends) != 1:
        raise AccessError(f"the log has {len(ends)} end lines, expected 1")
    if len(no_access) != 1:
        raise AccessError(f"the log has {len(no_access)} #stdCellPinNoAp lines, expected 1")
    missing = sorted(expected - counts.keys())
    if missing:
        raise AccessError(f"the log has no line for {' '.join(map(str, missing[0]))}")
    extra = sorted(counts.keys() - expected)
    if extra:
        raise AccessError(f"the log has an unexpected line for {' '.join(map(str, extra[0]))}")
    placements = len({key[:3] for key in expected})
    if ends[0] != (placements, len(expected)):
        raise AccessError(f"the end line counts {ends[0][0]} placements and {ends[0][1]} pins, "
                          f"expected {placements} and {len(expected)}")
    failed = sorted(key for key, count in counts.items() if count == 0)
    if no_access[0] and not failed:
        raise AccessError(f"pin access counts {no_access[0]} pins with no access point, the database none")
    return counts, failed


def run_openroad(cells, lefs, offsets, log, openroad="openroad"):
    environment = dict(os.environ)
    environment.update({
        "ACCESS_TECH_LEF": str(kit.tech_lef()),
        "ACCESS_LEFS": " ".join(str(path) for path in [kit.stdcell_lef(), *lefs]),
        "ACCESS_CELLS": " ".join(cells),
        "ACCESS_TRACKS": str(kit.make_tracks()),
        "ACCESS_OFFSETS": str(offsets),
    })
    for path in [kit.tech_lef(), kit.stdcell_lef(), kit.make_tracks(), *lefs]:
        if not Path(path).is_file():
            raise AccessError(f"no file {path}")
    try:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(ROW)], env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise AccessError(f"cannot run {openroad}: {error}")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout)
    return done.returncode, done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etal.access",
                                     description="OpenROAD pin access for every cell at each site offset in R0 and MY")
    parser.add_argument("cells", nargs="*", help="cells to place (default: every MACRO of the LEF)")
    parser.add_argument("--lef", type=Path, default=LEF, help="LEF of the cells (default: build/lef/etal.lef)")
    parser.add_argument("--rules", type=Path, help="rule table (default: build/tech/sg13g2_rules.toml)")
    parser.add_argument("--cells-dir", type=Path, default=CELLS, help="folder of the cells' metadata (default: cells)")
    parser.add_argument("--log", type=Path, default=LOG, help="OpenROAD log (default: build/access/access.log)")
    parser.add_argument("--openroad", default="openroad", help="OpenROAD executable")
    try:
        args = parser.parse_args(argv)
    except SystemExit as error:
        return 0 if error.code == 0 else 2

    try:
        table = load_rules(args.rules)
        offsets = access.phases(table["site_width"], table["metal2_pitch"])
        cells = args.cells or sorted(read_lef_pins(args.lef))
        pins = signal_pins(args.lef, cells, args.cells_dir)
        expected = expected_placements(pins, offsets)
        returncode, text = run_openroad(cells, [args.lef], offsets, args.log, args.openroad)
        counts, failed = parse(text, returncode, expected, table["site_width"], table["metal2_pitch"])
    except (AccessError, DeckError, kit.KitError) as error:
        print(f"etal.access: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"etal.access: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    for cell, orientation, k, pin in failed:
        print(f"{cell} {orientation} offset {k} pin {pin}: no access point")
    if counts is None:
        print(f"access: {len(cells)} cells, {len(failed)} pin placements with no access point (DRT-0073)")
        return 1
    for cell in cells:
        keys = [key for key in counts if key[0] == cell]
        served = sum(1 for key in keys if counts[key])
        print(f"{cell}: {len(ORIENTATIONS) * offsets} placements, {len(pins[cell])} signal pins, "
              f"{served} of {len(keys)} pin placements with an access point")
    served = sum(1 for count in counts.values() if count)
    print(f"access: {len(cells)} cells, {served} of {len(counts)} pin placements with an access point")
    return 1 if failed else 0
