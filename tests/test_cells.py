from collections import Counter

import pytest

from etal import kit
from etal.layout import cell

CELLS = [path.stem for path in cell.recipes()]
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def netlist_devices(path):
    """(kind, width in nm) of each device call of a flat netlist; anything else it calls fails."""
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path}")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            width = next((word for word in words if word.startswith("w=")), None)
            if len(words) < 6 or words[5] not in MODELS or width is None:
                raise ValueError(f"{path}: unparsed element {line}")
            found.append((MODELS[words[5]], round(float(width[2:].rstrip("u")) * 1000)))
    return found


def schematic_devices(name):
    return netlist_devices(kit.PROJECT / "cells" / name / f"{name}.spice")


@pytest.fixture(scope="module")
def rules():
    return cell.load_rules(kit.PROJECT / "tech/sg13g2_rules.toml")


@pytest.mark.parametrize("name", CELLS)
def test_schematic_devices_are_the_recipe_devices(rules, name):
    recipe = cell.read_recipe(kit.PROJECT / "cells" / name / f"{name}.py", rules)
    drawn = Counter((dev.model, dev.width) for dev in recipe.devices.values())
    assert Counter(schematic_devices(name)) == drawn


def test_mirror_adder_has_28_devices():
    devices = schematic_devices("etal_fam_1")
    assert len(devices) == 28
    assert Counter(model for model, _ in devices) == {"nmos": 14, "pmos": 14}


def extracted_devices(name):
    return [kind for kind, _ in netlist_devices(kit.BUILD / "extracted" / f"{name}.spice")]


# release 0.1 names the 18-transistor PEG-FA Design 1; counted on signoff's extraction of the drawn cell
def test_full_adder_has_the_18_devices_of_peg_fa_design_1():
    devices = extracted_devices("etal_fa_1")
    assert Counter(devices) == {"nmos": 9, "pmos": 9}, Counter(devices)


def test_missing_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    with pytest.raises(FileNotFoundError):
        extracted_devices("etal_fa_1")


def test_garbled_extraction_fails(monkeypatch, tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted/etal_fa_1.spice").write_text(".subckt etal_fa_1 A\nX0 a b c d nokit_nmos w=1u\n.ends\n")
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    with pytest.raises(ValueError, match="unparsed element"):
        extracted_devices("etal_fa_1")


# one device short of the requirement, and one over
@pytest.mark.parametrize("drop, extra", [(1, 0), (0, 1)])
def test_device_count_off_by_one_fails(monkeypatch, tmp_path, drop, extra):
    lines = (kit.BUILD / "extracted/etal_fa_1.spice").read_text().splitlines()
    devices = [index for index, line in enumerate(lines) if line.startswith("X")]
    if drop:
        del lines[devices[0]]
    if extra:
        lines.insert(devices[0], lines[devices[0]].replace("X", "X99", 1))
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted/etal_fa_1.spice").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    with pytest.raises(AssertionError):
        test_full_adder_has_the_18_devices_of_peg_fa_design_1()
