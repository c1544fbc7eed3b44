import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from etal import kit, layers
from etal.layout.devices import DeviceSpec, generate

LAYERS = {
    "activ": layers.ACTIV,
    "gatpoly": layers.GATPOLY,
    "cont": layers.CONT,
    "metal1": layers.METAL1,
    "metal1_pin": layers.METAL1_PIN,
    "metal1_text": layers.METAL1_LABEL,
    "psd": layers.PSD,
    "nwell": layers.NWELL,
}
DEVICE_LAYERS = ("activ", "gatpoly", "cont", "metal1")
RAILS = ("VDD", "VSS")
GRID = 5

# row geometry
NMOS_BOTTOM = 740
PMOS_TOP = 3040
NWELL_ENCLOSURE = 310
NWELL_SPACE = 310
TRACKS = {"UNDER": 315, "BOTTOM": 520, "LOW": 1375, "LOW_PAD": 1460, "MID": 1750,
          "HIGH_PAD": 2070, "HIGH": 2155, "TOP": 3260, "OVER": 3465}
CONTACT = 160
GATE_PAD = 300
CONTACT_PAD = (260, 160)
POLY_WIDTH = 130
METAL_WIDTH = 160
SHARE_PITCH = 510
# a node contacted by one device only may be longer, up to where the two diffusions stop overlapping,
# and a contact-free one shorter, down to the poly space
SHARE_LONGEST = 810
SHARE_SHORTEST = 310
# a wider device's diffusion keeps this far from the gate of a narrower one it shares with (Gat.d)
POLY_ACTIV_SPACE = 70


class RecipeError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    net: str
    region: db.Region
    line: int


@dataclass
class Device:
    name: str
    model: str
    width: int
    x: int
    nets: tuple
    line: int
    shapes: dict = field(default_factory=dict)
    straps: tuple = ()
    gate: db.Box = None
    activ: db.Box = None
    # why a side has no strap of its own, when it has none
    bare: dict = field(default_factory=dict)


class Recipe:
    def __init__(self, path, rules):
        self.path = Path(path)
        self.rules = rules
        self.name = None
        self.sites = None
        self.declared = set(RAILS)
        self.devices = {}
        self.shapes = []
        self.pins = []
        self.shared = []

    def where(self, line):
        return f"{self.path}:{line}"

    def fail(self, line, message):
        raise RecipeError(f"{self.where(line)}: {message}")

    def caller_line(self):
        frame = sys._getframe(2)
        while frame is not None and Path(frame.f_code.co_filename).resolve() != self.path.resolve():
            frame = frame.f_back
        return frame.f_lineno if frame is not None else 0

    @property
    def width(self):
        return self.sites * self.rules["site"]["width"]

    @property
    def height(self):
        return self.rules["site"]["height"]

    def check_net(self, net, line):
        if net not in self.declared:
            self.fail(line, f"unknown net {net!r}")

    def check_point(self, x, y, line):
        if x % GRID or y % GRID:
            self.fail(line, f"point ({x}, {y}) is off the {GRID} nm grid")
        low = self.rules["abutment"]["rail_vss"][0]
        high = self.rules["abutment"]["rail_vdd"][1]
        if not (0 <= x <= self.width and low <= y <= high):
            self.fail(line, f"point ({x}, {y}) lies outside the cell template "
                            f"(0..{self.width}, {low}..{high})")

    def api(self):
        names = ("cell", "nets", "nmos", "pmos", "gate", "contact", "poly", "metal", "plate", "strap", "pin", "share")
        scope = {name: getattr(self, "do_" + name) for name in names}
        scope.update(TRACKS)
        return scope

    def do_cell(self, name, sites):
        line = self.caller_line()
        if self.name is not None:
            self.fail(line, "cell given twice")
        if not isinstance(sites, int) or sites < 1:
            self.fail(line, f"sites must be a positive whole number, not {sites!r}")
        self.name, self.sites = name, sites

    def do_nets(self, text):
        self.declared.update(text.split())

    def add_device(self, model, name, x, w, nets):
        line = self.caller_line()
        if self.name is None:
            self.fail(line, "cell() must come first")
        if name in self.devices:
            self.fail(line, f"device {name} given twice")
        terms = tuple(nets.split())
        if len(terms) != 3:
            self.fail(line, f"device {name} needs three nets (left gate right), not {nets!r}")
        for net in terms:
            self.check_net(net, line)
        width = round(w * 1000)
        if width % GRID:
            self.fail(line, f"device {name} width {w} um is off the {GRID} nm grid")
        self.check_point(x, NMOS_BOTTOM, line)
        self.devices[name] = Device(name, model, width, x, terms, line)

    def do_nmos(self, name, x, w, nets):
        self.add_device("nmos", name, x, w, nets)

    def do_pmos(self, name, x, w, nets):
        self.add_device("pmos", name, x, w, nets)

    def device(self, name, line):
        if name not in self.devices:
            self.fail(line, f"unknown device {name!r}")
        return self.devices[name]

    def add(self, layer, net, region, line):
        self.shapes.append(Shape(layer, net, region, line))

    def path_region(self, points, width, line):
        if len(points) < 2:
            self.fail(line, "a wire needs two points or more")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                self.fail(line, f"wire segment ({x0}, {y0})-({x1}, {y1}) is not horizontal or vertical")
        for x, y in points:
            self.check_point(x, y, line)
        half = width // 2
        region = db.Region()
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            region.insert(db.Box(min(x0, x1) - half, min(y0, y1) - half,
                                 max(x0, x1) + half, max(y0, y1) + half))
        return region.merged()

    def do_poly(self, net, *points, width=POLY_WIDTH):
        line = self.caller_line()
        self.check_net(net, line)
        self.add("gatpoly", net, self.path_region(points, width, line), line)

    def do_metal(self, net, *points, width=METAL_WIDTH):
        line = self.caller_line()
        self.check_net(net, line)
        self.add("metal1", net, self.path_region(points, width, line), line)

    def do_plate(self, net, left, bottom, right, top):
        """A Metal1 rectangle, for a pin on which a via fits."""
        line = self.caller_line()
        self.check_net(net, line)
        if left >= right or bottom >= top:
            self.fail(line, f"plate ({left}, {bottom})-({right}, {top}) is empty")
        for x, y in ((left, bottom), (right, top)):
            self.check_point(x, y, line)
        self.add("metal1", net, db.Region(db.Box(left, bottom, right, top)), line)

    def do_contact(self, net, x, y):
        line = self.caller_line()
        self.check_net(net, line)
        self.check_point(x, y, line)
        half = CONTACT // 2
        self.add("cont", net, db.Region(db.Box(x - half, y - half, x + half, y + half)), line)
        pad = GATE_PAD // 2
        self.add("gatpoly", net, db.Region(db.Box(x - pad, y - pad, x + pad, y + pad)), line)
        mx, my = CONTACT_PAD[0] // 2, CONTACT_PAD[1] // 2
        self.add("metal1", net, db.Region(db.Box(x - mx, y - my, x + mx, y + my)), line)

    def do_gate(self, name, to):
        line = self.caller_line()
        dev = self.device(name, line)
        self.deferred.append(("gate", dev, to, line))

    def do_strap(self, name, side, to):
        line = self.caller_line()
        dev = self.device(name, line)
        if side not in ("left", "right"):
            self.fail(line, f"strap side must be left or right, not {side!r}")
        self.deferred.append(("strap", dev, (side, to), line))

    def do_share(self, left, right, contact=True):
        line = self.caller_line()
        if not isinstance(contact, bool):
            self.fail(line, f"contact must be True or False, not {contact!r}")
        self.shared.append((self.device(left, line), self.device(right, line), contact, line))

    def do_pin(self, net, x, y):
        line = self.caller_line()
        self.check_net(net, line)
        if net in RAILS:
            self.fail(line, "rail pins are drawn by the generator")
        self.check_point(x, y, line)
        self.pins.append((net, x, y, line))


def load_rules(path=None):
    path = Path(path or kit.BUILD / "tech/sg13g2_rules.toml")
    if not path.is_file():
        raise RecipeError(f"rule table {path} is missing; run python -m etal.rules")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_recipe(path, rules):
    recipe = Recipe(path, rules)
    recipe.deferred = []
    source = Path(path).read_text()
    code = compile(source, str(path), "exec")
    exec(code, recipe.api())
    if recipe.name is None:
        raise RecipeError(f"{path}: no cell() line")
    if recipe.name != Path(path).stem:
        raise RecipeError(f"{path}: cell name {recipe.name} differs from the file name")
    return recipe


def device_specs(recipe):
    return {DeviceSpec(dev.model, dev.width) for dev in recipe.devices.values()}


def device_geometry(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        raise RecipeError(f"{gds}: expected one top cell")
    children = [inst.cell for inst in tops[0].each_inst()]
    if len(children) != 1:
        raise RecipeError(f"{gds}: expected one device instance")
    cell = children[0]
    shapes = {}
    for name in DEVICE_LAYERS:
        index = layout.find_layer(*LAYERS[name])
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        shapes[name] = region.merged()
    return shapes


def place(recipe, geometry):
    for dev in recipe.devices.values():
        shapes = geometry[DeviceSpec(dev.model, dev.width)]
        activ = shapes["activ"].bbox()
        if dev.model == "nmos":
            top = recipe.rules["abutment"]["nwell"][0] - NWELL_SPACE
            dy = min(NMOS_BOTTOM, top - activ.height()) - activ.bottom
        else:
            bottom = recipe.rules["abutment"]["nwell"][0] + NWELL_ENCLOSURE
            dy = max(PMOS_TOP, bottom + activ.height()) - activ.top
        move = db.Trans(dev.x, dy)
        dev.shapes = {name: region.transformed(move) for name, region in shapes.items()}
        dev.activ = dev.shapes["activ"].bbox()
        dev.gate = dev.shapes["gatpoly"].bbox()
        straps = sorted(dev.shapes["metal1"].each(), key=lambda polygon: polygon.bbox().left)
        if len(straps) != 2:
            raise RecipeError(f"{recipe.where(dev.line)}: device {dev.name} has {len(straps)} diffusion straps")
        dev.straps = tuple(polygon.bbox() for polygon in straps)


def drop_side(dev, side, reason):
    """Takes the contacts and strap off one side of a device."""
    index = 0 if side == "left" else 1
    strap = db.Region(dev.straps[index])
    dev.shapes["cont"] = dev.shapes["cont"] - dev.shapes["cont"].interacting(strap)
    dev.shapes["metal1"] = dev.shapes["metal1"] - strap
    dev.straps = tuple(None if at == index else box for at, box in enumerate(dev.straps))
    dev.bare[side] = reason


def join_shared(recipe):
    """Contact-free nodes lose both straps. Where the widths differ, the node is contacted by the narrower
    device, and the wider one's diffusion is cut back from the narrower gate outside the narrower diffusion."""
    for left, right, contact, line in recipe.shared:
        if not contact:
            for dev, side in ((left, "right"), (right, "left")):
                drop_side(dev, side, "its node is shared without a contact")
        if left.width == right.width:
            continue
        wide, narrow = (left, right) if left.width > right.width else (right, left)
        if contact:
            drop_side(wide, "right" if wide is left else "left", f"its node is contacted by {narrow.name}")
        gate = narrow.gate
        if wide is left:
            cut = db.Box(gate.left - POLY_ACTIV_SPACE, wide.activ.bottom, wide.activ.right, wide.activ.top)
        else:
            cut = db.Box(wide.activ.left, wide.activ.bottom, gate.right + POLY_ACTIV_SPACE, wide.activ.top)
        keep = db.Region(db.Box(cut.left, narrow.activ.bottom, cut.right, narrow.activ.top))
        wide.shapes["activ"] = wide.shapes["activ"] - (db.Region(cut) - keep)


def add_devices(recipe):
    for dev in recipe.devices.values():
        left, gate, right = dev.nets
        for net, strap in ((left, dev.straps[0]), (right, dev.straps[1])):
            if strap is not None:
                recipe.add("metal1", net, db.Region(strap), dev.line)
        recipe.add("gatpoly", gate, dev.shapes["gatpoly"], dev.line)
        recipe.add("cont", "", dev.shapes["cont"], dev.line)
        recipe.add("activ", dev.name, dev.shapes["activ"], dev.line)


def check_sharing(recipe):
    for left, right, contact, line in recipe.shared:
        if left.model != right.model:
            recipe.fail(line, f"{left.name} and {right.name} are in different rows")
        pitch = right.x - left.x
        if not contact:
            shortest, longest = SHARE_SHORTEST, SHARE_LONGEST
        elif left.width != right.width:
            shortest, longest = SHARE_PITCH, SHARE_LONGEST
        else:
            shortest = longest = SHARE_PITCH
        if not shortest <= pitch <= longest:
            allowed = f"{shortest} nm apart" if shortest == longest else f"{shortest} to {longest} nm apart"
            recipe.fail(line, f"{left.name} and {right.name} share diffusion only {allowed}, not {pitch}")
        if left.nets[2] != right.nets[0]:
            recipe.fail(line, f"{left.name} right net {left.nets[2]} differs from "
                              f"{right.name} left net {right.nets[0]}")
    pairs = {(left.name, right.name) for left, right, _, _ in recipe.shared}
    rows = {}
    for dev in recipe.devices.values():
        rows.setdefault(dev.model, []).append(dev)
    for devs in rows.values():
        devs.sort(key=lambda dev: dev.x)
        for left, right in zip(devs, devs[1:]):
            touching = left.activ.right >= right.activ.left
            if touching and (left.name, right.name) not in pairs:
                recipe.fail(right.line, f"{right.name} touches the diffusion of {left.name} without share()")


def resolve(recipe):
    abut = recipe.rules["abutment"]
    for kind, dev, arg, line in recipe.deferred:
        if kind == "gate":
            to = arg
            x = dev.gate.center().x
            if isinstance(to, str):
                other = recipe.device(to, line)
                if other.gate.center().x != x:
                    recipe.fail(line, f"gates of {dev.name} and {to} are not in one column")
                if dev.nets[1] != other.nets[1]:
                    recipe.fail(line, f"gates of {dev.name} and {to} are on different nets")
                low, high = sorted([dev.gate, other.gate], key=lambda box: box.bottom)
                y0, y1 = low.top, high.bottom
            else:
                recipe.check_point(x, to, line)
                if to >= dev.gate.top:
                    y0, y1 = dev.gate.top, to
                elif to <= dev.gate.bottom:
                    y0, y1 = to, dev.gate.bottom
                else:
                    recipe.fail(line, f"gate of {dev.name} already covers y = {to}")
            half = POLY_WIDTH // 2
            recipe.add("gatpoly", dev.nets[1], db.Region(db.Box(x - half, y0, x + half, y1)), line)
        else:
            side, to = arg
            strap = dev.straps[0 if side == "left" else 1]
            net = dev.nets[0 if side == "left" else 2]
            if strap is None:
                recipe.fail(line, f"{dev.name} has no strap on its {side}: {dev.bare[side]}")
            if to == "rail":
                rail = "VSS" if dev.model == "nmos" else "VDD"
                if net != rail:
                    recipe.fail(line, f"{dev.name} {side} is on {net}, not on the rail {rail}")
                to = 0 if rail == "VSS" else abut["rail_vdd"][0] + (abut["rail_vdd"][1] - abut["rail_vdd"][0]) // 2
            recipe.check_point(strap.center().x, to, line)
            half = METAL_WIDTH // 2
            if to >= strap.top:
                box = db.Box(strap.left, strap.bottom, strap.right, to + half)
            elif to <= strap.bottom:
                box = db.Box(strap.left, to - half, strap.right, strap.top)
            else:
                recipe.fail(line, f"strap of {dev.name} {side} already covers y = {to}")
            recipe.add("metal1", net, db.Region(box), line)


def net_regions(recipe, layer):
    regions = {}
    for shape in recipe.shapes:
        if shape.layer == layer:
            regions.setdefault(shape.net, db.Region()).insert(shape.region)
    return {net: region.merged() for net, region in regions.items()}


def add_rails(recipe):
    abut = recipe.rules["abutment"]
    for rail, span in (("VSS", abut["rail_vss"]), ("VDD", abut["rail_vdd"])):
        recipe.add("metal1", rail, db.Region(db.Box(0, span[0], recipe.width, span[1])), 0)


def check_template(recipe):
    abut = recipe.rules["abutment"]
    frame = db.Region(db.Box(0, abut["rail_vss"][0], recipe.width, abut["rail_vdd"][1]))
    for shape in recipe.shapes:
        outside = shape.region - frame
        if not outside.is_empty():
            box = outside.bbox()
            recipe.fail(shape.line, f"{shape.layer} of {shape.net or 'a contact'} reaches outside the cell "
                                    f"template at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um")


def check_shorts(recipe):
    for layer in ("metal1", "gatpoly"):
        regions = net_regions(recipe, layer)
        nets = sorted(regions)
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                touch = regions[first] & regions[second]
                if touch.is_empty():
                    touch = regions[first].sized(1) & regions[second]
                if not touch.is_empty():
                    where = touch.bbox().center()
                    lines = sorted({shape.line for shape in recipe.shapes
                                    if shape.layer == layer and shape.net in (first, second)
                                    and not (shape.region.sized(1) & touch.sized(1)).is_empty()} - {0})
                    raise RecipeError(f"{recipe.where(lines[0] if lines else 0)}: {layer} of {first} and "
                                      f"{second} touch at ({where.x / 1000:.3f}, {where.y / 1000:.3f}) um")
    activ = db.Region()
    for shape in recipe.shapes:
        if shape.layer == "activ":
            activ.insert(shape.region)
    for shape in recipe.shapes:
        if shape.layer == "gatpoly" and shape.line not in {dev.line for dev in recipe.devices.values()}:
            if not (shape.region & activ).is_empty():
                recipe.fail(shape.line, f"poly of {shape.net} crosses diffusion")


def draw(recipe):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(recipe.name)
    index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    index["boundary"] = layout.layer(*recipe.rules["site"]["boundary"])
    abut = recipe.rules["abutment"]
    width, height = recipe.width, recipe.height

    drawn = {name: db.Region() for name in DEVICE_LAYERS}
    for shape in recipe.shapes:
        drawn[shape.layer].insert(shape.region)

    # rails and taps
    for rail, span in (("VSS", abut["rail_vss"]), ("VDD", abut["rail_vdd"])):
        box = db.Box(0, span[0], width, span[1])
        top.shapes(index["metal1_pin"]).insert(box)
        top.shapes(index["metal1_text"]).insert(db.Text(rail, db.Trans(width // 2, (span[0] + span[1]) // 2)))
    for name in DEVICE_LAYERS:
        top.shapes(index[name]).insert(drawn[name].merged())
    for span in (abut["ptap_activ"], abut["ntap_activ"]):
        top.shapes(index["activ"]).insert(db.Box(0, span[0], width, span[1]))
    size = abut["tap_contact_size"]
    for span in (abut["ptap_contact"], abut["ntap_contact"]):
        for site in range(recipe.sites):
            centre = abut["tap_contact_x"] + site * abut["tap_contact_pitch"]
            if centre + size // 2 <= width:
                top.shapes(index["cont"]).insert(db.Box(centre - size // 2, span[0], centre + size // 2, span[1]))

    # wells and implants
    reach = abut["nwell_reach"]
    top.shapes(index["nwell"]).insert(db.Box(-reach, abut["nwell"][0], width + reach, abut["nwell"][1]))
    reach = abut["psd_reach"]
    for span in abut["psd"]:
        top.shapes(index["psd"]).insert(db.Box(-reach, span[0], width + reach, span[1]))

    # pins
    metal = net_regions(recipe, "metal1")
    for net, x, y, line in recipe.pins:
        if net not in metal or not metal[net].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
            recipe.fail(line, f"pin {net} at ({x}, {y}) is not on metal of {net}")
        shape = metal[net].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        top.shapes(index["metal1_pin"]).insert(shape)
        top.shapes(index["metal1_text"]).insert(db.Text(net, db.Trans(x, y)))

    top.shapes(index["boundary"]).insert(db.Box(0, 0, width, height))
    return layout


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "etal"
    layout.write(str(path), options)


def build(recipe, geometry, out):
    place(recipe, geometry)
    check_sharing(recipe)
    join_shared(recipe)
    add_devices(recipe)
    resolve(recipe)
    add_rails(recipe)
    check_template(recipe)
    check_shorts(recipe)
    layout = draw(recipe)
    write(layout, out)
    return layout


def recipes(names=None):
    paths = sorted(kit.PROJECT.glob("cells/*/*.py"))
    paths = [path for path in paths if path.stem == path.parent.name]
    if names:
        wanted = set(names)
        paths = [path for path in paths if path.stem in wanted]
        missing = wanted - {path.stem for path in paths}
        if missing:
            raise RecipeError(f"no recipe for {', '.join(sorted(missing))}")
    return paths


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        rules = load_rules()
        loaded = [read_recipe(path, rules) for path in recipes(argv)]
        specs = set()
        for recipe in loaded:
            specs |= device_specs(recipe)
        files = generate(specs, kit.BUILD / "devices")
        geometry = {spec: device_geometry(path) for spec, path in files.items()}
        for recipe in loaded:
            out = kit.BUILD / "gds" / f"{recipe.name}.gds"
            build(recipe, geometry, out)
            print(f"{recipe.name}: {len(recipe.devices)} devices, {recipe.sites} sites, {out.relative_to(kit.PROJECT)}")
    except Exception as error:
        print(f"etal.layout: {error}", file=sys.stderr)
        return 2
    return 0
