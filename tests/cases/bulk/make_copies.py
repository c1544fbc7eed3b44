import argparse
import sys
from pathlib import Path

import klayout.db as db

# run as a script from the project root, so put the project on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from etal import kit  # noqa: E402
from etal.layers import ACTIV, CONT, NWELL, PSD  # noqa: E402

MADE_BY = "tests/cases/bulk/make_copies.py"
CELL = "etal_mux2_1"
SOURCE = kit.BUILD / f"gds/{CELL}.gds"
SCHEMATIC = kit.PROJECT / f"cells/{CELL}/{CELL}.spice"
OUT = kit.BUILD / "bulk"
COPIES = ("bulk_signal",)

# the select inverter's PMOS P1 (gate at 0.560 um, a strip of its own from 0.155 to 0.965 um) gets an NWell island
# of its own up to 1.105 um, in the gap before the next strip, tied through an ntap under the S pin's Metal1 right
# of its poly contact (0.920 to 1.080 um), so its bulk is S in layout and schematic alike
CLEAN_NWELL = db.Box(-240, 1750, 4560, 4170)
ISLAND = db.Box(-240, 1750, 1105, 3250)
CUT = db.Box(-300, 1700, 1155, 3300)
NTAP = db.Box(920, 2170, 1080, 2330)
NTAP_CONTACT = db.Box(920, 2170, 1080, 2330)
PSD_HOLE = db.Box(900, 2100, 1100, 2400)
P1_CLEAN = "XP1 SN S VDD VDD sg13_lv_pmos"
P1_SIGNAL = "XP1 SN S VDD S sg13_lv_pmos"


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


def bulk_signal(layout):
    nwell = region(layout, NWELL)
    if nwell.count() != 1 or nwell.bbox() != CLEAN_NWELL or not nwell.is_box():
        raise ValueError(f"{CELL}: NWell is not the one box {CLEAN_NWELL}; the recipe changed, so revise this copy")
    if not region(layout, ACTIV).interacting(db.Region(PSD_HOLE)).is_empty():
        raise ValueError(f"{CELL}: Activ under {PSD_HOLE}; the recipe changed, so revise this copy")
    replace(layout, NWELL, (nwell - db.Region(CUT)) + db.Region(ISLAND))
    replace(layout, PSD, region(layout, PSD) - db.Region(PSD_HOLE))
    layout.top_cell().shapes(layout.layer(*ACTIV)).insert(NTAP)
    layout.top_cell().shapes(layout.layer(*CONT)).insert(NTAP_CONTACT)
    return layout


def bulk_signal_schematic(text):
    if text.count(P1_CLEAN) != 1:
        raise ValueError(f"{SCHEMATIC} has no line {P1_CLEAN!r}; the schematic changed, so revise this copy")
    return f"* bulk_signal copy of {CELL}, written by {MADE_BY}\n" + text.replace(P1_CLEAN, P1_SIGNAL)


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = f"made by {MADE_BY}"
    layout.write(str(path), options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the bulk deck's broken copies with their schematics")
    parser.add_argument("names", nargs="*", help=f"copies to write (default: all of {', '.join(COPIES)})")
    parser.add_argument("--source", type=Path, default=SOURCE, help=f"clean cell (default: build/gds/{CELL}.gds)")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC,
                        help=f"clean schematic (default: cells/{CELL}/{CELL}.spice)")
    parser.add_argument("--out-dir", type=Path, default=OUT, help="folder for NAME/CELL.gds and .spice "
                                                                  "(default: build/bulk)")
    parser.add_argument("--out", type=Path, help="write the layout of the one named copy here, without schematic")
    args = parser.parse_args(argv)
    names = args.names or list(COPIES)
    if args.out and len(names) != 1:
        parser.error("--out takes exactly one copy")

    try:
        for name in names:
            if name not in COPIES:
                raise ValueError(f"unknown copy {name}; copies are {', '.join(COPIES)}")
            layout = bulk_signal(read(args.source))
            path = args.out or args.out_dir / name / f"{CELL}.gds"
            write(layout, path)
            if args.out is None:
                path.with_suffix(".spice").write_text(bulk_signal_schematic(args.schematic.read_text()))
            print(f"{name}: {path}")
    except Exception as error:
        print(f"make_copies: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
