import tomllib
from pathlib import Path

from etal import extract, kit
from etal.decks.common import (CELLS, SIGNAL_DIRECTIONS, DeckError, Finding, deck_parser, exit_code, guarded,
                               load_rules, parse, place_text, read_lef_pins, read_metadata, select_cells,
                               summary_line, write_lyrdb)

DESCRIPTIONS = {
    "diffusion.undeclared": "an input pin on a source or drain is declared in diffusion_inputs",
    "diffusion.stale": "a pin declared in diffusion_inputs reaches a source or drain",
}
DEFAULT_LYRDB = kit.BUILD / "decks/diffusion"


def read_declared(cells_dir, name):
    pins = read_metadata(cells_dir, name)
    if pins is None:
        return None, None
    path = Path(cells_dir) / name / f"{name}.toml"
    with open(path, "rb") as stream:
        declared = tomllib.load(stream).get("diffusion_inputs")
    if declared is None:
        raise DeckError(f"{path} has no diffusion_inputs (give [] for a cell with none)")
    if not isinstance(declared, list) or not all(isinstance(pin, str) for pin in declared):
        raise DeckError(f"{path}: diffusion_inputs is {declared!r}, not a list of pin names")
    for pin in declared:
        if pins.get(pin) != "input":
            raise DeckError(f"{path}: diffusion input {pin} is not an input pin of {name}")
    if len(set(declared)) != len(declared):
        raise DeckError(f"{path}: diffusion_inputs names a pin twice")
    return pins, set(declared)


def cell_inputs(name, cells_dir, lef_macros, library):
    pins, declared = read_declared(cells_dir, name)
    if pins is not None:
        return pins, declared
    where = Path(cells_dir) / name / f"{name}.toml"
    if not library:
        raise DeckError(f"{name}: no metadata {where}, so its diffusion inputs are unknown")
    if name not in lef_macros:
        raise DeckError(f"{name}: no metadata {where} and no LEF macro")
    return lef_macros[name], set()


def judge(extraction, pins, declared):
    reaching, found = [], []
    for pin in sorted(pin for pin, kind in pins.items() if kind in SIGNAL_DIRECTIONS):
        nets = set(extraction.label_nets(pin))
        if not nets:
            raise DeckError(f"{extraction.cell}: no label {pin} on Metal1 or Metal2, so its net is unknown")
        _, x, y = extraction.spots[pin][0]
        devices = [device for device in extraction.devices if {device.source, device.drain} & nets]
        kind = pins[pin]
        if devices:
            state = "declared" if pin in declared else "undeclared" if kind == "input" else kind
            reaching.append(f"{extraction.cell} {pin} ({state}) on the source or drain of {place_text(devices)}")
        if devices and kind == "input" and pin not in declared:
            count = f"{len(devices)} device" + ("" if len(devices) == 1 else "s")
            found.append(Finding(extraction.cell, "diffusion.undeclared", x, y,
                                 f"input {pin} on the source or drain of {count}", f"{pin} in diffusion_inputs"))
        if not devices and pin in declared:
            found.append(Finding(extraction.cell, "diffusion.stale", x, y, f"declared {pin} on no source or drain",
                                 f"{pin} on a source or drain, or not in diffusion_inputs"))
    order = list(DESCRIPTIONS)
    return reaching, sorted(found, key=lambda finding: (order.index(finding.rule), finding.x, finding.y))


def run(path, table, cell_name=None, library=False, lef=None, cells_dir=CELLS):
    layout, cells = select_cells(path, table, cell_name)
    if lef is None and library:
        lef = kit.stdcell_lef()
    lef_macros = read_lef_pins(lef) if lef is not None else {}

    reaching, findings = [], []
    for cell in cells:
        pins, declared = cell_inputs(cell.name, cells_dir, lef_macros, library)
        cell_reaching, cell_findings = judge(extract.extract(layout, cell), pins, declared)
        reaching += cell_reaching
        findings += cell_findings
    return [cell.name for cell in cells], reaching, findings


def summary(judged, reaching, findings, library):
    head = f"diffusion: {len(judged)} cells judged, {len(reaching)} pins on a source or drain"
    return summary_line(head, findings, DESCRIPTIONS, library)


def main(argv=None):
    parser = deck_parser("diffusion", "list the pins on a source or drain and judge them against the declared "
                                      "diffusion inputs",
                         "report without failing; cells without metadata declare nothing, pins from the kit LEF")
    args, code = parse(parser, argv)
    if args is None:
        return code

    def work():
        table = load_rules(args.rules)
        judged, reaching, findings = run(args.file, table, args.cell, args.library, args.lef, args.cells)
        write_lyrdb(args.lyrdb or DEFAULT_LYRDB / f"{args.file.stem}.lyrdb", "diffusion", args.file, DESCRIPTIONS,
                    judged, findings)
        return judged, reaching, findings

    result, code = guarded("diffusion", work, (extract.ExtractError,))
    if result is None:
        return code
    judged, reaching, findings = result
    for line in reaching:
        print(line)
    for finding in findings:
        print(finding.line())
    print(summary(judged, reaching, findings, args.library))
    return exit_code(findings, args.library)
