import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from etal import kit
from etal.decks import restoration
from etal.layers import METAL1, METAL1_LABEL

CASES = kit.PROJECT / "tests/cases/restoration"
STAGES = CASES / "stage"
BUILT = kit.BUILD / "restoration"
MUX = kit.BUILD / "gds/etal_mux2_1.gds"
ETAL_CELLS = sorted(path.name for path in (kit.PROJECT / "cells").iterdir()
                    if path.name.startswith("etal_") and (path / f"{path.name}.toml").is_file())
CASE_FA12 = kit.PROJECT / "cells/case_fa12/case_fa12.spice"
KIT_CELLS = ("sg13g2_a21oi_1", "sg13g2_xor2_1", "sg13g2_ebufn_2")

EXPECTED = "expected part on one rail, PMOS only on VDD or NMOS only on VSS, no pin"
UNRESTORED = [
    "etal_mux2_1 restore.channel at (3.700, 2.085) um: measured part on no rail, NMOS and PMOS, pin A0, through net "
    f"A0 with sg13_lv_nmos at (1.650, 0.950), sg13_lv_pmos at (1.650, 2.830) um, {EXPECTED}",
    "etal_mux2_1 restore.channel at (3.700, 2.085) um: measured part on no rail, NMOS and PMOS, pin A1, through net "
    f"A1 with sg13_lv_nmos at (2.160, 0.950), sg13_lv_pmos at (2.160, 2.830) um, {EXPECTED}",
    "etal_mux2_1 restore.rail at (3.700, 2.085) um: measured no part on VDD, expected a part on VDD",
    "etal_mux2_1 restore.rail at (3.700, 2.085) um: measured no part on VSS, expected a part on VSS",
]


def run_deck(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "etal.decks", "restoration", *map(str, arguments)],
                          cwd=kit.PROJECT, capture_output=True, text=True, env=env)


def findings(result):
    return [line for line in result.stdout.splitlines()
            if not line.startswith("restoration:") and " (marked as not restored) " not in line]


def marked(result):
    return [line for line in result.stdout.splitlines() if " (marked as not restored) " in line]


def marked_outputs(result):
    return {line.split(" at pin ")[1].split(":")[0] for line in marked(result)}


@pytest.fixture(scope="module")
def built():
    result = subprocess.run([sys.executable, str(CASES / "make_copies.py")], cwd=kit.PROJECT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return BUILT / "unrestored/etal_mux2_1.gds"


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


def judge_stage(name, tmp_path, *options):
    return run_deck("--netlist", STAGES / f"{name}.spice", "--cells", CASES, "--lyrdb", tmp_path / "out.lyrdb",
                    *options)


# broken copy

def test_unrestored(built, tmp_path):
    result = run_deck(built, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 1, result.stderr
    assert findings(result) == UNRESTORED
    assert result.stdout.splitlines()[-1] == ("restoration: 1 cells judged, 1 outputs, 4 findings in 1 cells "
                                              "(restore.channel 2, restore.rail 2)")


# the other decks pass the copy, so only this deck sees that X lost its output stage
@pytest.mark.parametrize("deck", ["template", "bulk", "diffusion"])
def test_unrestored_passes_other_decks(built, tmp_path, deck):
    result = subprocess.run([sys.executable, "-m", "etal.decks", deck, str(built), "--lyrdb",
                             str(tmp_path / "out.lyrdb")], cwd=kit.PROJECT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_lyrdb_holds_the_findings(built, tmp_path):
    out = tmp_path / "restoration.lyrdb"
    assert run_deck(built, "--lyrdb", out).returncode == 1
    database = rdb.ReportDatabase("")
    database.load(str(out))
    assert sorted(category.name() for category in database.each_category()) == sorted(restoration.DESCRIPTIONS)
    assert database.num_items() == 4
    for item in database.each_item():
        boxes = [value.box() for value in item.each_value() if value.is_box()]
        assert len(boxes) == 1 and boxes[0].contains(db.DPoint(3.7, 2.085))


def test_copy_script_refuses_a_changed_source(built, tmp_path):
    result = subprocess.run([sys.executable, str(CASES / "make_copies.py"), "unrestored", "--source", str(built),
                             "--out", str(tmp_path / "twice.gds")], cwd=kit.PROJECT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "the recipe changed" in result.stderr


# clean cells

# etal_fa_1 is the 18-device PEG-FA, whose S and CO are driven through channels and marked as not restored
MARKED = {"etal_fa_1": ["CO", "S"]}


@pytest.mark.parametrize("name", ETAL_CELLS)
def test_clean_cell_passes(name, tmp_path):
    result = run_deck(kit.BUILD / f"gds/{name}.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert findings(result) == []
    assert [line.split(" at ")[0] for line in marked(result)] == [
        f"{name} (marked as not restored) restore.channel" for _ in MARKED.get(name, [])]


# signoff's Magic extraction, placed by the layout's labels, and the schematic alone
@pytest.mark.parametrize("name", ETAL_CELLS)
def test_clean_netlists_pass(name, tmp_path):
    extracted = run_deck(kit.BUILD / f"gds/{name}.gds", "--netlist", kit.BUILD / f"extracted/{name}.spice",
                         "--lyrdb", tmp_path / "out.lyrdb")
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    schematic = run_deck("--netlist", kit.PROJECT / f"cells/{name}/{name}.spice", "--lyrdb", tmp_path / "out.lyrdb")
    assert schematic.returncode == 0, schematic.stdout + schematic.stderr
    assert marked_outputs(schematic) == set(MARKED.get(name, []))


# the schematic of etal_fa_1 with its metadata lacking [restored], as a cell meant to restore its outputs
def test_full_adder_fails_unless_marked(tmp_path):
    folder = tmp_path / "cells/etal_fa_1"
    folder.mkdir(parents=True)
    text = (kit.PROJECT / "cells/etal_fa_1/etal_fa_1.toml").read_text()
    (folder / "etal_fa_1.toml").write_text(text.split("[restored]")[0])
    result = run_deck("--netlist", kit.PROJECT / "cells/etal_fa_1/etal_fa_1.spice", "--cells", tmp_path / "cells",
                      "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 1, result.stdout + result.stderr
    assert [line.split(":")[0] for line in findings(result)] == [
        "etal_fa_1 restore.channel at pin CO", "etal_fa_1 restore.channel at pin S"]
    assert marked(result) == []


# every output below is a complementary stage, so all three pass. a21oi_1: Y has a part of three PMOS joined by their
# shared node on VDD, a lone NMOS (B1) on VSS and two series NMOS (A1, A2) on VSS. xor2_1: X is the output of an
# OAI21 stage whose inner NOR node (net1) drives gates only, so X sees three PMOS through one node on VDD, one NMOS
# on VSS and two series NMOS on VSS. ebufn_2: Z has two series PMOS (data and enable) on VDD and two series NMOS on
# VSS. The rule judges the channels, not whether the enable can leave Z floating, so the three-state ebufn_2 passes.
@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_cell(name, tmp_path):
    layout = run_deck(kit.stdcell_gds(), "--cell", name, "--lef", kit.stdcell_lef(), "--lyrdb", tmp_path / "out.lyrdb")
    assert layout.returncode == 0, layout.stdout + layout.stderr
    cdl = kit.kit_dir() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    netlist = run_deck("--netlist", cdl, "--cell", name, "--lef", kit.stdcell_lef(), "--lyrdb", tmp_path / "out.lyrdb")
    assert netlist.returncode == 0, netlist.stdout + netlist.stderr


# test cases

# S and CO share one part through CI, which holds every net of the adder and both rails
def test_peg_fa18(tmp_path):
    result = run_deck("--netlist", kit.PROJECT / "tests/cases/peg_fa18.spice", "--cells", CASES,
                      "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 1, result.stderr
    devices = ", ".join(f"sg13_lv_{kind}mos X{kind.upper()}{index}" for kind in "np" for index in range(1, 10))
    assert findings(result) == [
        f"peg_fa18 restore.channel at pin CO: measured part on VDD and VSS, NMOS and PMOS, pins A, B, CI, S, "
        f"through nets A, AN, B, CI, P, PN, S with {devices}, {EXPECTED}",
        f"peg_fa18 restore.channel at pin S: measured part on VDD and VSS, NMOS and PMOS, pins A, B, CI, CO, "
        f"through nets A, AN, B, CI, CO, P, PN with {devices}, {EXPECTED}",
    ]


# its metadata marks both outputs as not restored; the copy in tests/cases/restoration has no [restored]
def test_case_fa12_is_flagged_on_both_outputs(tmp_path):
    result = run_deck("--netlist", CASE_FA12, "--cell", "case_fa12", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert findings(result) == []
    assert marked_outputs(result) == {"CO", "S"}


def test_case_fa12_fails_on_both_outputs(tmp_path):
    result = run_deck("--netlist", CASE_FA12, "--cell", "case_fa12", "--cells", CASES, "--lyrdb",
                      tmp_path / "out.lyrdb")
    assert result.returncode == 1, result.stdout + result.stderr
    assert {line.split(" at pin ")[1].split(":")[0] for line in findings(result)} == {"CO", "S"}
    assert marked(result) == []


# an output marked as not restored: a transmission gate is listed and passes, an inverter is stale
def marked_stage(tmp_path, name, restored):
    folder = tmp_path / "cells/stage"
    folder.mkdir(parents=True)
    (folder / "stage.toml").write_text((STAGES / "stage.toml").read_text() + f"[restored]\n{restored}\n")
    return run_deck("--netlist", STAGES / f"{name}.spice", "--cells", tmp_path / "cells", "--lyrdb",
                    tmp_path / "out.lyrdb")


def test_marked_tgate_passes(tmp_path):
    result = marked_stage(tmp_path, "tgate", "Y = false")
    assert result.returncode == 0, result.stdout + result.stderr
    assert findings(result) == []
    assert marked(result) == [
        "stage (marked as not restored) restore.channel at pin Y: part on no rail, NMOS and PMOS, pin A, through "
        "net A with sg13_lv_nmos XN2, sg13_lv_pmos XP2",
        "stage (marked as not restored) restore.rail at pin Y: no part on VDD",
        "stage (marked as not restored) restore.rail at pin Y: no part on VSS",
    ]
    assert result.stdout.splitlines()[-1] == ("restoration: 1 cells judged, 1 outputs, 1 marked as not restored, "
                                              "0 findings in 0 cells")


# each just past the mark: a tgate marked restored, an inverter marked as not restored
@pytest.mark.parametrize("name, restored, found", [
    ("tgate", "Y = true", ["restore.channel", "restore.rail", "restore.rail"]),
    ("inverter", "Y = false", ["restore.stale"]),
    ("inverter", "Y = true", []),
])
def test_marked_stage(tmp_path, name, restored, found):
    result = marked_stage(tmp_path, name, restored)
    assert result.returncode == (1 if found else 0), result.stdout + result.stderr
    assert [line.split(" ")[1] for line in findings(result)] == found
    assert marked(result) == []


def test_stale_line(tmp_path):
    result = marked_stage(tmp_path, "inverter", "Y = false")
    assert findings(result) == [
        "stage restore.stale at pin Y: measured output Y marked as not restored, every part on one rail and of its "
        "kind, expected Y restored, or a part that fails restore.channel or restore.rail"]


@pytest.mark.parametrize("restored, message", [
    ('Y = "no"', "[restored] Y is 'no', not true or false"),
    ("A = false", "[restored] names A, which is not an output pin of stage"),
    ("Z = false", "[restored] names Z, which is not an output pin of stage"),
])
def test_garbled_mark(tmp_path, restored, message):
    result = marked_stage(tmp_path, "tgate", restored)
    assert result.returncode == 2
    assert message in result.stderr


def test_mark_not_a_table(tmp_path):
    folder = tmp_path / "cells/stage"
    folder.mkdir(parents=True)
    (folder / "stage.toml").write_text('restored = "no"\n' + (STAGES / "stage.toml").read_text())
    result = run_deck("--netlist", STAGES / "tgate.spice", "--cells", tmp_path / "cells", "--lyrdb",
                      tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "[restored] is 'no', not a table" in result.stderr


def stage_line(rule, measured, expected=EXPECTED):
    return f"stage {rule} at pin Y: measured {measured}, {expected}"


STAGE_CASES = [
    ("inverter", []),
    ("nand2", []),
    # a device whose source and drain are both on Y joins nothing
    ("gate_capacitor", []),
    ("hierarchy", []),
    ("no_pullup", [stage_line("restore.rail", "no part on VDD", "expected a part on VDD")]),
    ("no_pulldown", [stage_line("restore.rail", "no part on VSS", "expected a part on VSS")]),
    ("through_nmos", [stage_line("restore.channel", "part on VDD and VSS, NMOS and PMOS, no pin, through net Z with "
                                 "sg13_lv_nmos XN2, sg13_lv_nmos XN3, sg13_lv_pmos XP2")]),
    ("tgate", [stage_line("restore.channel", "part on no rail, NMOS and PMOS, pin A, through net A with "
                          "sg13_lv_nmos XN2, sg13_lv_pmos XP2"),
               stage_line("restore.rail", "no part on VDD", "expected a part on VDD"),
               stage_line("restore.rail", "no part on VSS", "expected a part on VSS")]),
    # each just past one clause: an NMOS on VDD, one NMOS among the PMOS, both rails, a pin, no rail
    ("nmos_pullup", [stage_line("restore.channel", "part on VDD, NMOS only, no pin, through no other net with "
                                "sg13_lv_nmos XN2")]),
    ("mixed_pullup", [stage_line("restore.channel", "part on VDD, NMOS and PMOS, no pin, through net N with "
                                 "sg13_lv_nmos XN2, sg13_lv_pmos XP1")]),
    ("both_rails", [stage_line("restore.channel", "part on VDD and VSS, PMOS only, no pin, through net N with "
                               "sg13_lv_pmos XP1, sg13_lv_pmos XP2, sg13_lv_pmos XP3")]),
    ("pin_inside", [stage_line("restore.channel", "part on VDD, PMOS only, pin B, through net B with "
                               "sg13_lv_pmos XP1, sg13_lv_pmos XP2")]),
    ("open_pullup", [stage_line("restore.channel", "part on no rail, PMOS only, no pin, through net N with "
                                "sg13_lv_pmos XP2")]),
]


@pytest.mark.parametrize("name, found", STAGE_CASES, ids=[case[0] for case in STAGE_CASES])
def test_stage(tmp_path, name, found):
    result = judge_stage(name, tmp_path)
    assert result.returncode == (1 if found else 0), result.stderr
    assert findings(result) == found


def test_netlist_lyrdb_places_in_words(tmp_path):
    out = tmp_path / "stage.lyrdb"
    assert run_deck("--netlist", STAGES / "no_pullup.spice", "--cells", CASES, "--lyrdb", out).returncode == 1
    database = rdb.ReportDatabase("")
    database.load(str(out))
    item = next(database.each_item())
    assert not any(value.is_box() for value in item.each_value())
    assert [value.string() for value in item.each_value()] == [
        "at pin Y", "measured no part on VDD, expected a part on VDD"]


# two parts of one output are listed by their devices' names, whichever line the file holds first
@pytest.mark.parametrize("reverse", [False, True])
def test_two_parts_in_name_order(tmp_path, reverse):
    lines = (STAGES / "two_open.spice").read_text().splitlines()
    if reverse:
        lines = lines[:2] + lines[2:-1][::-1] + lines[-1:]
    folder = tmp_path / "stage"
    folder.mkdir()
    (folder / "two_open.spice").write_text("\n".join(lines) + "\n")
    result = run_deck("--netlist", folder / "two_open.spice", "--cells", CASES, "--lyrdb", tmp_path / "out.lyrdb")
    assert findings(result) == [
        stage_line("restore.channel", "part on no rail, PMOS only, no pin, through net N1 with sg13_lv_pmos XP2"),
        stage_line("restore.channel", "part on no rail, PMOS only, no pin, through net N2 with sg13_lv_pmos XP3"),
    ]


# limits

# the rail strap of the output stage's shared source redrawn touching its rail, or 5 nm short of it
STRAPS = {"VDD": db.Box(3305, 2690, 3565, 3560), "VSS": db.Box(3305, 220, 3565, 1090)}
CUT = {
    "VDD": ["etal_mux2_1 restore.channel at (3.700, 2.085) um: measured part on VSS, NMOS and PMOS, no pin, through "
            "2 unlabelled nets with sg13_lv_nmos at (3.180, 0.950), sg13_lv_pmos at (3.180, 2.830), sg13_lv_pmos at "
            f"(3.760, 2.620) um, {EXPECTED}",
            "etal_mux2_1 restore.rail at (3.700, 2.085) um: measured no part on VDD, expected a part on VDD"],
    "VSS": ["etal_mux2_1 restore.channel at (3.700, 2.085) um: measured part on VDD, NMOS and PMOS, no pin, through "
            "2 unlabelled nets with sg13_lv_nmos at (3.180, 0.950), sg13_lv_pmos at (3.180, 2.830), sg13_lv_nmos at "
            f"(3.760, 1.070) um, {EXPECTED}",
            "etal_mux2_1 restore.rail at (3.700, 2.085) um: measured no part on VSS, expected a part on VSS"],
}


@pytest.mark.parametrize("rail, gap", [("VDD", 0), ("VDD", 5), ("VSS", 0), ("VSS", 5)])
def test_stage_cut_from_rail(tmp_path, rail, gap):
    layout = read()
    metal = shapes(layout, METAL1)
    kept = db.Region(metal) - db.Region(STRAPS[rail])
    metal.clear()
    metal.insert(kept)
    strap = STRAPS[rail]
    if rail == "VDD":
        metal.insert(db.Box(strap.left, strap.bottom, strap.right, strap.top - gap))
    else:
        metal.insert(db.Box(strap.left, strap.bottom + gap, strap.right, strap.top))
    result = judge_layout(layout, tmp_path)
    assert result.returncode == (1 if gap else 0), result.stderr
    assert findings(result) == (CUT[rail] if gap else [])


# a finding is placed at the output's lowest-left label, whichever is drawn first
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_findings_at_first_label(built, tmp_path, order):
    layout = read(built)
    labels = shapes(layout, METAL1_LABEL)
    labels.erase(next(shape for shape in labels.each() if shape.text.string == "X"))
    spots = [db.Text("X", db.Trans(4015, 2800)), db.Text("X", db.Trans(4015, 1000))]
    for index in order:
        labels.insert(spots[index])
    result = judge_layout(layout, tmp_path)
    assert findings(result) == [line.replace("(3.700, 2.085)", "(4.015, 1.000)") for line in UNRESTORED]


A0_OUTPUT = [
    "etal_mux2_1 restore.channel at (1.430, 1.770) um: measured part on no rail, NMOS and PMOS, pins A1, X, through "
    "nets A1, X with sg13_lv_nmos at (1.650, 0.950), sg13_lv_pmos at (1.650, 2.830), sg13_lv_nmos at (2.160, 0.950), "
    f"sg13_lv_pmos at (2.160, 2.830) um, {EXPECTED}",
    *UNRESTORED[:2],
    "etal_mux2_1 restore.rail at (1.430, 1.770) um: measured no part on VDD, expected a part on VDD",
    "etal_mux2_1 restore.rail at (1.430, 1.770) um: measured no part on VSS, expected a part on VSS",
    *UNRESTORED[2:],
]


# two outputs, A0 and X, listed in both orders: the findings of each rule follow the places of the labels
@pytest.mark.parametrize("pins", [("A0", "X"), ("X", "A0")])
def test_two_outputs_in_place_order(built, tmp_path, pins):
    folder = tmp_path / "cells/etal_mux2_1"
    folder.mkdir(parents=True)
    lines = [f'{pin} = "output"' for pin in pins] + ['A1 = "input"', 'S = "input"', 'VDD = "power"',
                                                      'VSS = "ground"']
    (folder / "etal_mux2_1.toml").write_text("[pins]\n" + "\n".join(lines) + "\n")
    result = run_deck(built, "--cells", tmp_path / "cells", "--lyrdb", tmp_path / "out.lyrdb")
    assert findings(result) == A0_OUTPUT


# the same two outputs with one of them marked as not restored, each way round
@pytest.mark.parametrize("unrestored, kept", [("X", "A0"), ("A0", "X")])
def test_one_of_two_outputs_marked(built, tmp_path, unrestored, kept):
    folder = tmp_path / "cells/etal_mux2_1"
    folder.mkdir(parents=True)
    lines = ['A0 = "output"', 'X = "output"', 'A1 = "input"', 'S = "input"', 'VDD = "power"', 'VSS = "ground"']
    (folder / "etal_mux2_1.toml").write_text("[pins]\n" + "\n".join(lines) + f"\n[restored]\n{unrestored} = false\n")
    result = run_deck(built, "--cells", tmp_path / "cells", "--lyrdb", tmp_path / "out.lyrdb")
    place = {"A0": "(1.430, 1.770)", "X": "(3.700, 2.085)"}
    assert findings(result) == [line for line in A0_OUTPUT if f"at {place[kept]} um" in line]
    assert len(marked(result)) == sum(1 for line in A0_OUTPUT if f"at {place[unrestored]} um" in line)
    assert all(f"at {place[unrestored]} um" in line for line in marked(result))


# the layout's labels place the findings of a netlist judged in its stead
def test_netlist_placed_by_layout(tmp_path):
    text = (kit.BUILD / "extracted/etal_mux2_1.spice").read_text()
    pullup = next(line for line in text.splitlines() if line.startswith("X9 X xn VDD VDD sg13_lv_pmos"))
    netlist = tmp_path / "etal_mux2_1.spice"
    netlist.write_text(text.replace(pullup + "\n", ""))
    result = run_deck(MUX, "--netlist", netlist, "--lyrdb", tmp_path / "out.lyrdb")
    assert findings(result) == [
        "etal_mux2_1 restore.rail at (3.700, 2.085) um: measured no part on VDD, expected a part on VDD"]


# inputs that cannot be judged

def test_missing_file(tmp_path):
    result = run_deck(tmp_path / "absent.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "absent.gds" in result.stderr


def test_missing_netlist(tmp_path):
    result = run_deck("--netlist", tmp_path / "absent.spice", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "absent.spice" in result.stderr


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nnot a stream file\n")
    assert run_deck(path, "--lyrdb", tmp_path / "out.lyrdb").returncode == 2


STAGE_ERRORS = [
    ("nokit_model", "nokit_nmos"),
    ("mos_element", "MN1 is a nokit_nmos device"),
    ("resistor", "R1 is a res device"),
    ("garbled", "a MOS call needs four nets"),
    ("no_output", "no label or net Y"),
]


@pytest.mark.parametrize("name, message", STAGE_ERRORS, ids=[case[0] for case in STAGE_ERRORS])
def test_stage_cannot_be_judged(tmp_path, name, message):
    result = judge_stage(name, tmp_path)
    assert result.returncode == 2
    assert message in result.stderr


def test_no_output_label(tmp_path):
    layout = read()
    labels = shapes(layout, METAL1_LABEL)
    labels.erase(next(shape for shape in labels.each() if shape.text.string == "X"))
    result = judge_layout(layout, tmp_path)
    assert result.returncode == 2
    assert "no label or net X" in result.stderr


def test_no_rail_label(tmp_path):
    layout = read()
    labels = shapes(layout, METAL1_LABEL)
    labels.erase(next(shape for shape in labels.each() if shape.text.string == "VSS"))
    result = judge_layout(layout, tmp_path)
    assert result.returncode == 2
    assert "no label or net VSS" in result.stderr


# the netlist has the output, but the layout that places the findings has no label of it
def test_no_output_label_with_netlist(tmp_path):
    layout = read()
    labels = shapes(layout, METAL1_LABEL)
    labels.erase(next(shape for shape in labels.each() if shape.text.string == "X"))
    result = judge_layout(layout, tmp_path, "--netlist", kit.BUILD / "extracted/etal_mux2_1.spice")
    assert result.returncode == 2
    assert "output X has no label" in result.stderr


def test_netlist_without_the_cell(tmp_path):
    result = run_deck(MUX, "--netlist", kit.PROJECT / "tests/cases/peg_fa18.spice", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "no subcircuit etal_mux2_1" in result.stderr


def test_unknown_netlist_cell(tmp_path):
    result = judge_stage("inverter", tmp_path, "--cell", "nosuchcell")
    assert result.returncode == 2
    assert "nosuchcell" in result.stderr


def test_neither_layout_nor_netlist(tmp_path):
    result = run_deck("--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "give a GDS" in result.stderr


def test_no_metadata(tmp_path):
    result = run_deck(MUX, "--cells", tmp_path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "no metadata" in result.stderr


def test_no_netlist_metadata(tmp_path):
    result = run_deck("--netlist", STAGES / "inverter.spice", "--cells", tmp_path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "no metadata" in result.stderr


@pytest.mark.parametrize("text, message", [
    ('[pins\nA = "input"\n', "cannot read metadata"),
    ('[pins]\nA = "input"\nB = "input"\nY = "exit"\nVDD = "power"\nVSS = "ground"\n', "pin Y is 'exit'"),
    ('[pins]\nA = "input"\nB = "input"\nY = "output"\nVCC = "power"\nVSS = "ground"\n', "VCC"),
], ids=["not TOML", "no direction", "other rail"])
def test_garbled_metadata(tmp_path, text, message):
    (tmp_path / "stage").mkdir()
    (tmp_path / "stage/stage.toml").write_text(text)
    result = run_deck("--netlist", STAGES / "inverter.spice", "--cells", tmp_path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert message in result.stderr


def test_nokit(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    result = run_deck(MUX, "--lyrdb", tmp_path / "out.lyrdb", env=env)
    assert result.returncode == 2
    assert "nokit" in result.stderr


def test_crash_exits_2(monkeypatch, tmp_path, capsys):
    def crash(*arguments):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(restoration, "judge", crash)
    assert restoration.main([str(MUX), "--lyrdb", str(tmp_path / "out.lyrdb")]) == 2
    assert "ZeroDivisionError" in capsys.readouterr().err


# library mode

# the tie cells hold one output device on one rail and nothing to the other
def test_library_reports_and_exits_0(tmp_path):
    result = run_deck(kit.stdcell_gds(), "--library", "--lyrdb", tmp_path / "kit.lyrdb")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "sg13g2_tiehi restore.rail at (1.443, 2.520) um: measured no part on VSS, expected a part on VSS",
        "sg13g2_tielo restore.rail at (1.435, 1.020) um: measured no part on VDD, expected a part on VDD",
        "restoration: 84 cells judged, 83 outputs, 2 findings in 2 cells (restore.rail 2), library mode: reported, "
        "not gated",
    ]


def test_library_mode_does_not_gate(built, tmp_path):
    result = run_deck(built, "--library", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0
    assert findings(result) == UNRESTORED


def test_library_mode_still_fails_on_a_missing_file(tmp_path):
    assert run_deck(tmp_path / "absent.gds", "--library", "--lyrdb", tmp_path / "out.lyrdb").returncode == 2
