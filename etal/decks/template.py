import klayout.db as db

from etal import kit
from etal.decks import access
from etal.decks.common import (CELLS, RAIL_KINDS, SIGNAL_DIRECTIONS, DeckError, Finding, box_text, cell_pins,
                               check_layers, deck_parser, exit_code, guarded, kit_layer_names, load_rules, parse,
                               read_layout, read_lef_pins, row_cells, span_text, summary_line, um, write_lyrdb)
from etal.layers import ACTIV, CONT, METAL1, METAL1_LABEL, METAL1_PIN, NWELL, PSD

DESCRIPTIONS = {
    "site.height": "the boundary is one site high",
    "site.width": "the boundary is a whole number of sites wide",
    "site.origin": "the boundary starts at 0,0",
    "rail.vss": "VSS Metal1, pin shape and label over the full width at the table's y extent",
    "rail.vdd": "VDD Metal1, pin shape and label over the full width at the table's y extent",
    "profile.metal1": "only the rails' Metal1 touches each side, reaching past it as the table",
    "profile.activ": "tap Activ touches each side as the table and reaches no further",
    "profile.nwell": "NWell touches each side and reaches past it as the table",
    "profile.psd": "pSD touches each side and reaches past it as the table",
    "tap.contacts": "tap contacts under both rails, each on the table's grid",
    "interior.nwell_bottom": "lowest NWell edge at the table's value",
    "interior.psd_bottom": "lowest edge of the pSD over NWell at the table's value",
    "pin.metal1": "every signal pin is a label on a pin shape on Metal1",
    "pin.shared": "no two label names on one pin shape and the Metal1 under it",
    "upper.layers": "nothing on Via1, Metal2 or any layer above",
}
UPPER = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
DEFAULT_LYRDB = kit.BUILD / "decks/template"

# half-plane extent, far past any cell
FAR = 10**7


def upper_layers(names):
    upper = {spec: name for spec, name in names.items() if name.split(".")[0] in UPPER}
    missing = sorted(set(UPPER) - {name.split(".")[0] for name in upper.values()})
    if missing:
        raise DeckError(f"unknown layer {missing[0]}: not in the kit's layer properties")
    return {spec[0]: names.get((spec[0], 0), name).split(".")[0] for spec, name in upper.items()}


class Geometry:
    def __init__(self, layout, cell, boundary):
        self.layout, self.cell, self.name = layout, cell, cell.name
        shapes = list(cell.shapes(layout.find_layer(*boundary)).each())
        polygon = shapes[0].polygon if len(shapes) == 1 else None
        if polygon is None or not polygon.is_box() or polygon.bbox().empty():
            raise DeckError(f"{cell.name}: expected one prBoundary box on {boundary[0]}/{boundary[1]}, "
                            f"found {len(shapes)} shapes")
        bound = polygon.bbox()
        self.origin = (bound.left, bound.bottom)
        self.width, self.height = bound.width(), bound.height()
        self.frame = db.ICplxTrans(-bound.left, -bound.bottom)
        self.cache = {}

    def shapes(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return
        found = self.cell.begin_shapes_rec(index)
        while not found.at_end():
            yield found.shape(), self.frame * found.trans()
            found.next()

    def polygons(self, spec):
        return [shape.polygon.transformed(trans) for shape, trans in self.shapes(spec)
                if shape.is_box() or shape.is_polygon() or shape.is_path()]

    def region(self, spec):
        if spec not in self.cache:
            region = db.Region()
            for polygon in self.polygons(spec):
                region.insert(polygon)
            self.cache[spec] = region.merged()
        return self.cache[spec]

    def texts(self, spec):
        found = []
        for shape, trans in self.shapes(spec):
            if shape.is_text():
                text = shape.text.transformed(trans)
                found.append((text.string, text.x, text.y))
        return found

    def finding(self, rule, x, y, measured, expected, marker=None):
        left, bottom = self.origin
        if marker is not None:
            marker = marker.moved(left, bottom)
        return Finding(self.name, rule, x + left, y + bottom, measured, expected, marker)


# site

def check_site(geometry, table):
    found = []
    if geometry.height != table["site_height"]:
        found.append(geometry.finding("site.height", 0, geometry.height, f"{um(geometry.height)} um",
                                      f"{um(table['site_height'])} um"))
    if geometry.width % table["site_width"]:
        found.append(geometry.finding("site.width", geometry.width, 0, f"{um(geometry.width)} um",
                                      f"a multiple of {um(table['site_width'])} um"))
    if geometry.origin != (0, 0):
        x, y = geometry.origin
        found.append(geometry.finding("site.origin", 0, 0, f"({um(x)}, {um(y)}) um", "(0.000, 0.000) um"))
    return found


# rails

def check_rails(geometry, table):
    found = []
    metal, pins = geometry.region(METAL1), geometry.region(METAL1_PIN)
    labels = geometry.texts(METAL1_LABEL)
    for rule, name, span in (("rail.vss", "VSS", table["rail_vss"]), ("rail.vdd", "VDD", table["rail_vdd"])):
        rail = db.Box(0, span[0], geometry.width, span[1])
        for what, region in (("Metal1 8/0", metal), ("pin shape 8/2", pins)):
            gap = db.Region(rail) - region
            if not gap.is_empty():
                box = gap.bbox()
                found.append(geometry.finding(rule, box.left, box.bottom, f"no {what} over {box_text(box)}",
                                              f"{what} over {box_text(rail)}", box))
        if not any(text == name and rail.contains(db.Point(x, y)) for text, x, y in labels):
            found.append(geometry.finding(rule, 0, span[0], f"no {name} label 8/25 on the rail",
                                          f"a {name} label over {box_text(rail)}", rail))
    return found


# abutment profile

def side_profile(region, width, side):
    if side == "left":
        strip, beyond, x = db.Box(0, -FAR, 1, FAR), db.Box(-FAR, -FAR, 0, FAR), 0
    else:
        strip, beyond, x = db.Box(width - 1, -FAR, width, FAR), db.Box(width, -FAR, FAR, FAR), width
    touching = sorted((piece.bbox().bottom, piece.bbox().top) for piece in (region & db.Region(strip)).each())
    past = sorted((piece.bbox().bottom, piece.bbox().top, piece.bbox().width() if piece.is_box() else None)
                  for piece in (region & db.Region(beyond)).each())
    return x, touching, past


def profile_text(touching, past):
    parts = []
    for low, high in touching:
        reaches = [reach for past_low, past_high, reach in past if (past_low, past_high) == (low, high)]
        text = span_text((low, high))
        if reaches:
            text += f" reaching {um(reaches[0])}" if reaches[0] is not None else " reaching out unevenly"
        parts.append(text)
    for low, high, _ in past:
        if (low, high) not in touching:
            parts.append(f"{span_text((low, high))} past the side only")
    return ", ".join(parts) + " um" if parts else "none"


def check_profile(geometry, table):
    expected = {
        "metal1": (METAL1, [table["rail_vss"], table["rail_vdd"]],
                   {"left": table["metal1_reach_left"], "right": table["metal1_reach_right"]}),
        "activ": (ACTIV, [table["ptap_activ"], table["ntap_activ"]], {"left": 0, "right": 0}),
        "nwell": (NWELL, [table["nwell"]], {"left": table["nwell_reach"], "right": table["nwell_reach"]}),
        "psd": (PSD, list(table["psd"]), {"left": table["psd_reach"], "right": table["psd_reach"]}),
    }
    found = []
    for layer, (spec, spans, reaches) in expected.items():
        region = geometry.region(spec)
        for side in ("left", "right"):
            x, touching, past = side_profile(region, geometry.width, side)
            want_touching = sorted(tuple(span) for span in spans)
            want_past = [(low, high, reaches[side]) for low, high in want_touching] if reaches[side] else []
            if touching == want_touching and past == want_past:
                continue
            differ = (set(touching) ^ set(want_touching)) | {item[:2] for item in set(past) ^ set(want_past)}
            y = min(low for low, _ in differ)
            found.append(geometry.finding(f"profile.{layer}", x, y, f"{side} {profile_text(touching, past)}",
                                          profile_text(want_touching, want_past)))
    return found


# tap contacts

def check_contacts(geometry, table):
    size, pitch = table["tap_contact_size"], table["tap_contact_pitch"]
    contacts = geometry.polygons(CONT)
    found = []
    for rail, contact in ((table["rail_vss"], table["ptap_contact"]), (table["rail_vdd"], table["ntap_contact"])):
        band = db.Box(0, rail[0], geometry.width, rail[1])
        grid = []
        centre = table["tap_contact_x"]
        while centre - size // 2 + size <= geometry.width:
            grid.append(db.Box(centre - size // 2, contact[0], centre - size // 2 + size, contact[1]))
            centre += pitch
        under = [polygon for polygon in contacts if polygon.bbox().overlaps(band)]
        if not under:
            found.append(geometry.finding("tap.contacts", 0, rail[0],
                                          f"no contact under the rail {span_text(rail)} um",
                                          f"{um(size)} um squares centred at x = {um(table['tap_contact_x'])} "
                                          f"+ {um(pitch)} k", band))
        for polygon in sorted(under, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            box = polygon.bbox()
            if polygon.is_box() and box in grid:
                continue
            if grid:
                nearest = min(grid, key=lambda slot: (abs(slot.left + slot.right - box.left - box.right)
                                                      + abs(slot.bottom + slot.top - box.bottom - box.top),
                                                      slot.left))
                expected = box_text(nearest)
            else:
                expected = f"no contact, the cell is narrower than one {um(size)} um slot"
            shape = "" if polygon.is_box() else "a non-rectangular contact over "
            found.append(geometry.finding("tap.contacts", box.center().x, box.center().y,
                                          shape + box_text(box), expected, box))
    return found


# interior

def lowest(region):
    bottom = min(piece.bbox().bottom for piece in region.each())
    x = min(point.x for piece in region.each() if piece.bbox().bottom == bottom
            for point in piece.each_point_hull() if point.y == bottom)
    return x, bottom


def check_interior(geometry, table):
    nwell = geometry.region(NWELL)
    pmos = geometry.region(PSD).overlapping(nwell) if not nwell.is_empty() else db.Region()
    found = []
    checks = (("interior.nwell_bottom", nwell, "NWell"), ("interior.psd_bottom", pmos, "pSD over NWell"))
    for rule, region, what in checks:
        value = table[rule.split(".")[1]]
        if region.is_empty():
            found.append(geometry.finding(rule, 0, 0, f"no {what}", f"{um(value)} um"))
            continue
        x, bottom = lowest(region)
        if bottom != value:
            found.append(geometry.finding(rule, x, bottom, f"{um(bottom)} um", f"{um(value)} um"))
    return found


# pins

def pin_shapes(geometry, pin):
    shapes = db.Region()
    for text, x, y in geometry.texts(METAL1_LABEL):
        if text == pin:
            shapes.insert([piece for piece in geometry.region(METAL1_PIN).each() if piece.inside(db.Point(x, y))])
    return shapes.merged()


def check_pins(geometry, pins):
    metal, pin_region = geometry.region(METAL1), geometry.region(METAL1_PIN)
    whole = db.Box(0, 0, geometry.width, geometry.height)
    labels = geometry.texts(METAL1_LABEL)
    found = []
    for pin in sorted(pin for pin, kind in pins.items() if kind in SIGNAL_DIRECTIONS):
        expected = f"label {pin} on a pin shape 8/2 over Metal1 8/0"
        spots = sorted((x, y) for text, x, y in labels if text == pin)
        if not spots:
            found.append(geometry.finding("pin.metal1", 0, 0, f"no {pin} label on Metal1 8/25", expected, whole))
            continue
        bare, good = [], False
        for x, y in spots:
            shapes = [piece for piece in pin_region.each() if piece.inside(db.Point(x, y))]
            if not shapes:
                found.append(geometry.finding("pin.metal1", x, y, f"{pin} label off every pin shape 8/2", expected))
            elif not (db.Region(shapes[0]) - metal).is_empty():
                bare.append((x, y))
            else:
                good = True
        if bare and not good:
            x, y = bare[0]
            found.append(geometry.finding("pin.metal1", x, y, f"{pin} pin shape 8/2 not wholly on Metal1 8/0",
                                          expected))
    return found


def pin_groups(geometry):
    # merge with minimum coherence, so that shapes meeting only at a corner stay apart
    pieces = list(db.Region(geometry.polygons(METAL1_PIN)).merged(True, 0).each())
    metal = list(db.Region(geometry.polygons(METAL1)).merged(True, 0).each())
    group = list(range(len(pieces)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for piece in metal:
        under = [index for index, pin in enumerate(pieces)
                 if pin.bbox().overlaps(piece.bbox()) and not (db.Region(pin) & db.Region(piece)).is_empty()]
        for index in under[1:]:
            group[root(index)] = root(under[0])
    return pieces, [root(index) for index in range(len(pieces))]


def names_text(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def check_shared(geometry):
    pieces, groups = pin_groups(geometry)
    members = {}
    for text, x, y in geometry.texts(METAL1_LABEL):
        for index, piece in enumerate(pieces):
            if piece.inside(db.Point(x, y)):
                members.setdefault(groups[index], set()).add((x, y, text))
    found = []
    for root, labels in members.items():
        names = sorted({text for _, _, text in labels})
        if len(names) < 2:
            continue
        shapes = [piece for index, piece in enumerate(pieces) if groups[index] == root]
        box = db.Box()
        for piece in shapes:
            box += piece.bbox()
        where = "one pin shape 8/2" if len(shapes) == 1 else f"{len(shapes)} pin shapes 8/2 joined by Metal1 8/0"
        x, y, _ = min(labels)
        measured = f"labels {names_text(names)} on {where} over {box_text(box)}"
        found.append(geometry.finding("pin.shared", x, y, measured, "one label name per pin shape and its Metal1", box))
    return found


# upper layers

def check_upper(geometry, upper):
    found = []
    for index in geometry.layout.layer_indexes():
        info = geometry.layout.get_info(index)
        if info.layer not in upper:
            continue
        boxes = [shape.bbox().transformed(trans) for shape, trans in geometry.shapes((info.layer, info.datatype))]
        if not boxes:
            continue
        box = db.Box()
        for item in boxes:
            box += item
        shapes = f"{len(boxes)} shape" + ("" if len(boxes) == 1 else "s")
        found.append(geometry.finding("upper.layers", box.left, box.bottom,
                                      f"{shapes} on {upper[info.layer]} {info.layer}/{info.datatype}", "none", box))
    return found


def judge(geometry, table, pins, upper):
    found = []
    for check in (check_site, check_rails, check_profile, check_contacts, check_interior):
        found += check(geometry, table)
    found += check_pins(geometry, pins)
    found += check_shared(geometry)
    found += check_upper(geometry, upper)
    order = list(DESCRIPTIONS)
    return sorted(found, key=lambda finding: (order.index(finding.rule), finding.x, finding.y, finding.measured))


def access_figures(geometry, pins, table, footprints):
    figures = {}
    metal = geometry.region(METAL1)
    for pin in sorted(pin for pin, kind in pins.items() if kind in SIGNAL_DIRECTIONS):
        region = pin_shapes(geometry, pin) & metal
        figures[pin] = access.placements(region, geometry.width, footprints, table) if not region.is_empty() else None
    return figures


def run(path, table, cell_name=None, library=False, lef=None, cells_dir=CELLS, with_access=False, vias=None):
    layout = read_layout(path)
    check_layers(layout, kit_layer_names(), path)
    upper = upper_layers(kit_layer_names())
    cells = row_cells(layout, table["boundary"])
    if not cells:
        raise DeckError(f"{path} has no row cell (no prBoundary {table['boundary'][0]}/{table['boundary'][1]})")
    if cell_name is not None:
        cells = [cell for cell in cells if cell.name == cell_name]
        if not cells:
            raise DeckError(f"{path} has no row cell {cell_name}")

    if lef is None and library:
        lef = kit.stdcell_lef()
    lef_macros = read_lef_pins(lef) if lef is not None else None
    footprints = access.via_footprints(kit.tech_lef(), vias) if with_access else None

    findings, figures = [], {}
    for cell in cells:
        geometry = Geometry(layout, cell, table["boundary"])
        pins = cell_pins(cell.name, cells_dir, lef_macros)
        for rail in (pin for pin, kind in pins.items() if kind in RAIL_KINDS):
            if rail not in ("VDD", "VSS"):
                raise DeckError(f"{cell.name}: rail pin {rail} is neither VDD nor VSS")
        findings += judge(geometry, table, pins, upper)
        if with_access:
            figures[cell.name] = access_figures(geometry, pins, table, footprints)
    return [cell.name for cell in cells], findings, figures


def summary(judged, findings, library):
    return summary_line(f"template: {len(judged)} cells judged", findings, DESCRIPTIONS, library)


def main(argv=None):
    parser = deck_parser("template", "judge row cells against the row template and the rule table",
                         "report the findings of a library without failing on them; pins from the kit LEF")
    parser.add_argument("--access", action="store_true", help="print the Metal2 track access of every signal pin")
    parser.add_argument("--via", action="append",
                        help="Via1 to try for access, repeatable (default: every single-cut DEFAULT Via1)")
    args, code = parse(parser, argv)
    if args is None:
        return code

    def work():
        table = load_rules(args.rules)
        judged, findings, figures = run(args.file, table, args.cell, args.library, args.lef, args.cells,
                                        args.access, args.via)
        write_lyrdb(args.lyrdb or DEFAULT_LYRDB / f"{args.file.stem}.lyrdb", "template", args.file, DESCRIPTIONS,
                    judged, findings)
        return table, judged, findings, figures

    result, code = guarded("template", work)
    if result is None:
        return code
    table, judged, findings, figures = result
    for finding in findings:
        print(finding.line())
    count = access.phases(table["site_width"], table["metal2_pitch"])
    for name, pins in figures.items():
        for pin, passing in pins.items():
            print(f"{name} {pin} access {access.figure_text(passing, count)}")
    print(summary(judged, findings, args.library))
    return exit_code(findings, args.library)
