import importlib.util
import os
import subprocess
import sys
import tomllib

import klayout.db as db
import klayout.rdb as rdb
import pytest

from etal import kit
from etal.access import gate
from etal.decks import access, common, template
from etal.layers import ACTIV, CONT, METAL1, METAL1_LABEL, METAL1_PIN, METAL2, NWELL, PSD

CASES = kit.PROJECT / "tests/cases/template"
BUILT = kit.BUILD / "template"
RULES = kit.BUILD / "tech/sg13g2_rules.toml"
MUX = kit.BUILD / "gds/etal_mux2_1.gds"
ETAL_CELLS = sorted(path.name for path in (kit.PROJECT / "cells").iterdir() if (path / f"{path.name}.toml").is_file())


def load_copies():
    spec = importlib.util.spec_from_file_location("make_copies", CASES / "make_copies.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


copies = load_copies()


def run_deck(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "etal.decks", "template", *map(str, arguments)],
                          cwd=kit.PROJECT, capture_output=True, text=True, env=env)


def findings(result):
    return [line for line in result.stdout.splitlines() if not line.startswith("template:")]


@pytest.fixture(scope="module")
def table():
    return common.load_rules(RULES)


@pytest.fixture(scope="module")
def built():
    result = subprocess.run([sys.executable, str(CASES / "make_copies.py")], cwd=kit.PROJECT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return BUILT


def judge_layout(layout, tmp_path, *options, inputs=()):
    path = tmp_path / f"{layout.top_cell().name}.gds"
    copies.write(layout, path)
    copies.write_metadata(tmp_path / "cells", layout.top_cell().name, inputs)
    return run_deck(path, "--cells", tmp_path / "cells", "--lyrdb", tmp_path / "out.lyrdb", *options)


def shapes(layout, spec):
    return layout.top_cell().shapes(layout.layer(*spec))


def replace(layout, spec, old, new):
    target = shapes(layout, spec)
    found = [shape for shape in target.each() if shape.bbox() == old]
    assert len(found) == 1, f"no {old} on {spec}"
    if new is None:
        target.erase(found[0])
    else:
        found[0].box = new


# broken copies

BROKEN = [
    ("site_off_10nm",
     "etal_mux2_1 site.origin at (0.010, 0.000) um: measured (0.010, 0.000) um, expected (0.000, 0.000) um"),
    ("site_off_5nm",
     "etal_mux2_1 site.origin at (0.005, 0.000) um: measured (0.005, 0.000) um, expected (0.000, 0.000) um"),
    ("nwell_5nm",
     "etal_mux2_1 profile.nwell at (0.000, 1.750) um: measured left [1.750, 4.170] reaching 0.235 um, "
     "expected [1.750, 4.170] reaching 0.240 um"),
    ("label_shared",
     "etal_mux2_1 pin.shared at (1.430, 1.770) um: measured labels A0 and A1 on one pin shape 8/2 over "
     "(1.265, 0.810; 1.595, 2.970) um, expected one label name per pin shape and its Metal1"),
]


@pytest.mark.parametrize("name, line", BROKEN)
def test_broken_copy(built, tmp_path, name, line):
    result = run_deck(built / name / "etal_mux2_1.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 1, result.stderr
    assert findings(result) == [line]


def test_lyrdb_holds_the_finding(built, tmp_path):
    out = tmp_path / "site.lyrdb"
    assert run_deck(built / "site_off_10nm/etal_mux2_1.gds", "--lyrdb", out).returncode == 1
    database = rdb.ReportDatabase("")
    database.load(str(out))
    assert sorted(category.name() for category in database.each_category()) == sorted(template.DESCRIPTIONS)
    assert database.num_items() == 1
    item = next(database.each_item())
    assert database.category_by_id(item.category_id()).name() == "site.origin"
    assert database.cell_by_id(item.cell_id()).name() == "etal_mux2_1"
    boxes = [value.box() for value in item.each_value() if value.is_box()]
    assert len(boxes) == 1 and boxes[0].contains(db.DPoint(0.010, 0.0))


# clean cells

@pytest.mark.parametrize("sites", [9, 18, 19])
def test_blank_cell_passes(built, tmp_path, sites):
    result = run_deck(built / f"blank_{sites}/template_{sites}.gds", "--cells", built / "cells",
                      "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["template: 1 cells judged, 0 findings in 0 cells"]


@pytest.mark.parametrize("name", ETAL_CELLS)
def test_etal_cell_passes(name, tmp_path):
    result = run_deck(kit.BUILD / f"gds/{name}.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert findings(result) == []


# just past each limit

def blank_case(table, **change):
    return copies.blank(table, 9, name="tcase", **change)


def grid_contact(table, x_slot, rail="ptap_contact"):
    left = table["tap_contact_x"] + x_slot * table["tap_contact_pitch"] - table["tap_contact_size"] // 2
    return db.Box(left, table[rail][0], left + table["tap_contact_size"], table[rail][1])


def limit_cases():
    def height(value):
        return lambda table: blank_case(table, height=value)

    def width(value):
        return lambda table: blank_case(table, width=value)

    def contact(dx):
        def build(table):
            layout = blank_case(table)
            slot = grid_contact(table, 1)
            replace(layout, CONT, slot, slot.moved(dx, 0))
            return layout
        return build

    def no_contact(table):
        layout = blank_case(table)
        for slot in range(9):
            replace(layout, CONT, grid_contact(table, slot), None)
        return layout

    def rail_pin(table):
        layout = blank_case(table)
        span = table["rail_vss"]
        replace(layout, METAL1_PIN, db.Box(0, span[0], 4320, span[1]), db.Box(0, span[0], 4315, span[1]))
        return layout

    def rail_label(table):
        layout = blank_case(table)
        target = shapes(layout, METAL1_LABEL)
        target.erase(next(shape for shape in target.each() if shape.text.string == "VDD"))
        return layout

    def metal_past(table):
        layout = blank_case(table)
        shapes(layout, METAL1).insert(db.Box(4320, table["rail_vss"][0], 4325, table["rail_vss"][1]))
        return layout

    def activ_short(table):
        layout = blank_case(table)
        span = table["ptap_activ"]
        replace(layout, ACTIV, db.Box(0, span[0], 4320, span[1]), db.Box(5, span[0], 4320, span[1]))
        return layout

    def psd_low(table):
        layout = blank_case(table)
        low, high = table["psd"][1]
        reach = table["psd_reach"]
        replace(layout, PSD, db.Box(-reach, low, 4320 + reach, high), db.Box(-reach, low, 4320 + reach, high - 5))
        return layout

    def notch(spec, value_key):
        def build(table):
            layout = blank_case(table)
            value = table[value_key]
            shapes(layout, spec).insert(db.Box(1000, value - 5, 1500, value))
            return layout
        return build

    def metal2(spec):
        def build(table):
            layout = blank_case(table)
            shapes(layout, spec).insert(db.Box(1000, 1000, 1200, 1200))
            return layout
        return build

    return [
        ("height 3785", height(3785), ["tcase site.height at (0.000, 3.785) um: measured 3.785 um, expected 3.780 um"]),
        ("height 3775", height(3775), ["tcase site.height at (0.000, 3.775) um: measured 3.775 um, expected 3.780 um"]),
        ("width 9 sites + 5 nm", width(4325),
         ["tcase site.width at (4.325, 0.000) um: measured 4.325 um, expected a multiple of 0.480 um"]),
        ("width 9 sites - 5 nm", width(4315),
         ["tcase site.width at (4.315, 0.000) um: measured 4.315 um, expected a multiple of 0.480 um"]),
        ("contact 5 nm right", contact(5),
         ["tcase tap.contacts at (0.725, 0.000) um: measured (0.645, -0.080; 0.805, 0.080) um, "
          "expected (0.640, -0.080; 0.800, 0.080) um"]),
        ("contact 5 nm left", contact(-5),
         ["tcase tap.contacts at (0.715, 0.000) um: measured (0.635, -0.080; 0.795, 0.080) um, "
          "expected (0.640, -0.080; 0.800, 0.080) um"]),
        ("no contact under VSS", no_contact,
         ["tcase tap.contacts at (0.000, -0.220) um: measured no contact under the rail [-0.220, 0.220] um, "
          "expected 0.160 um squares centred at x = 0.240 + 0.480 k"]),
        ("rail pin 5 nm short", rail_pin,
         ["tcase rail.vss at (4.315, -0.220) um: measured no pin shape 8/2 over (4.315, -0.220; 4.320, 0.220) um, "
          "expected pin shape 8/2 over (0.000, -0.220; 4.320, 0.220) um"]),
        ("no VDD label", rail_label,
         ["tcase rail.vdd at (0.000, 3.560) um: measured no VDD label 8/25 on the rail, "
          "expected a VDD label over (0.000, 3.560; 4.320, 4.000) um"]),
        ("Metal1 5 nm past the side", metal_past,
         ["tcase profile.metal1 at (4.320, -0.220) um: measured right [-0.220, 0.220] reaching 0.005, "
          "[3.560, 4.000] um, expected [-0.220, 0.220], [3.560, 4.000] um"]),
        ("tap Activ 5 nm short", activ_short,
         ["tcase profile.activ at (0.000, -0.150) um: measured left [3.630, 3.930] um, "
          "expected [-0.150, 0.150], [3.630, 3.930] um"]),
        ("pSD 5 nm low", psd_low,
         ["tcase profile.psd at (0.000, 1.760) um: measured left [-0.180, 0.180] reaching 0.070, "
          "[1.760, 3.595] reaching 0.070 um, expected [-0.180, 0.180] reaching 0.070, "
          "[1.760, 3.600] reaching 0.070 um",
          "tcase profile.psd at (4.320, 1.760) um: measured right [-0.180, 0.180] reaching 0.070, "
          "[1.760, 3.595] reaching 0.070 um, expected [-0.180, 0.180] reaching 0.070, "
          "[1.760, 3.600] reaching 0.070 um"]),
        ("NWell 5 nm low", notch(NWELL, "nwell_bottom"),
         ["tcase interior.nwell_bottom at (1.000, 1.745) um: measured 1.745 um, expected 1.750 um"]),
        ("pSD 5 nm low inside", notch(PSD, "psd_bottom"),
         ["tcase interior.psd_bottom at (1.000, 1.755) um: measured 1.755 um, expected 1.760 um"]),
        ("Metal2", metal2(METAL2),
         ["tcase upper.layers at (1.000, 1.000) um: measured 1 shape on Metal2 10/0, expected none"]),
        ("Via1", metal2((19, 0)),
         ["tcase upper.layers at (1.000, 1.000) um: measured 1 shape on Via1 19/0, expected none"]),
    ]


@pytest.mark.parametrize("name, build, lines", limit_cases(), ids=[case[0] for case in limit_cases()])
def test_just_past_limit(table, tmp_path, name, build, lines):
    result = judge_layout(build(table), tmp_path)
    assert result.returncode == 1, result.stderr
    assert findings(result) == lines


def test_exact_values_pass(table, tmp_path):
    result = judge_layout(blank_case(table), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def mux_with_label_moved(table, tmp_path, to):
    layout = copies.read(MUX)
    target = shapes(layout, METAL1_LABEL)
    label = next(shape for shape in target.each() if shape.text.string == "S")
    label.text = db.Text("S", db.Trans(*to))
    path = tmp_path / "etal_mux2_1.gds"
    copies.write(layout, path)
    return run_deck(path, "--lyrdb", tmp_path / "out.lyrdb")


def label_spots(layout):
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in shapes(layout, METAL1_LABEL).each()}


# the S pin shape is read from the cell, so these cases follow its layout
def s_pin():
    layout = copies.read(MUX)
    spot = label_spots(layout)["S"]
    under = [piece for piece in db.Region(shapes(layout, METAL1_PIN)).merged().each()
             if piece.inside(db.Point(*spot))]
    assert len(under) == 1 and under[0].is_box()
    return layout, spot, under[0].bbox()


def test_pin_label_5nm_off_its_shape(table, tmp_path):
    _, (x, _), box = s_pin()
    result = mux_with_label_moved(table, tmp_path, (x, box.top + 5))
    assert result.returncode == 1
    assert findings(result) == [f"etal_mux2_1 pin.metal1 at ({common.um(x)}, {common.um(box.top + 5)}) um: "
                                "measured S label off every pin shape 8/2, "
                                "expected label S on a pin shape 8/2 over Metal1 8/0"]


def test_pin_label_on_shape_edge_passes(table, tmp_path):
    _, (x, _), box = s_pin()
    result = mux_with_label_moved(table, tmp_path, (x, box.top))
    assert result.returncode == 0, result.stdout


def test_pin_shape_past_metal1(table, tmp_path):
    layout, (x, y), box = s_pin()
    strip = db.Box(box.right, box.bottom, box.right + 5, box.top)
    assert not (db.Region(strip) - db.Region(shapes(layout, METAL1))).is_empty()
    shapes(layout, METAL1_PIN).insert(strip)
    path = tmp_path / "etal_mux2_1.gds"
    copies.write(layout, path)
    result = run_deck(path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 1
    assert findings(result) == [f"etal_mux2_1 pin.metal1 at ({common.um(x)}, {common.um(y)}) um: "
                                "measured S pin shape 8/2 not wholly on Metal1 8/0, "
                                "expected label S on a pin shape 8/2 over Metal1 8/0"]


def test_shared_copy_moves_to_the_shape_centre(built):
    clean = copies.read(MUX)
    before = label_spots(clean)
    owner = [piece for piece in db.Region(shapes(clean, METAL1_PIN)).merged().each()
             if piece.inside(db.Point(*before["A0"]))]
    assert len(owner) == 1
    centre = owner[0].bbox().center()
    assert owner[0].inside(centre)
    after = label_spots(copies.read(built / "label_shared/etal_mux2_1.gds"))
    assert after == {**before, "A1": (centre.x, centre.y)}


# the bounding box centre of an L lies off it, so the label goes to the centre of its lowest rectangle
def test_shared_copy_on_an_l_shaped_pin():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lcase")
    ell = db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(1000, 200), db.Point(200, 200),
                      db.Point(200, 1000), db.Point(0, 1000)])
    cell.shapes(layout.layer(*METAL1_PIN)).insert(ell)
    cell.shapes(layout.layer(*METAL1_LABEL)).insert(db.Text("A0", db.Trans(100, 900)))
    cell.shapes(layout.layer(*METAL1_LABEL)).insert(db.Text("A1", db.Trans(3000, 3000)))
    copies.shared_label(layout, "A1", "A0")
    moved = next(shape.text for shape in shapes(layout, METAL1_LABEL).each() if shape.text.string == "A1")
    assert (moved.x, moved.y) == (500, 100)
    assert ell.inside(db.Point(moved.x, moved.y))


@pytest.mark.parametrize("source, message", [
    ("absent.gds", "no clean cell"),
    ("blank.gds", "expected one A0 label"),
])
def test_shared_copy_needs_both_labels(table, tmp_path, source, message):
    copies.write(blank_case(table), tmp_path / "blank.gds")
    result = subprocess.run([sys.executable, str(CASES / "make_copies.py"), "label_shared", "--source",
                             str(tmp_path / source), "--out", str(tmp_path / "out.gds")],
                            cwd=kit.PROJECT, capture_output=True, text=True)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "out.gds").exists()


# pin A in a blank cell, a Metal1 box under a pin box of the same size
PIN_A = db.Box(1000, 1000, 1500, 1500)
SHARED = "labels {} on {} over {} um, expected one label name per pin shape and its Metal1"


def pin_case(table, *labels, pins=(PIN_A,), metal=()):
    layout = blank_case(table)
    for box in pins:
        shapes(layout, METAL1).insert(box)
        shapes(layout, METAL1_PIN).insert(box)
    for box in metal:
        shapes(layout, METAL1).insert(box)
    for name, x, y in labels:
        shapes(layout, METAL1_LABEL).insert(db.Text(name, db.Trans(x, y)))
    return layout


def test_same_name_twice_on_one_shape_passes(table, tmp_path):
    result = judge_layout(pin_case(table, ("A", 1250, 1250), ("A", 1400, 1400)), tmp_path, inputs=["A"])
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("label, line", [
    (("VDD", 1400, 1400),
     "tcase pin.shared at (1.250, 1.250) um: measured " +
     SHARED.format("A and VDD", "one pin shape 8/2", "(1.000, 1.000; 1.500, 1.500)")),
    (("A", 3000, 0),
     "tcase pin.shared at (2.160, 0.000) um: measured " +
     SHARED.format("A and VSS", "one pin shape 8/2", "(0.000, -0.220; 4.320, 0.220)")),
], ids=["VDD on A", "A on VSS"])
def test_rail_and_signal_on_one_shape(table, tmp_path, label, line):
    result = judge_layout(pin_case(table, ("A", 1250, 1250), label), tmp_path, inputs=["A"])
    assert result.returncode == 1, result.stderr
    assert findings(result) == [line]


OFF_A = ("tcase pin.metal1 at (1.250, 1.505) um: measured A label off every pin shape 8/2, "
         "expected label A on a pin shape 8/2 over Metal1 8/0")


# a second A label beside a good one is judged on its own
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("y, lines", [(1505, [OFF_A]), (1500, [])], ids=["5 nm off", "on the edge"])
def test_second_label_off_its_shape(table, tmp_path, order, y, lines):
    labels = [("A", 1250, 1250), ("A", 1250, y)]
    result = judge_layout(pin_case(table, *(labels[index] for index in order)), tmp_path, inputs=["A"])
    assert result.returncode == (1 if lines else 0), result.stderr
    assert findings(result) == lines


@pytest.mark.parametrize("spec, measured", [(METAL1_PIN, "label off every pin shape 8/2"),
                                             (METAL1_LABEL, "label on Metal1 8/25")],
                         ids=["no pin shapes", "no labels"])
def test_pins_without_shapes_or_labels(tmp_path, spec, measured):
    layout = copies.read(MUX)
    shapes(layout, spec).clear()
    path = tmp_path / "etal_mux2_1.gds"
    copies.write(layout, path)
    result = run_deck(path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 1
    assert [line.split()[1] for line in findings(result)] == ["rail.vss", "rail.vdd"] + ["pin.metal1"] * 4
    assert all(measured in line for line in findings(result) if " pin.metal1 " in line)


@pytest.mark.parametrize("pin_b, bridge, measured", [
    (db.Box(1505, 1000, 2005, 1500), None, None),
    (db.Box(1500, 1000, 2000, 1500), None, ("one pin shape 8/2", "(1.000, 1.000; 2.000, 1.500)")),
    (db.Box(1505, 1000, 2005, 1500), db.Box(1400, 1200, 1600, 1300),
     ("2 pin shapes 8/2 joined by Metal1 8/0", "(1.000, 1.000; 2.005, 1.500)")),
    (db.Box(1500, 1500, 2000, 2000), None, None),
    (db.Box(1500, 1500, 2000, 2000), db.Box(1400, 1400, 1600, 1600),
     ("2 pin shapes 8/2 joined by Metal1 8/0", "(1.000, 1.000; 2.000, 2.000)")),
], ids=["5 nm apart", "touching", "5 nm apart, joined", "corner to corner", "corner to corner, joined"])
def test_two_pins_side_by_side(table, tmp_path, pin_b, bridge, measured):
    layout = pin_case(table, ("A", 1250, 1250), ("B", pin_b.center().x, pin_b.center().y), pins=(PIN_A, pin_b),
                      metal=() if bridge is None else (bridge,))
    result = judge_layout(layout, tmp_path, inputs=["A", "B"])
    if measured is None:
        assert result.returncode == 0, result.stdout + result.stderr
    else:
        assert result.returncode == 1, result.stderr
        assert findings(result) == ["tcase pin.shared at (1.250, 1.250) um: measured " +
                                    SHARED.format("A and B", *measured)]


# B lies left of A, so the finding is at B whichever label comes first in the file
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_shared_place_in_both_orders(table, tmp_path, order):
    labels = [("A", 1800, 1250), ("B", 1200, 1250)]
    layout = pin_case(table, *(labels[index] for index in order), pins=(db.Box(1000, 1000, 2000, 1500),))
    result = judge_layout(layout, tmp_path, inputs=["A", "B"])
    assert result.returncode == 1, result.stderr
    assert findings(result) == ["tcase pin.shared at (1.200, 1.250) um: measured " +
                                SHARED.format("A and B", "one pin shape 8/2", "(1.000, 1.000; 2.000, 1.500)")]


# the least value wins in either order

@pytest.mark.parametrize("spec, key", [(NWELL, "nwell_bottom"), (PSD, "psd_bottom")])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_edge_in_both_orders(table, tmp_path, spec, key, order):
    value = table[key]
    notches = [db.Box(1000, value - 5, 1500, value), db.Box(2000, value - 10, 2500, value)]
    layout = blank_case(table)
    for index in order:
        shapes(layout, spec).insert(notches[index])
    result = judge_layout(layout, tmp_path)
    rule = "interior." + key
    assert findings(result) == [f"tcase {rule} at (2.000, {common.um(value - 10)}) um: "
                                f"measured {common.um(value - 10)} um, expected {common.um(value)} um"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_edge_tie_takes_left(table, tmp_path, order):
    notches = [db.Box(2000, 1745, 2500, 1750), db.Box(1000, 1745, 1500, 1750)]
    layout = blank_case(table)
    for index in order:
        shapes(layout, NWELL).insert(notches[index])
    assert findings(judge_layout(layout, tmp_path)) == [
        "tcase interior.nwell_bottom at (1.000, 1.745) um: measured 1.745 um, expected 1.750 um"]


# inputs that cannot be judged

def test_missing_file(tmp_path):
    result = run_deck(tmp_path / "absent.gds", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "absent.gds" in result.stderr


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nnot a stream file\n")
    assert run_deck(path, "--lyrdb", tmp_path / "out.lyrdb").returncode == 2


def test_no_boundary(table, tmp_path):
    layout = blank_case(table)
    shapes(layout, table["boundary"]).clear()
    result = judge_layout(layout, tmp_path)
    assert result.returncode == 2
    assert "no row cell" in result.stderr


def test_two_boundaries(table, tmp_path):
    layout = blank_case(table)
    shapes(layout, table["boundary"]).insert(db.Box(0, 0, 480, 3780))
    result = judge_layout(layout, tmp_path)
    assert result.returncode == 2
    assert "prBoundary" in result.stderr


def test_unknown_layer(table, tmp_path):
    layout = blank_case(table)
    shapes(layout, (255, 77)).insert(db.Box(0, 0, 100, 100))
    result = judge_layout(layout, tmp_path)
    assert result.returncode == 2
    assert "unknown layer 255/77" in result.stderr


def test_no_metadata(table, tmp_path):
    path = tmp_path / "tcase.gds"
    copies.write(blank_case(table), path)
    result = run_deck(path, "--cells", tmp_path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "no metadata" in result.stderr


def test_unknown_cell(tmp_path):
    result = run_deck(MUX, "--cell", "nosuchcell", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "nosuchcell" in result.stderr


def test_nokit(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    result = run_deck(MUX, "--lyrdb", tmp_path / "out.lyrdb", env=env)
    assert result.returncode == 2
    assert "nokit" in result.stderr


GARBLED_TABLES = [
    ("not TOML", lambda text: text.replace("[site]", "[site")),
    ("no tracks", lambda text: text.split("[tracks]")[0]),
    ("span as text", lambda text: text.replace("rail_vss = [-220, 220]", 'rail_vss = "-0.22 0.22"')),
    ("span reversed", lambda text: text.replace("nwell = [1750, 4170]", "nwell = [4170, 1750]")),
    ("um, not nm", lambda text: text.replace("height = 3780", "height = 3.78")),
]


@pytest.mark.parametrize("name, garble", GARBLED_TABLES, ids=[case[0] for case in GARBLED_TABLES])
def test_garbled_rule_table(tmp_path, name, garble):
    path = tmp_path / "rules.toml"
    text = RULES.read_text()
    path.write_text(garble(text))
    assert path.read_text() != text
    result = run_deck(MUX, "--rules", path, "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 2
    assert "rule table" in result.stderr


def test_crash_exits_2(monkeypatch, tmp_path, capsys):
    def crash(*arguments):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(template, "judge", crash)
    assert template.main([str(MUX), "--lyrdb", str(tmp_path / "out.lyrdb")]) == 2
    assert "ZeroDivisionError" in capsys.readouterr().err


# library mode

@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit") / "kit.lyrdb"
    return run_deck(kit.stdcell_gds(), "--library", "--lyrdb", out)


def test_library_reports_and_exits_0(kit_run):
    assert kit_run.returncode == 0, kit_run.stderr
    assert kit_run.stdout.splitlines()[-1].startswith("template: 84 cells judged")
    assert findings(kit_run)


def test_library_finds_every_low_nwell_cell(kit_run):
    with open(RULES, "rb") as stream:
        low = sorted(entry.split()[0] for entry in tomllib.load(stream)["interior"]["nwell_bottom"]["differ"])
    assert len(low) == 12
    flagged = sorted(line.split()[0] for line in findings(kit_run) if " interior.nwell_bottom " in line)
    assert flagged == low


def test_library_mode_does_not_gate(built, tmp_path):
    result = run_deck(built / "site_off_10nm/etal_mux2_1.gds", "--library", "--lyrdb", tmp_path / "out.lyrdb")
    assert result.returncode == 0
    assert len(findings(result)) == 1


def test_library_mode_still_fails_on_a_missing_file(tmp_path):
    assert run_deck(tmp_path / "absent.gds", "--library", "--lyrdb", tmp_path / "out.lyrdb").returncode == 2


# Metal2 access figures

@pytest.fixture(scope="module")
def footprints():
    return access.via_footprints(kit.tech_lef())


def test_via_footprints(footprints):
    assert footprints["Via1_XY"] == db.Box(-145, -105, 145, 105)
    assert footprints["Via1_YX"] == db.Box(-105, -145, 105, 145)
    assert not any(name.startswith("Via1_DC") for name in footprints)


def test_unknown_via(tmp_path):
    with pytest.raises(common.DeckError):
        access.via_footprints(kit.tech_lef(), ["Via1_nosuch"])
    garbled = tmp_path / "tech.lef"
    garbled.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(common.DeckError):
        access.via_footprints(garbled)


def served(box, table, footprints, width=4800):
    passing = access.placements(db.Region(box), width, footprints, table)
    assert len(passing["R0"]) == len(passing["MY"])
    return sum(len(offsets) for offsets in passing.values())


# a bar starting 35 nm right of a track puts the first 0.29 um via centre on it
@pytest.mark.parametrize("box, count", [
    (db.Box(35, 1000, 685, 1210), 14),
    (db.Box(35, 1000, 680, 1210), 12),
    (db.Box(75, 1000, 645, 1290), 14),
    (db.Box(75, 1000, 640, 1290), 12),
    (db.Box(75, 1000, 645, 1285), 10),
    (db.Box(0, 1000, 2000, 1205), 0),
])
def test_access_limits(table, footprints, box, count):
    assert served(box, table, footprints) == count


def test_access_footprint_order(table, footprints):
    box = db.Box(75, 1000, 640, 1290)
    reverse = dict(reversed(list(footprints.items())))
    assert access.placements(db.Region(box), 4800, footprints, table) == \
        access.placements(db.Region(box), 4800, reverse, table)


# one via centre at x = 0.18 um: R0 needs the track there, MY needs it at 4.62 um
def test_access_mirror(table, footprints):
    passing = access.placements(db.Region(db.Box(75, 500, 285, 2000)), 4800, footprints, table)
    assert passing == {"R0": [4], "MY": [0]}


def test_access_on_cells(tmp_path):
    result = run_deck(MUX, "--access", "--lyrdb", tmp_path / "out.lyrdb")
    lines = [line for line in result.stdout.splitlines() if " access " in line]
    assert [line.split()[1] for line in lines] == ["A0", "A1", "S", "X"]
    assert all(" of 14 (R0 " in line for line in lines)


# make access

# x is site offset k plus a whole number of 3.36 um, which is 7 sites and 8 tracks
def pin_line(cell, orientation, k, pin, count):
    return f"access {cell} {orientation} {k} {k * 480 + (k + 1) * 3360} {pin} {count}"


def gate_log(count=1, end="access end 14 14", no_access="#stdCellPinNoAp        = 0", extra=()):
    lines = ["[INFO DRT-0165] Start pin access.", no_access, *extra]
    lines += [pin_line("cell", orientation, k, "A", count) for orientation in ("R0", "MY") for k in range(7)]
    return "\n".join(lines + [end]) + "\n"


EXPECTED = gate.expected_placements({"cell": ["A"]}, 7)


def test_gate_log_clean():
    counts, failed = gate.parse(gate_log(), 0, EXPECTED, 480, 420)
    assert len(counts) == 14 and failed == []


def test_gate_log_without_access_point():
    text = gate_log().replace(pin_line("cell", "MY", 3, "A", 1), pin_line("cell", "MY", 3, "A", 0))
    _, failed = gate.parse(text.replace("= 0", "= 1"), 0, EXPECTED, 480, 420)
    assert failed == [("cell", "MY", 3, "A")]


def test_gate_log_refused():
    text = "[ERROR DRT-0073] No access point for cell__R0__4/A (cell).\nError: row.tcl, 69 DRT-0073\n"
    assert gate.parse(text, 1, EXPECTED, 480, 420) == (None, [("cell", "R0", 4, "A")])


@pytest.mark.parametrize("text, returncode", [
    (gate_log().replace(pin_line("cell", "R0", 2, "A", 1), "access cell R0 2 A one"), 0),
    (gate_log().replace(pin_line("cell", "R0", 2, "A", 1) + "\n", ""), 0),
    (gate_log(end=""), 0),
    (gate_log(no_access=""), 0),
    (gate_log(no_access="#stdCellPinNoAp = 2"), 0),
    (gate_log(extra=["[ERROR ODB-0001] something else"]), 0),
    (gate_log().replace(pin_line("cell", "R0", 2, "A", 1), "access cell R0 2 1000 A 1"), 0),
    (gate_log(end="access end 14 13"), 0),
    (gate_log(), 1),
    ("[ERROR DRT-0073] No access point for other__R0__4/A (other).\n", 1),
])
def test_gate_log_unread(text, returncode):
    with pytest.raises(gate.AccessError):
        gate.parse(text, returncode, EXPECTED, 480, 420)


def run_gate(*arguments):
    return subprocess.run([sys.executable, "-m", "etal.access", *map(str, arguments)], cwd=kit.PROJECT,
                          capture_output=True, text=True)


def test_gate_serves_every_etal_pin(tmp_path):
    cells = [kit.PROJECT / "cells" / name / f"{name}.toml" for name in kit.cell_names(rows_only=True)]
    signal = 0
    for path in cells:
        with open(path, "rb") as stream:
            signal += sum(kind in ("input", "output") for kind in tomllib.load(stream)["pins"].values())
    result = run_gate("--log", tmp_path / "access.log")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == (f"access: {len(cells)} cells, {14 * signal} of {14 * signal} "
                                              "pin placements with an access point")


def test_gate_fails_on_a_pin_without_access(tmp_path):
    lef = tmp_path / "etal.lef"
    text = (kit.BUILD / "lef/etal.lef").read_text()
    assert "RECT 0.615 2.145 1.085 2.355 ;" in text
    lef.write_text(text.replace("RECT 0.615 2.145 1.085 2.355 ;", "RECT 0.700 2.150 0.800 2.310 ;"))
    result = run_gate("etal_mux2_1", "--lef", lef, "--log", tmp_path / "access.log")
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line for line in result.stdout.splitlines() if line.endswith("no access point")]
    assert len(failed) == 14 and all(" pin S:" in line for line in failed)


def test_gate_missing_lef(tmp_path):
    result = run_gate("--lef", tmp_path / "absent.lef", "--log", tmp_path / "access.log")
    assert result.returncode == 2
    assert "absent.lef" in result.stderr


def test_gate_pins_against_metadata(tmp_path):
    folder = tmp_path / "etal_mux2_1"
    folder.mkdir()
    (folder / "etal_mux2_1.toml").write_text('[pins]\nA0 = "input"\nX = "output"\nVDD = "power"\nVSS = "ground"\n')
    result = run_gate("etal_mux2_1", "--cells-dir", tmp_path, "--log", tmp_path / "access.log")
    assert result.returncode == 2
    assert "differ from the metadata" in result.stderr
