import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from etal import kit
from etal.decks import bulk
from etal.layers import ACTIV, CONT, METAL1_LABEL, NWELL

CASES = kit.PROJECT / "tests/cases/bulk"
BUILT = kit.BUILD / "bulk"
MUX = kit.BUILD / "gds/etal_mux2_1.gds"
ETAL_CELLS = sorted(path.name for path in (kit.PROJECT / "cells").iterdir() if (path / f"{path.name}.toml").is_file())
BULK_SIGNAL = "etal_mux2_1 bulk.pmos at (0.560, 2.830) um: measured sg13_lv_pmos bulk on S, expected bulk on VDD"


def run_deck(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "etal.decks", "bulk", *map(str, arguments)],
                          cwd=kit.PROJECT, capture_output=True, text=True, env=env)


def findings(result):
    return [line for line in result.stdout.splitlines() if not line.startswith("bulk:")]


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


# broken copy

def test_bulk_signal(built, tmp_path):
    result = run_deck(built / "bulk_signal/etal_mux2_1.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 1, result.stderr
    assert findings(result) == [BULK_SIGNAL]
    assert result.stdout.splitlines()[-1] == ("bulk: 1 cells judged, 10 devices, 1 findings in 1 cells "
                                              "(bulk.pmos 1)")


# signoff's LVS matches the copy against its own schematic, so only the deck sees the bulk on S
def test_bulk_signal_passes_lvs(built, tmp_path):
    def lvs(schematic):
        config = tmp_path / f"{schematic.split('/')[0]}.toml"
        config.write_text('include = "signoff/etal.limits.toml"\n\n[library]\ncells = ["etal_mux2_1"]\n'
                          f'layout = "build/bulk/bulk_signal/{{cell}}.gds"\nschematic = "{schematic}"\n')
        return subprocess.run(["signoff", "extract", str(config), "etal_mux2_1", "--to", str(tmp_path / "out")],
                              cwd=kit.PROJECT, capture_output=True, text=True)

    matched = lvs("build/bulk/bulk_signal/{cell}.spice")
    assert matched.returncode == 0, matched.stdout + matched.stderr
    assert " VDD S sn S sg13_lv_pmos " in (tmp_path / "out/etal_mux2_1.spice").read_text()
    refused = lvs("cells/{cell}/{cell}.spice")
    assert refused.returncode == 1
    assert "port S also has 1 sg13_lv_pmos body" in refused.stdout


def test_lyrdb_holds_the_finding(built, tmp_path):
    out = tmp_path / "bulk.lyrdb"
    assert run_deck(built / "bulk_signal/etal_mux2_1.gds", "--lyrdb", out).returncode == 1
    database = rdb.ReportDatabase("")
    database.load(str(out))
    assert sorted(category.name() for category in database.each_category()) == sorted(bulk.DESCRIPTIONS)
    assert database.num_items() == 1
    item = next(database.each_item())
    assert database.category_by_id(item.category_id()).name() == "bulk.pmos"
    boxes = [value.box() for value in item.each_value() if value.is_box()]
    assert len(boxes) == 1 and boxes[0].contains(db.DPoint(0.56, 2.83))


# clean cells

@pytest.mark.parametrize("name", ETAL_CELLS)
def test_clean_cell_passes(name, tmp_path):
    result = run_deck(kit.BUILD / f"gds/{name}.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert findings(result) == []


# limits

# the select inverter's NWell cut away from the rest, with no tap of its own: touching it is still the VDD well
@pytest.mark.parametrize("gap, found", [
    (0, []),
    (5, ["etal_mux2_1 bulk.pmos at (0.560, 2.830) um: measured sg13_lv_pmos bulk on an unlabelled net, "
         "expected bulk on VDD"]),
])
def test_well_gap(tmp_path, gap, found):
    layout = read()
    nwell = shapes(layout, NWELL)
    nwell.clear()
    nwell.insert(db.Box(1105, 1750, 4560, 4170))
    nwell.insert(db.Box(-240, 3250, 1105, 4170))
    nwell.insert(db.Box(-240, 1750, 1105 - gap, 3250 - gap))
    assert findings(judge_layout(layout, tmp_path)) == found


def keep_one_contact(layout, bottom, box):
    contacts = shapes(layout, CONT)
    for shape in list(contacts.each()):
        if shape.bbox().bottom == bottom:
            contacts.erase(shape)
    contacts.insert(box)


PMOS = [(560, 2830), (1650, 2830), (2160, 2830), (3180, 2830), (3760, 2620)]
NMOS = [(560, 950), (1650, 950), (2160, 950), (3180, 950), (3760, 1070)]


def floating(kind, places):
    return [f"etal_mux2_1 bulk.{kind.lower()} at ({x / 1000:.3f}, {y / 1000:.3f}) um: measured "
            f"sg13_lv_{kind.lower()} bulk on an unlabelled net, expected bulk on {bulk.RAILS[kind]}"
            for x, y in places]


# one tap contact left in each row, touching its tap's edge or 5 nm off it
@pytest.mark.parametrize("tap, gap", [("ntap", 0), ("ntap", 5), ("ptap", 0), ("ptap", 5)])
def test_tap_contact(tmp_path, tap, gap):
    layout = read()
    if tap == "ntap":
        keep_one_contact(layout, 3700, db.Box(160, 3470 - gap, 320, 3630 - gap))
    else:
        keep_one_contact(layout, -80, db.Box(160, 150 + gap, 320, 310 + gap))
    result = judge_layout(layout, tmp_path)
    if gap == 0:
        assert result.returncode == 0 and findings(result) == []
        return
    assert result.returncode == 1
    kind, rail, label = ("PMOS", "VDD", "3.780") if tap == "ntap" else ("NMOS", "VSS", "0.000")
    article = "an" if tap == "ntap" else "a"
    assert findings(result) == floating(kind, PMOS if tap == "ntap" else NMOS) + [
        f"etal_mux2_1 tap.{tap} at (2.160, {label}) um: measured {tap}s only on an unlabelled net, "
        f"expected {article} {tap} on {rail}"]


# a tap finding is placed at the rail's leftmost label, whichever is drawn first
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tap_finding_at_leftmost_label(tmp_path, order):
    layout = read()
    keep_one_contact(layout, 3700, db.Box(160, 3465, 320, 3625))
    labels = shapes(layout, METAL1_LABEL)
    for shape in list(labels.each()):
        if shape.text.string == "VDD":
            labels.erase(shape)
    spots = [db.Text("VDD", db.Trans(3000, 3800)), db.Text("VDD", db.Trans(1000, 3900))]
    for index in order:
        labels.insert(spots[index])
    tap_lines = [line for line in findings(judge_layout(layout, tmp_path)) if " tap.ntap " in line]
    assert tap_lines == ["etal_mux2_1 tap.ntap at (1.000, 3.900) um: measured ntaps only on an unlabelled net, "
                         "expected an ntap on VDD"]


def test_no_ntap(tmp_path):
    layout = read()
    activ = shapes(layout, ACTIV)
    activ.erase(next(shape for shape in activ.each() if shape.bbox().bottom == 3630))
    assert findings(judge_layout(layout, tmp_path)) == floating("PMOS", PMOS) + [
        "etal_mux2_1 tap.ntap at (2.160, 3.780) um: measured no ntap, expected an ntap on VDD"]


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


def test_other_rail(tmp_path):
    folder = tmp_path / "cells/etal_mux2_1"
    folder.mkdir(parents=True)
    (folder / "etal_mux2_1.toml").write_text('[pins]\nA0 = "input"\nX = "output"\nVCC = "power"\nVSS = "ground"\n')
    result = run_deck(MUX, "--cells", tmp_path / "cells", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "VCC" in result.stderr


def test_unknown_cell(tmp_path):
    result = run_deck(MUX, "--cell", "nosuchcell", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "nosuchcell" in result.stderr


def test_nokit(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    result = run_deck(MUX, "--lyrdb", tmp_path / "out.lyrdb", env=env)
    assert result.returncode == 2
    assert "nokit" in result.stderr


def test_missing_rule_table(tmp_path):
    result = run_deck(MUX, "--rules", tmp_path / "absent.toml", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "rule table" in result.stderr


def test_crash_exits_2(monkeypatch, tmp_path, capsys):
    def crash(*arguments):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(bulk, "judge", crash)
    assert bulk.main([str(MUX), "--lyrdb", str(tmp_path / "out.lyrdb")]) == 2
    assert "ZeroDivisionError" in capsys.readouterr().err


# library mode

def test_library_reports_and_exits_0(tmp_path):
    result = run_deck(kit.stdcell_gds(), "--library", "--lyrdb", tmp_path / "kit.lyrdb")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "bulk: 84 cells judged, 1199 devices, 0 findings in 0 cells, library mode: reported, not gated"]


def test_library_mode_does_not_gate(built, tmp_path):
    result = run_deck(built / "bulk_signal/etal_mux2_1.gds", "--library", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0
    assert findings(result) == [BULK_SIGNAL]


def test_library_mode_still_fails_on_a_missing_file(tmp_path):
    assert run_deck(tmp_path / "absent.gds", "--library", "--lyrdb", tmp_path / "out.lyrdb").returncode == 2
