import argparse
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from etal import kit, rules

RULE_TABLE = kit.BUILD / "tech/sg13g2_rules.toml"
CELLS = kit.PROJECT / "cells"
SIGNAL_DIRECTIONS = ("input", "output", "inout")
RAIL_KINDS = ("power", "ground")


class DeckError(Exception):
    pass


def um(value):
    sign = "-" if value < 0 else ""
    value = abs(value)
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def span_text(span):
    return f"[{um(span[0])}, {um(span[1])}]"


@dataclass
class Finding:
    cell: str
    rule: str
    x: int
    y: int
    measured: str
    expected: str
    marker: db.Box = None
    # a place in words for a finding without coordinates, from a netlist alone
    where: str = None

    def place(self):
        return self.where if self.x is None else f"({um(self.x)}, {um(self.y)}) um"

    def line(self):
        return f"{self.cell} {self.rule} at {self.place()}: measured {self.measured}, expected {self.expected}"


def place_text(devices):
    if all(device.x is not None for device in devices):
        return ", ".join(f"{device.model} at ({um(device.x)}, {um(device.y)})" for device in devices) + " um"
    return ", ".join(f"{device.model} {device.name}" for device in devices)


# inputs

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"cannot read GDS {path}: {' '.join(str(error).split())}")
    if Decimal(str(layout.dbu)) != Decimal("0.001"):
        raise DeckError(f"{path} has dbu {layout.dbu} um, expected 0.001")
    return layout


def kit_layer_names(path=None):
    path = Path(path or kit.kit_dir() / "libs.tech/klayout/tech/sg13g2.lyp")
    if not path.is_file():
        raise DeckError(f"no layer properties {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"cannot read layer properties {path}: {error}")
    names = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and match:
            names[(int(match.group(1)), int(match.group(2)))] = name
    if not names:
        raise DeckError(f"{path} names no layers")
    return names


def used_layers(layout):
    used = []
    for index in layout.layer_indexes():
        if any(not cell.shapes(index).is_empty() for cell in layout.each_cell()):
            info = layout.get_info(index)
            used.append(((info.layer, info.datatype), index))
    return sorted(used)


def check_layers(layout, names, path):
    for spec, _ in used_layers(layout):
        if spec not in names:
            raise DeckError(f"{path}: unknown layer {spec[0]}/{spec[1]}, not in the kit's layer properties")


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def need(table, keys, kind, where):
    value = table
    for key in keys:
        if not isinstance(value, (dict, list)) or (isinstance(value, dict) and key not in value):
            raise DeckError(f"rule table: no {where}")
        value = value[key]
    pair = isinstance(value, list) and len(value) == 2 and all(whole(item) for item in value)
    if kind == "int" and not whole(value):
        raise DeckError(f"rule table: {where} is {value!r}, not a whole number of nm")
    if kind == "pair" and not pair:
        raise DeckError(f"rule table: {where} is {value!r}, not [layer, datatype]")
    if kind == "span" and not (pair and value[0] < value[1]):
        raise DeckError(f"rule table: {where} is {value!r}, not a [low, high] span in nm")
    if kind == "text" and not isinstance(value, str):
        raise DeckError(f"rule table: {where} is {value!r}, not text")
    if kind == "spans":
        if not isinstance(value, list) or not value:
            raise DeckError(f"rule table: {where} is {value!r}, not a list of spans")
        for index in range(len(value)):
            need(value, [index], "span", f"{where}[{index}]")
    return value


def load_rules(path=None):
    path = Path(path or RULE_TABLE)
    if not path.is_file():
        raise DeckError(f"no rule table {path}; run python -m etal.rules")
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read rule table {path}: {error}")

    def value(section, key, kind="int"):
        return need(table, [section, key], kind, f"{section}.{key}")

    checked = {
        "site_width": value("site", "width"),
        "site_height": value("site", "height"),
        "boundary": tuple(value("site", "boundary", "pair")),
        "rail_vss": tuple(value("abutment", "rail_vss", "span")),
        "rail_vdd": tuple(value("abutment", "rail_vdd", "span")),
        "ptap_activ": tuple(value("abutment", "ptap_activ", "span")),
        "ntap_activ": tuple(value("abutment", "ntap_activ", "span")),
        "nwell": tuple(value("abutment", "nwell", "span")),
        "nwell_reach": value("abutment", "nwell_reach"),
        "psd": [tuple(span) for span in value("abutment", "psd", "spans")],
        "psd_reach": value("abutment", "psd_reach"),
        "tap_contact_size": value("abutment", "tap_contact_size"),
        "tap_contact_pitch": value("abutment", "tap_contact_pitch"),
        "tap_contact_x": value("abutment", "tap_contact_x"),
        "ptap_contact": tuple(value("abutment", "ptap_contact", "span")),
        "ntap_contact": tuple(value("abutment", "ntap_contact", "span")),
        "nwell_bottom": need(table, ["interior", "nwell_bottom", "value"], "int", "interior.nwell_bottom.value"),
        "psd_bottom": need(table, ["interior", "psd_bottom", "value"], "int", "interior.psd_bottom.value"),
        "metal1_reach_left": need(table, ["interior", "metal1_reach_left", "value"], "int",
                                  "interior.metal1_reach_left.value"),
        "metal1_reach_right": need(table, ["interior", "metal1_reach_right", "value"], "int",
                                   "interior.metal1_reach_right.value"),
        "metal2_pitch": value("tracks", "metal2_pitch"),
        "metal2_offset": value("tracks", "metal2_offset"),
        "metal2_direction": value("tracks", "metal2_direction", "text"),
    }
    for key in ("site_width", "site_height", "tap_contact_size", "tap_contact_pitch", "metal2_pitch"):
        if checked[key] <= 0:
            raise DeckError(f"rule table: {key} is {checked[key]}, not positive")
    if checked["metal2_direction"] != "vertical":
        raise DeckError(f"rule table: tracks.metal2_direction is {checked['metal2_direction']!r}, expected 'vertical'")
    return checked


def read_metadata(cells_dir, name):
    path = Path(cells_dir) / name / f"{name}.toml"
    if not path.is_file():
        return None
    try:
        with open(path, "rb") as stream:
            pins = tomllib.load(stream).get("pins")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read metadata {path}: {error}")
    if not isinstance(pins, dict) or not pins:
        raise DeckError(f"{path} has no [pins]")
    for pin, kind in pins.items():
        if kind not in SIGNAL_DIRECTIONS + RAIL_KINDS:
            raise DeckError(f"{path}: pin {pin} is {kind!r}, not one of {', '.join(SIGNAL_DIRECTIONS + RAIL_KINDS)}")
    return pins


def cell_pins(name, cells_dir, lef_macros):
    pins = read_metadata(cells_dir, name)
    if pins is not None:
        return pins
    if lef_macros is not None and name in lef_macros:
        return lef_macros[name]
    raise DeckError(f"{name}: no metadata {Path(cells_dir) / name / (name + '.toml')} and no LEF macro; give --lef")


def check_rail_pins(name, pins):
    rails = sorted(pin for pin, kind in pins.items() if kind in RAIL_KINDS)
    for rail in rails:
        if rail not in ("VDD", "VSS"):
            raise DeckError(f"{name}: rail pin {rail} is neither VDD nor VSS")
    if rails != ["VDD", "VSS"]:
        raise DeckError(f"{name}: rail pins {', '.join(rails) or 'none'}, expected VDD and VSS")


def row_cells(layout, boundary):
    index = layout.find_layer(*boundary)
    if index is None:
        return []
    return sorted((cell for cell in layout.each_cell() if not cell.shapes(index).is_empty()),
                  key=lambda cell: cell.name)


def select_cells(path, table, cell_name):
    layout = read_layout(path)
    check_layers(layout, kit_layer_names(), path)
    cells = row_cells(layout, table["boundary"])
    if not cells:
        raise DeckError(f"{path} has no row cell (no prBoundary {table['boundary'][0]}/{table['boundary'][1]})")
    if cell_name is not None:
        cells = [cell for cell in cells if cell.name == cell_name]
        if not cells:
            raise DeckError(f"{path} has no row cell {cell_name}")
    return layout, cells


def read_lef_pins(path):
    text = rules.strip_comments(rules.read_text(path, "cell LEF"))
    macros = {}
    for name, body in rules.blocks(text, "MACRO").items():
        pins = {}
        for pin, pin_body in rules.blocks(body, "PIN").items():
            use = re.search(r"^\s*USE\s+(\w+)\s*;", pin_body, re.M)
            direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", pin_body, re.M)
            use = use.group(1).upper() if use else "SIGNAL"
            if use == "POWER":
                pins[pin] = "power"
            elif use == "GROUND":
                pins[pin] = "ground"
            elif direction is None:
                raise DeckError(f"{path}: MACRO {name} PIN {pin} has no DIRECTION")
            else:
                pins[pin] = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}.get(
                    direction.group(1).upper(), "inout")
        macros[name] = pins
    if not macros:
        raise DeckError(f"{path} has no MACRO")
    return macros


# report database

def write_lyrdb(path, deck, source, descriptions, judged, findings):
    database = rdb.ReportDatabase(f"etal {deck}")
    database.generator = f"python -m etal.decks {deck}"
    database.original_file = str(source)
    if len(judged) == 1:
        database.top_cell_name = judged[0]
    categories = {}
    for rule, text in descriptions.items():
        category = database.create_category(rule)
        category.description = text
        categories[rule] = category
    cells = {name: database.create_cell(name) for name in judged}
    for finding in findings:
        item = database.create_item(cells[finding.cell].rdb_id(), categories[finding.rule].rdb_id())
        if finding.marker is not None or finding.x is not None:
            marker = finding.marker or db.Box(finding.x - 5, finding.y - 5, finding.x + 5, finding.y + 5)
            item.add_value(marker.to_dtype(0.001))
        else:
            item.add_value(f"at {finding.where}")
        item.add_value(f"measured {finding.measured}, expected {finding.expected}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    database.save(str(path))


def deck_parser(deck, description, library_help, file_optional=False):
    parser = argparse.ArgumentParser(prog=f"python -m etal.decks {deck}", description=description)
    if file_optional:
        parser.add_argument("file", type=Path, nargs="?", help="GDS holding the row cells")
    else:
        parser.add_argument("file", type=Path, help="GDS holding the row cells")
    parser.add_argument("--cell", help="judge only this row cell")
    parser.add_argument("--library", action="store_true", help=library_help)
    parser.add_argument("--lef", type=Path, help="LEF for the pins of cells without metadata")
    parser.add_argument("--rules", type=Path, help="rule table (default: build/tech/sg13g2_rules.toml)")
    parser.add_argument("--lyrdb", type=Path, help=f"report database (default: build/decks/{deck}/FILE.lyrdb)")
    parser.add_argument("--cells", type=Path, default=CELLS, help="folder of the cells' metadata (default: cells)")
    return parser


def parse(parser, argv):
    """The arguments and None, or None and the exit code when argparse stops, 2 for a usage error."""
    try:
        return parser.parse_args(argv), None
    except SystemExit as error:
        return None, 0 if error.code == 0 else 2


def guarded(deck, work, known=()):
    """The result of work() and None, or None and 2 with one line on stderr for any failure."""
    try:
        return work(), None
    except (DeckError, kit.KitError, *known) as error:
        print(f"etal.decks {deck}: {error}", file=sys.stderr)
    except Exception as error:
        print(f"etal.decks {deck}: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
    return None, 2


def summary_line(head, findings, descriptions, library):
    counts = ", ".join(f"{rule} {count}" for rule in descriptions
                       if (count := sum(1 for finding in findings if finding.rule == rule)))
    line = f"{head}, {len(findings)} findings in {len({finding.cell for finding in findings})} cells"
    if counts:
        line += f" ({counts})"
    if library:
        line += ", library mode: reported, not gated"
    return line


def exit_code(findings, library):
    return 0 if library or not findings else 1
