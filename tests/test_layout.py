import subprocess
import sys

import klayout.db as db
import pytest

from etal import kit
from etal.layout import cell
from etal.layout.devices import generate
from etal.layout.measure import transistors

RULES = kit.BUILD / "tech/sg13g2_rules.toml"
CASES = kit.PROJECT / "tests/cases"
GATE_LENGTH = 130


def build_all(rules, out):
    loaded = [cell.read_recipe(path, rules) for path in cell.recipes()]
    specs = set()
    for recipe in loaded:
        specs |= cell.device_specs(recipe)
    files = generate(specs, out / "devices")
    geometry = {spec: cell.device_geometry(path) for spec, path in files.items()}
    for recipe in loaded:
        cell.build(recipe, geometry, out / "gds" / f"{recipe.name}.gds")
    return loaded, geometry


@pytest.fixture(scope="module")
def rules():
    if not RULES.is_file():
        result = subprocess.run([sys.executable, "-m", "etal.rules"], cwd=kit.PROJECT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    return cell.load_rules(RULES)


@pytest.fixture(scope="module")
def built(rules, tmp_path_factory):
    first = tmp_path_factory.mktemp("first")
    second = tmp_path_factory.mktemp("second")
    loaded, geometry = build_all(rules, first)
    build_all(rules, second)

    # same recipe, same bytes
    gds = {}
    for recipe in loaded:
        name = f"{recipe.name}.gds"
        assert (first / "gds" / name).read_bytes() == (second / "gds" / name).read_bytes(), name
        gds[recipe.name] = (recipe, first / "gds" / name)
    return gds, geometry


# recipes

@pytest.mark.parametrize("name", [path.stem for path in cell.recipes()])
def test_devices_match_recipe(built, name):
    recipe, gds = built[0][name]
    expected = {(dev.model, dev.x): (dev.width, GATE_LENGTH, 1) for dev in recipe.devices.values()}
    found = {(device.model, device.x): (device.width, device.length, device.fingers)
             for device in transistors(gds)}
    assert found == expected


# recipe errors

def build_case(name, rules, geometry, out):
    recipe = cell.read_recipe(CASES / name / f"{name}.py", rules)
    missing = cell.device_specs(recipe) - geometry.keys()
    if missing:
        files = generate(missing, out / "devices")
        geometry = {**geometry, **{spec: cell.device_geometry(path) for spec, path in files.items()}}
    cell.build(recipe, geometry, out / f"{name}.gds")


def call_lines(path, calls):
    lines = path.read_text().splitlines()
    return [number for number, text in enumerate(lines, 1) if text.startswith(calls)]


# either wire of a short is taken as the bad call
ERRORS = [
    ("bad_net", ('nmos("N1"',), "unknown net 'Z'"),
    ("bad_device", ('strap("N2"',), "unknown device 'N2'"),
    ("outside_width", ('metal("Y"',), "outside the cell template"),
    ("above_rail", ('metal("Y"',), "outside the cell template"),
    ("off_grid", ('metal("Y"',), "off the 5 nm grid"),
    ("touching", ('nmos("N2"',), "N2 touches the diffusion of N1 without share()"),
    ("short", ('metal("A"', 'metal("Y"'), "metal1 of A and Y touch"),
    ("rail_short", ('metal("A"',), "VSS"),
    ("device_outside", ('nmos("N1"',), "reaches outside the cell template"),
    ("wire_edge", ('metal("Y"',), "reaches outside the cell template"),
    ("bare_strap", ('strap("N1"',), "N1 has no strap on its right: its node is shared without a contact"),
    ("share_pitch", ('share("N1"',), "N1 and N2 share diffusion only 510 nm apart, not 520"),
    ("step_too_far", ('share("N1"',), "N1 and N2 share diffusion only 510 to 810 nm apart, not 815"),
    ("empty_plate", ('plate("A"',), "plate (600, 1500)-(600, 1800) is empty"),
]


@pytest.mark.parametrize("name, calls, problem", ERRORS)
def test_recipe_error(rules, built, tmp_path, name, calls, problem):
    path = CASES / name / f"{name}.py"
    with pytest.raises(cell.RecipeError) as error:
        build_case(name, rules, built[1], tmp_path)
    message = str(error.value)
    assert any(f"{path}:{line}:" in message for line in call_lines(path, calls)), message
    assert problem in message


# shared nodes

def layer(layout, spec):
    index = layout.find_layer(*spec)
    return db.Region(layout.top_cells()[0].begin_shapes_rec(index)).merged()


def test_contact_free_node_has_no_contact(built):
    recipe, gds = built[0]["etal_fam_1"]
    layout = db.Layout()
    layout.read(str(gds))
    contacts = layer(layout, cell.LAYERS["cont"])
    # y and w1 between columns at 1.07 and 1.58 um and at 7.31 and 7.82 um, in both rows
    for x in (1325, 7565):
        for y in (950, 2830):
            assert contacts.interacting(db.Region(db.Box(x - 100, y - 100, x + 100, y + 100))).is_empty(), (x, y)


@pytest.mark.parametrize("row, wide_bottom, wide_top", [("nmos", 700, 1440), ("pmos", 2060, 3180)])
def test_wider_device_steps_back_from_the_narrower_gate(rules, built, tmp_path, row, wide_bottom, wide_top):
    build_case("step_share", rules, built[1], tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "step_share.gds"))
    activ = layer(layout, cell.LAYERS["activ"])
    contacts = layer(layout, cell.LAYERS["cont"])
    band = db.Box(0, wide_bottom, 2400, wide_top)
    island = activ & db.Region(band)
    # the narrower gate's right edge is at 560 + 65; the wider diffusion outside the narrower one keeps 70 from it
    narrow = (740, 1160) if row == "nmos" else (2620, 3040)
    outside = island - db.Region(db.Box(0, narrow[0], 2400, narrow[1]))
    assert outside.bbox().left == 625 + 70
    # the shared node at x = 815 holds the narrower device's one contact and nothing above or below it
    node = contacts.interacting(db.Region(db.Box(735, wide_bottom, 895, wide_top)))
    assert node.count() == 1
    assert narrow[0] < node.bbox().bottom and node.bbox().top < narrow[1]


# the longest width-step share and the shortest contact-free share still build
@pytest.mark.parametrize("name, second, contact", [("step_810", ("w=0.74", 1370), True),
                                                   ("bare_310", ("w=0.42", 870), False)])
def test_share_pitch_limits_build(rules, built, tmp_path, name, second, contact):
    width, x = second
    folder = tmp_path / name
    folder.mkdir()
    (folder / f"{name}.py").write_text(
        f'cell("{name}", sites=5)\nnets("A B M Y")\n'
        f'nmos("N1", x=560, w=0.42, nets="VSS A M")\nnmos("N2", x={x}, {width}, nets="M B Y")\n'
        f'share("N1", "N2", contact={contact})\n')
    recipe = cell.read_recipe(folder / f"{name}.py", rules)
    missing = cell.device_specs(recipe) - built[1].keys()
    geometry = dict(built[1])
    if missing:
        files = generate(missing, tmp_path / "devices")
        geometry |= {spec: cell.device_geometry(path) for spec, path in files.items()}
    cell.build(recipe, geometry, tmp_path / f"{name}.gds")
    assert len(transistors(tmp_path / f"{name}.gds")) == 2


# command line

def test_unknown_cell_exits_2(rules):
    result = subprocess.run([sys.executable, "-m", "etal.layout", "nosuchcell"], cwd=kit.PROJECT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no recipe for nosuchcell" in result.stderr
