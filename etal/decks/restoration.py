import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from etal import extract, kit
from etal.decks.common import (CELLS, SIGNAL_DIRECTIONS, DeckError, Finding, cell_pins, check_rail_pins, deck_parser,
                               exit_code, guarded, load_rules, parse, place_text, read_lef_pins, select_cells,
                               summary_line, write_lyrdb)
from etal.layers import METAL1_LABEL, METAL2_LABEL

DESCRIPTIONS = {
    "restore.channel": "every part of the channel graph cut at VDD, VSS and an output that touches the output is on "
                       "exactly one rail, holds only PMOS on VDD or only NMOS on VSS, and holds no pin",
    "restore.rail": "the parts that touch an output reach VDD and VSS",
    "restore.stale": "an output that the metadata marks as not restored fails restore.channel or restore.rail",
}
RAILS = ("VDD", "VSS")
KINDS = {"VDD": "PMOS", "VSS": "NMOS"}
DEFAULT_LYRDB = kit.BUILD / "decks/restoration"


@dataclass
class Channels:
    cell: str
    devices: list
    pin_nets: dict
    net_names: dict
    places: dict


# sources of the channel graph

def layout_channels(layout, cell):
    extraction = extract.extract(layout, cell)
    pin_nets = {name: {net for net, _, _ in spots} for name, spots in extraction.spots.items()}
    places = {name: spots[0][1:] for name, spots in extraction.spots.items()}
    names = {net: ",".join(sorted(labels)) for net, labels in extraction.labels.items()}
    return Channels(cell.name, extraction.devices, pin_nets, names, places)


def label_places(layout, cell):
    spots = {}
    for spec in (METAL1_LABEL, METAL2_LABEL):
        index = layout.find_layer(*spec)
        if index is None:
            continue
        found = cell.begin_shapes_rec(index)
        while not found.at_end():
            if found.shape().is_text():
                text = found.shape().text.transformed(found.trans())
                spots.setdefault(text.string, []).append((text.x, text.y))
            found.next()
    return {name: min(places) for name, places in spots.items()}


def read_netlist(path):
    if not Path(path).is_file():
        raise DeckError(f"no netlist {path}")
    return extract.read_spice(path)


def netlist_cells(path, netlist, cell_name):
    # the reader folds names to upper case, so the file gives the spelling of each subcircuit
    spelling = {name.upper(): name for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(),
                                                          re.I | re.M)}
    if cell_name is not None:
        if cell_name.upper() not in spelling:
            raise DeckError(f"{path} has no subcircuit {cell_name}")
        return [cell_name]
    names = [spelling[circuit.name] for circuit in netlist.each_circuit()
             if circuit.name in spelling and not circuit.has_refs()]
    if not names:
        raise DeckError(f"{path} has no subcircuit")
    return sorted(names)


def netlist_channels(netlist, name, pins, places):
    devices, nets = extract.netlist_devices(netlist, name)
    pin_nets = {pin: {pin.upper()} for pin in pins if pin.upper() in nets}
    return Channels(name, devices, pin_nets, nets, places)


def read_unrestored(cells_dir, name, pins):
    """Outputs that cells/NAME/NAME.toml marks as not restored ([restored] OUTPUT = false)."""
    path = Path(cells_dir) / name / f"{name}.toml"
    if not path.is_file():
        return set()
    with open(path, "rb") as stream:
        restored = tomllib.load(stream).get("restored", {})
    if not isinstance(restored, dict):
        raise DeckError(f"{path}: [restored] is {restored!r}, not a table")
    for pin, value in restored.items():
        if pins.get(pin) != "output":
            raise DeckError(f"{path}: [restored] names {pin}, which is not an output pin of {name}")
        if not isinstance(value, bool):
            raise DeckError(f"{path}: [restored] {pin} is {value!r}, not true or false")
    return {pin for pin, value in restored.items() if not value}


# judgement

def count_text(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def nets_text(channels, nets):
    named = sorted(channels.net_names[net] for net in nets if channels.net_names.get(net))
    parts = []
    if named:
        parts.append(("net " if len(named) == 1 else "nets ") + ", ".join(named))
    if len(nets) > len(named):
        parts.append(count_text(len(nets) - len(named), "unlabelled net"))
    return " and ".join(parts) or "no other net"


def part_text(channels, devices, nets, rails, kinds, inside):
    rails_text = " and ".join(rails) or "no rail"
    kinds_text = "NMOS and PMOS" if len(kinds) == 2 else f"{kinds[0]} only"
    pins_text = ("pin " if len(inside) == 1 else "pins ") + ", ".join(inside) if inside else "no pin"
    return (f"part on {rails_text}, {kinds_text}, {pins_text}, through {nets_text(channels, nets)} "
            f"with {place_text(devices)}")


def judge(channels, pins, unrestored=frozenset()):
    """Findings, and a line for each failing part or rail of an output that the metadata marks as not restored."""
    signal = sorted(pin for pin, kind in pins.items() if kind in SIGNAL_DIRECTIONS)
    for pin in signal + list(RAILS):
        if not channels.pin_nets.get(pin):
            raise DeckError(f"{channels.cell}: no label or net {pin}, so its net is unknown")
    rail_nets = {rail: channels.pin_nets[rail] for rail in RAILS}

    found, declared = [], []
    for pin in (pin for pin in signal if pins[pin] == "output"):
        if channels.places is None:
            x, y, where = None, None, f"pin {pin}"
        elif pin in channels.places:
            (x, y), where = channels.places[pin], None
        else:
            raise DeckError(f"{channels.cell}: output {pin} has no label in the layout, so the finding has no place")
        outputs = channels.pin_nets[pin]
        cut = outputs | rail_nets["VDD"] | rail_nets["VSS"]

        failing, reached = [], set()
        for index, (devices, nets) in enumerate(extract.channel_parts(channels.devices, cut)):
            terminals = {net for device in devices for net in (device.source, device.drain)}
            if not terminals & outputs:
                continue
            rails = [rail for rail in RAILS if terminals & rail_nets[rail]]
            kinds = sorted({device.kind() for device in devices})
            inside = [other for other in signal if channels.pin_nets[other] & nets]
            reached.update(rails)
            if len(rails) == 1 and kinds == [KINDS[rails[0]]] and not inside:
                continue
            failing.append((index, Finding(channels.cell, "restore.channel", x, y,
                                           part_text(channels, devices, nets, rails, kinds, inside),
                                           "part on one rail, PMOS only on VDD or NMOS only on VSS, no pin",
                                           where=where)))
        for index, rail in enumerate(RAILS):
            if rail not in reached:
                failing.append((index, Finding(channels.cell, "restore.rail", x, y, f"no part on {rail}",
                                               f"a part on {rail}", where=where)))

        # an output marked as not restored must fail, and its findings are listed apart and pass
        if pin not in unrestored:
            found += failing
        elif failing:
            declared += failing
        else:
            found.append((0, Finding(channels.cell, "restore.stale", x, y,
                                     f"output {pin} marked as not restored, every part on one rail and of its kind",
                                     f"{pin} restored, or a part that fails restore.channel or restore.rail",
                                     where=where)))

    order = list(DESCRIPTIONS)

    def ordered(entries):
        entries = sorted(entries, key=lambda entry: (order.index(entry[1].rule), entry[1].x or 0, entry[1].y or 0,
                                                     entry[1].where or "", entry[0]))
        return [finding for _, finding in entries]

    return ordered(found), ordered(declared)


def run(path, table, cell_name=None, library=False, lef=None, cells_dir=CELLS, netlist_path=None):
    if lef is None and library:
        lef = kit.stdcell_lef()
    lef_macros = read_lef_pins(lef) if lef is not None else None
    netlist = read_netlist(netlist_path) if netlist_path is not None else None
    if path is not None:
        layout, cells = select_cells(path, table, cell_name)
    else:
        layout, cells = None, netlist_cells(netlist_path, netlist, cell_name)

    findings, declared, outputs = [], [], 0
    for cell in cells:
        name = cell if layout is None else cell.name
        pins = cell_pins(name, cells_dir, lef_macros)
        check_rail_pins(name, pins)
        unrestored = read_unrestored(cells_dir, name, pins)
        if netlist is None:
            channels = layout_channels(layout, cell)
        else:
            channels = netlist_channels(netlist, name, pins, label_places(layout, cell) if layout else None)
        outputs += sum(1 for kind in pins.values() if kind == "output")
        cell_findings, cell_declared = judge(channels, pins, unrestored)
        findings += cell_findings
        declared += cell_declared
    return [cell if layout is None else cell.name for cell in cells], outputs, findings, declared


def declared_line(finding):
    return f"{finding.cell} (marked as not restored) {finding.rule} at {finding.place()}: {finding.measured}"


def summary(judged, outputs, findings, declared, library):
    head = f"restoration: {len(judged)} cells judged, {outputs} outputs"
    if declared:
        head += f", {len({(finding.cell, finding.place()) for finding in declared})} marked as not restored"
    return summary_line(head, findings, DESCRIPTIONS, library)


def main(argv=None):
    parser = deck_parser("restoration", "judge that every output pin is driven by a complementary stage",
                         "report the findings of a library without failing on them; pins from the kit LEF",
                         file_optional=True)
    parser.add_argument("--netlist", type=Path,
                        help="SPICE netlist judged in place of the extraction; FILE, if given, places the findings")
    args, code = parse(parser, argv)
    if args is None:
        return code
    if args.file is None and args.netlist is None:
        parser.print_usage(sys.stderr)
        print("python -m etal.decks restoration: give a GDS, a netlist with --netlist, or both", file=sys.stderr)
        return 2

    def work():
        table = load_rules(args.rules) if args.file is not None else None
        judged, outputs, findings, declared = run(args.file, table, args.cell, args.library, args.lef, args.cells,
                                                  args.netlist)
        stem = (args.file or args.netlist).stem
        write_lyrdb(args.lyrdb or DEFAULT_LYRDB / f"{stem}.lyrdb", "restoration", args.file or args.netlist,
                    DESCRIPTIONS, judged, findings)
        return judged, outputs, findings, declared

    result, code = guarded("restoration", work, (extract.ExtractError,))
    if result is None:
        return code
    judged, outputs, findings, declared = result
    for finding in declared:
        print(declared_line(finding))
    for finding in findings:
        print(finding.line())
    print(summary(judged, outputs, findings, declared, args.library))
    return exit_code(findings, args.library)
