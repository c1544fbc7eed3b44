import subprocess
import sys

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
]


@pytest.mark.parametrize("name, calls, problem", ERRORS)
def test_recipe_error(rules, built, tmp_path, name, calls, problem):
    path = CASES / name / f"{name}.py"
    with pytest.raises(cell.RecipeError) as error:
        build_case(name, rules, built[1], tmp_path)
    message = str(error.value)
    assert any(f"{path}:{line}:" in message for line in call_lines(path, calls)), message
    assert problem in message


# command line

def test_unknown_cell_exits_2(rules):
    result = subprocess.run([sys.executable, "-m", "etal.layout", "nosuchcell"], cwd=kit.PROJECT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no recipe for nosuchcell" in result.stderr
