import argparse
import sys
from pathlib import Path

import klayout.db as db

# run as a script from the project root, so put the project on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from etal import kit  # noqa: E402
from etal.layers import ACTIV, CONT, GATPOLY, METAL1, METAL1_LABEL  # noqa: E402

MADE_BY = "tests/cases/restoration/make_copies.py"
CELL = "etal_mux2_1"
SOURCE = kit.BUILD / f"gds/{CELL}.gds"
OUT = kit.BUILD / "restoration"
COPIES = ("unrestored",)

# the output stage (N4 P4, N5 P5) holds the two diffusion strips right of the transmission gates, clear of the tap rows
STAGE = db.Box(2700, 300, 4320, 3500)
# Metal1 of XN, found by the bar to its poly contact
XN_POINT = db.Point(3575, 1720)
# Metal1 of M, found on its bar over the PMOS row
M_POINT = db.Point(2000, 3260)
# M's bar (y 3180 to 3340) carried on to the top of X's column (x 3885 to 4145, up to y 3110)
BRIDGE = (db.Box(3000, 3180, 4145, 3340), db.Box(3885, 3000, 4145, 3340))
RAIL_BANDS = (db.Box(0, -220, 4320, 220), db.Box(0, 3560, 4320, 4000))


def read(path):
    if not Path(path).is_file():
        raise ValueError(f"no clean cell {path}; run python -m etal.layout")
    layout = db.Layout()
    layout.read(str(path))
    if len(layout.top_cells()) != 1 or layout.top_cell().name != CELL:
        raise ValueError(f"{path}: expected the one top cell {CELL}")
    return layout


def region(layout, spec):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec))).merged()


def replace(layout, spec, new):
    shapes = layout.top_cell().shapes(layout.layer(*spec))
    shapes.clear()
    shapes.insert(new)


def piece_at(metal, point, name):
    found = [polygon for polygon in metal.each() if polygon.inside(point)]
    if len(found) != 1:
        raise ValueError(f"{CELL}: no single Metal1 piece of {name} at {point}; the recipe changed, "
                         "so revise this copy")
    return db.Region(found[0])


def label_point(layout, name):
    labels = [shape.text for shape in layout.top_cell().shapes(layout.layer(*METAL1_LABEL)).each()
              if shape.is_text() and shape.text.string == name]
    if len(labels) != 1:
        raise ValueError(f"{CELL}: expected one {name} label, found {len(labels)}")
    return db.Point(labels[0].x, labels[0].y)


def unrestored(layout):
    # the two strips and the two gate columns of the output stage
    activ, poly = region(layout, ACTIV), region(layout, GATPOLY)
    strips = activ.interacting(db.Region(STAGE))
    if strips.count() != 2 or strips.inside(db.Region(STAGE)).count() != 2:
        raise ValueError(f"{CELL}: expected the output stage as two diffusion strips inside {STAGE}; "
                         "the recipe changed, so revise this copy")
    gates = poly.interacting(strips)
    if gates.count() != 2 or not gates.interacting(activ - strips).is_empty():
        raise ValueError(f"{CELL}: expected two gate columns on the output stage alone; the recipe changed, "
                         "so revise this copy")
    contacts = region(layout, CONT)
    dropped = contacts.interacting(strips) + contacts.interacting(gates)

    # XN goes, the rail straps down to the stage go, and M is carried on to X
    metal = region(layout, METAL1)
    xn = piece_at(metal, XN_POINT, "XN")
    m, x = piece_at(metal, M_POINT, "M"), piece_at(metal, label_point(layout, "X"), "X")
    if not (xn & (m + x)).is_empty() or not (m & x).is_empty():
        raise ValueError(f"{CELL}: XN, M and X share Metal1; the recipe changed, so revise this copy")
    straps = db.Region()
    for band in RAIL_BANDS:
        rail = metal.interacting(db.Region(band))
        straps += (rail - db.Region(band)).interacting(dropped)
    metal = metal - xn - straps
    bridge = db.Region()
    for box in BRIDGE:
        bridge.insert(box)
    others = metal - m - x
    if not bridge.interacting(m).count() or not bridge.interacting(x).count() or \
            not others.interacting(bridge.sized(5)).is_empty():
        raise ValueError(f"{CELL}: the bridge from M to X does not join them alone; the recipe changed, "
                         "so revise this copy")

    replace(layout, ACTIV, activ - strips)
    replace(layout, GATPOLY, poly - gates)
    replace(layout, CONT, contacts - dropped)
    replace(layout, METAL1, (metal + bridge).merged())
    return layout


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = f"made by {MADE_BY}"
    layout.write(str(path), options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the restoration deck's broken copies")
    parser.add_argument("names", nargs="*", help=f"copies to write (default: all of {', '.join(COPIES)})")
    parser.add_argument("--source", type=Path, default=SOURCE, help=f"clean cell (default: build/gds/{CELL}.gds)")
    parser.add_argument("--out-dir", type=Path, default=OUT,
                        help="folder for NAME/CELL.gds (default: build/restoration)")
    parser.add_argument("--out", type=Path, help="write the one named copy here")
    args = parser.parse_args(argv)
    names = args.names or list(COPIES)
    if args.out and len(names) != 1:
        parser.error("--out takes exactly one copy")

    try:
        for name in names:
            if name not in COPIES:
                raise ValueError(f"unknown copy {name}; copies are {', '.join(COPIES)}")
            path = args.out or args.out_dir / name / f"{CELL}.gds"
            write(unrestored(read(args.source)), path)
            print(f"{name}: {path}")
    except Exception as error:
        print(f"make_copies: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
