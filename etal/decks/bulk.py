from etal import extract, kit
from etal.decks.common import (CELLS, DeckError, Finding, cell_pins, check_rail_pins, deck_parser, exit_code, guarded,
                               load_rules, parse, read_lef_pins, select_cells, summary_line, write_lyrdb)

DESCRIPTIONS = {
    "bulk.nmos": "every NMOS bulk is on VSS",
    "bulk.pmos": "every PMOS bulk, its NWell, is on VDD",
    "tap.ntap": "an ntap on VDD",
    "tap.ptap": "a ptap on VSS",
}
RAILS = {"NMOS": "VSS", "PMOS": "VDD"}
TAPS = {"ntap": "VDD", "ptap": "VSS"}
DEFAULT_LYRDB = kit.BUILD / "decks/bulk"


def pin_spot(extraction, pin):
    spots = extraction.spots.get(pin)
    if not spots:
        raise DeckError(f"{extraction.cell}: no label {pin} on Metal1 or Metal2, so its net is unknown")
    return spots[0]


def judge(extraction):
    for rail in TAPS.values():
        pin_spot(extraction, rail)
    found = []
    for device in extraction.devices:
        rail = RAILS[device.kind()]
        if not extraction.net_is(device.bulk, rail):
            found.append(Finding(extraction.cell, f"bulk.{device.kind().lower()}", device.x, device.y,
                                 f"{device.model} bulk on {extraction.net_name(device.bulk)}", f"bulk on {rail}"))
    for kind, rail in TAPS.items():
        taps = [tap for tap in extraction.taps if tap.kind == kind]
        if any(extraction.net_is(tap.net, rail) for tap in taps):
            continue
        _, x, y = pin_spot(extraction, rail)
        if taps:
            measured = f"{kind}s only on " + ", ".join(sorted({extraction.net_name(tap.net) for tap in taps}))
        else:
            measured = f"no {kind}"
        article = "an" if kind == "ntap" else "a"
        found.append(Finding(extraction.cell, f"tap.{kind}", x, y, measured, f"{article} {kind} on {rail}"))
    order = list(DESCRIPTIONS)
    return sorted(found, key=lambda finding: (order.index(finding.rule), finding.x, finding.y, finding.measured))


def run(path, table, cell_name=None, library=False, lef=None, cells_dir=CELLS):
    layout, cells = select_cells(path, table, cell_name)
    if lef is None and library:
        lef = kit.stdcell_lef()
    lef_macros = read_lef_pins(lef) if lef is not None else None

    findings, devices = [], 0
    for cell in cells:
        check_rail_pins(cell.name, cell_pins(cell.name, cells_dir, lef_macros))
        extraction = extract.extract(layout, cell)
        devices += len(extraction.devices)
        findings += judge(extraction)
    return [cell.name for cell in cells], devices, findings


def summary(judged, devices, findings, library):
    return summary_line(f"bulk: {len(judged)} cells judged, {devices} devices", findings, DESCRIPTIONS, library)


def main(argv=None):
    parser = deck_parser("bulk", "every transistor bulk on its rail and both taps in every row cell",
                         "report the findings of a library without failing on them; pins from the kit LEF")
    args, code = parse(parser, argv)
    if args is None:
        return code

    def work():
        table = load_rules(args.rules)
        judged, devices, findings = run(args.file, table, args.cell, args.library, args.lef, args.cells)
        write_lyrdb(args.lyrdb or DEFAULT_LYRDB / f"{args.file.stem}.lyrdb", "bulk", args.file, DESCRIPTIONS,
                    judged, findings)
        return judged, devices, findings

    result, code = guarded("bulk", work, (extract.ExtractError,))
    if result is None:
        return code
    judged, devices, findings = result
    for finding in findings:
        print(finding.line())
    print(summary(judged, devices, findings, args.library))
    return exit_code(findings, args.library)
