import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from etal import kit
from etal.decks import diffusion
from etal.layers import METAL1, METAL1_LABEL, METAL1_PIN

CASES = kit.PROJECT / "tests/cases/diffusion"
BUILT = kit.BUILD / "diffusion"
MUX = kit.BUILD / "gds/etal_mux2_1.gds"
ETAL_CELLS = sorted(path.name for path in (kit.PROJECT / "cells").iterdir() if (path / f"{path.name}.toml").is_file())
UNDECLARED = ("etal_mux2_1 diffusion.undeclared at (2.415, 1.770) um: measured input A1 on the source or drain "
              "of 2 devices, expected A1 in diffusion_inputs")
STALE = ("etal_mux2_1 diffusion.stale at (0.850, 2.250) um: measured declared S on no source or drain, "
         "expected S on a source or drain, or not in diffusion_inputs")
MUX_PINS = [
    "etal_mux2_1 A0 (declared) on the source or drain of sg13_lv_nmos at (1.650, 0.950), "
    "sg13_lv_pmos at (1.650, 2.830) um",
    "etal_mux2_1 A1 (declared) on the source or drain of sg13_lv_nmos at (2.160, 0.950), "
    "sg13_lv_pmos at (2.160, 2.830) um",
    "etal_mux2_1 X (output) on the source or drain of sg13_lv_nmos at (3.760, 1.070), "
    "sg13_lv_pmos at (3.760, 2.620) um",
]


def run_deck(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "etal.decks", "diffusion", *map(str, arguments)],
                          cwd=kit.PROJECT, capture_output=True, text=True, env=env)


def findings(result):
    return [line for line in result.stdout.splitlines() if " diffusion." in line]


def listed(result):
    return [line for line in result.stdout.splitlines()
            if " on the source or drain of " in line and " diffusion." not in line]


@pytest.fixture(scope="module")
def built():
    result = subprocess.run([sys.executable, str(CASES / "make_copies.py")], cwd=kit.PROJECT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return BUILT


def read(path=MUX):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def shapes(layout, spec):
    return layout.top_cell().shapes(layout.layer(*spec))


def judge_layout(layout, tmp_path, *options):
    path = tmp_path / f"{layout.top_cell().name}.gds"
    layout.write(str(path))
    return run_deck(path, "--lyrdb", tmp_path / "out.lyrdb", *options)


def metadata(tmp_path, text):
    folder = tmp_path / "cells/etal_mux2_1"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "etal_mux2_1.toml").write_text(text)
    return tmp_path / "cells"


MUX_METADATA = (kit.PROJECT / "cells/etal_mux2_1/etal_mux2_1.toml").read_text()


# broken copies

@pytest.mark.parametrize("name, line", [("undeclared", UNDECLARED), ("stale", STALE)])
def test_broken_copy(built, tmp_path, name, line):
    result = run_deck(MUX, "--cells", built / name, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 1, result.stderr
    assert findings(result) == [line]


def test_undeclared_pin_is_listed(built, tmp_path):
    result = run_deck(MUX, "--cells", built / "undeclared", "--lyrdb", tmp_path / "out.lyrdb")
    assert listed(result) == [MUX_PINS[0], MUX_PINS[1].replace("(declared)", "(undeclared)"), MUX_PINS[2]]
    assert result.stdout.splitlines()[-1] == ("diffusion: 1 cells judged, 3 pins on a source or drain, "
                                              "1 findings in 1 cells (diffusion.undeclared 1)")


# clean cells

@pytest.mark.parametrize("name", ETAL_CELLS)
def test_clean_cell_passes(name, tmp_path):
    result = run_deck(kit.BUILD / f"gds/{name}.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert findings(result) == []


def test_mux_pins_listed(tmp_path):
    result = run_deck(MUX, "--lyrdb", tmp_path / "out.lyrdb")
    assert listed(result) == MUX_PINS


# limits

# A1's Metal1 narrowed to the strip right of its drain contacts (x 2.335 to 2.495 um), touching them or 5 nm off
@pytest.mark.parametrize("gap, found", [(0, []), (5, [STALE.replace("S", "A1").replace("0.850, 2.250",
                                                                                        "2.520, 1.750")])])
def test_pin_metal_off_contacts(tmp_path, gap, found):
    layout = read()
    strip = db.Box(2495 + gap, 810, 2545, 2970)
    for spec in (METAL1, METAL1_PIN):
        target = shapes(layout, spec)
        target.erase(next(shape for shape in target.each() if shape.polygon.inside(db.Point(2415, 1770))))
        target.insert(strip)
    labels = shapes(layout, METAL1_LABEL)
    labels.erase(next(shape for shape in labels.each() if shape.text.string == "A1"))
    labels.insert(db.Text("A1", db.Trans(2520, 1750)))
    assert findings(judge_layout(layout, tmp_path)) == found


# a pin finding is placed at the pin's lowest-left label, whichever is drawn first
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_finding_at_first_label(built, tmp_path, order):
    layout = read()
    labels = shapes(layout, METAL1_LABEL)
    labels.erase(next(shape for shape in labels.each() if shape.text.string == "A1"))
    spots = [db.Text("A1", db.Trans(2415, 2500)), db.Text("A1", db.Trans(2415, 1000))]
    for index in order:
        labels.insert(spots[index])
    result = judge_layout(layout, tmp_path, "--cells", built / "undeclared")
    assert findings(result) == [UNDECLARED.replace("(2.415, 1.770)", "(2.415, 1.000)")]


def test_output_only_on_diffusion_is_no_finding(tmp_path):
    cells = metadata(tmp_path, MUX_METADATA.replace('diffusion_inputs = ["A0", "A1"]', "diffusion_inputs = []")
                     .replace('A0 = "input"', 'A0 = "inout"').replace('A1 = "input"', 'A1 = "inout"'))
    result = run_deck(MUX, "--cells", cells, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0, result.stderr
    assert [line.split(" on the")[0] for line in listed(result)] == [
        "etal_mux2_1 A0 (inout)", "etal_mux2_1 A1 (inout)", "etal_mux2_1 X (output)"]


# inputs that cannot be judged

def test_missing_file(tmp_path):
    result = run_deck(tmp_path / "absent.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "absent.gds" in result.stderr


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nnot a stream file\n")
    assert run_deck(path, "--lyrdb", tmp_path / "out.lyrdb").returncode == 2


def test_no_labels(tmp_path):
    layout = read()
    shapes(layout, METAL1_LABEL).clear()
    result = judge_layout(layout, tmp_path)
    assert result.returncode == 2
    assert "no label" in result.stderr


def test_no_metadata(tmp_path):
    result = run_deck(MUX, "--cells", tmp_path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "no metadata" in result.stderr


# the kit LEF has no etal cell, so library mode can't stand in for the metadata either
def test_no_metadata_in_library_mode(tmp_path):
    result = run_deck(MUX, "--library", "--cells", tmp_path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "no LEF macro" in result.stderr


GARBLED = [
    ("no key", lambda text: text.replace('diffusion_inputs = ["A0", "A1"]\n', "")),
    ("not a list", lambda text: text.replace('diffusion_inputs = ["A0", "A1"]', 'diffusion_inputs = "A0 A1"')),
    ("an output", lambda text: text.replace('diffusion_inputs = ["A0", "A1"]', 'diffusion_inputs = ["A0", "X"]')),
    ("no such pin", lambda text: text.replace('diffusion_inputs = ["A0", "A1"]', 'diffusion_inputs = ["A0", "B"]')),
    ("twice", lambda text: text.replace('diffusion_inputs = ["A0", "A1"]', 'diffusion_inputs = ["A0", "A0"]')),
    ("not TOML", lambda text: text.replace("[pins]", "[pins")),
]


@pytest.mark.parametrize("name, garble", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_metadata(tmp_path, name, garble):
    text = garble(MUX_METADATA)
    assert text != MUX_METADATA
    result = run_deck(MUX, "--cells", metadata(tmp_path, text), "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "etal_mux2_1.toml" in result.stderr


def test_nokit(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    result = run_deck(MUX, "--lyrdb", tmp_path / "out.lyrdb", env=env)
    assert result.returncode == 2
    assert "nokit" in result.stderr


def test_crash_exits_2(monkeypatch, tmp_path, capsys):
    def crash(*arguments):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(diffusion, "judge", crash)
    assert diffusion.main([str(MUX), "--lyrdb", str(tmp_path / "out.lyrdb")]) == 2
    assert "ZeroDivisionError" in capsys.readouterr().err


# library mode

@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit") / "kit.lyrdb"
    return run_deck(kit.stdcell_gds(), "--library", "--lyrdb", out)


def test_library_reports_and_exits_0(kit_run):
    assert kit_run.returncode == 0, kit_run.stderr
    assert kit_run.stdout.splitlines()[-1] == ("diffusion: 84 cells judged, 84 pins on a source or drain, "
                                               "0 findings in 0 cells, library mode: reported, not gated")
    assert findings(kit_run) == []


def test_library_lists_cell_and_pin(kit_run):
    lines = listed(kit_run)
    assert len(lines) == 84
    assert all(line.startswith("sg13g2_") and line.split()[2].startswith("(") for line in lines)
    assert [line for line in lines if "(output)" not in line] == [
        "sg13g2_sighold SH (inout) on the source or drain of sg13_lv_nmos at (1.355, 1.085), "
        "sg13_lv_pmos at (1.355, 2.280) um"]


# with no metadata a cell declares nothing, and its pins come from the LEF
def test_library_without_metadata_declares_nothing(tmp_path):
    lef = kit.BUILD / "lef/etal.lef"
    result = run_deck(MUX, "--library", "--lef", lef, "--cells", tmp_path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0, result.stderr
    assert findings(result) == [
        UNDECLARED.replace("A1", "A0").replace("2.415", "1.430"), UNDECLARED]


def test_library_mode_does_not_gate(built, tmp_path):
    result = run_deck(MUX, "--library", "--cells", built / "stale", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0
    assert findings(result) == [STALE]


def test_copy_script_refuses_a_changed_source(tmp_path):
    source = tmp_path / "etal_mux2_1.toml"
    shutil.copy(kit.PROJECT / "cells/etal_mux2_1/etal_mux2_1.toml", source)
    source.write_text(source.read_text().replace('"A0", "A1"', '"A0"'))
    result = subprocess.run([sys.executable, str(CASES / "make_copies.py"), "undeclared", "--source", source,
                             "--out-dir", tmp_path / "out"], cwd=kit.PROJECT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "does not declare A1" in result.stderr
