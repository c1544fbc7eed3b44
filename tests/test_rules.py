import subprocess
import sys
import tomllib
from functools import lru_cache

import klayout.db as db
import pytest

from etal import kit, rules

COMMITTED = kit.PROJECT / "tech/sg13g2_rules.toml"


@lru_cache(maxsize=None)
def kit_layout():
    return rules.read_layout(kit.stdcell_gds())


def kit_cell_names():
    return [cell.name for cell in kit_layout()[1]]


@pytest.fixture(scope="module")
def table():
    with open(COMMITTED, "rb") as stream:
        return tomllib.load(stream)


def run_rules(*arguments):
    return subprocess.run([sys.executable, "-m", "etal.rules", *map(str, arguments)],
                          cwd=kit.PROJECT, capture_output=True, text=True)


# table

def test_table_matches_committed_copy(tmp_path):
    out = tmp_path / "sg13g2_rules.toml"
    assert rules.main(["--out", str(out)]) == 0
    assert out.read_text() == COMMITTED.read_text()


def test_table_keys(table):
    site, abutment, tracks = table["site"], table["abutment"], table["tracks"]
    assert site["name"] == "CoreSite"
    assert site["cells"] == len(kit_cell_names())
    for key in ("width", "height", "cells"):
        assert isinstance(site[key], int)
    for key in ("rail_vss", "rail_vdd", "ptap_activ", "ntap_activ", "nwell", "ptap_contact", "ntap_contact"):
        low, high = abutment[key]
        assert isinstance(low, int) and isinstance(high, int) and low < high
    assert len(abutment["psd"]) == 2
    for key in ("nwell_reach", "psd_reach", "tap_contact_size", "tap_contact_pitch", "tap_contact_x", "tap_contacts"):
        assert isinstance(abutment[key], int)
    for key in ("nwell_bottom", "psd_bottom"):
        entry = table["interior"][key]
        assert 2 * entry["held_by"] > site["cells"]
        assert entry["differ"] == sorted(entry["differ"])
        assert len(entry["differ"]) == site["cells"] - entry["held_by"]
    for key in ("metal1_pitch", "metal1_offset", "metal2_pitch", "metal2_offset", "metal2_lef_pitch"):
        assert isinstance(tracks[key], int)


# every kit cell against the table

@pytest.mark.parametrize("name", kit_cell_names())
def test_cell_abutment(name, table):
    cell = kit_layout()[0].cell(name)
    profile = rules.measure_cell(cell, table["site"]["width"])
    rules.check_cell(profile, rules.expected_profile(table))


# majority

def test_majority_needs_more_than_half():
    with pytest.raises(rules.RulesError):
        rules.majority({"a": 1750, "b": 1750, "c": 1740, "d": 1740})


@pytest.mark.parametrize("order", [["a", "b", "c", "d", "e"], ["e", "d", "c", "b", "a"]])
def test_majority_picks_three_of_five(order):
    values = {"a": 1740, "b": 1740, "c": 1750, "d": 1750, "e": 1750}
    value, held_by, differ = rules.majority({name: values[name] for name in order})
    assert (value, held_by, differ) == (1750, 3, [("a", 1740), ("b", 1740)])


# inputs that cannot be measured

def test_missing_gds(tmp_path):
    result = run_rules("--gds", tmp_path / "absent.gds", "--out", tmp_path / "rules.toml")
    assert result.returncode == 2
    assert "absent.gds" in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert not (tmp_path / "rules.toml").exists()


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nthis is not a stream file\n")
    result = run_rules("--gds", garbled, "--out", tmp_path / "rules.toml")
    assert result.returncode == 2
    assert "garbled.gds" in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert not (tmp_path / "rules.toml").exists()


# a tap contact off the site grid

def test_shifted_tap_contact(tmp_path):
    name = "sg13g2_or2_1"
    layout = db.Layout()
    layout.read(str(kit.stdcell_gds()))
    cell = layout.cell(name)
    contacts = cell.shapes(layout.find_layer(*rules.CONT))
    tap = next(shape for shape in contacts.each() if shape.bbox().bottom < 0 < shape.bbox().top)
    tap.transform(db.Trans(5, 0))
    shifted = tmp_path / "shifted.gds"
    layout.write(str(shifted))

    result = run_rules("--gds", shifted, "--out", tmp_path / "rules.toml")
    assert result.returncode == 2
    assert name in result.stderr
    assert "tap_contact_x" in result.stderr
