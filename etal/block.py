import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as db

from etal import kit

DESIGN = "adders"
PLATFORM = "ihp-sg13g2"
FIGURES = {
    "cell_area_um2": ("6_report.json", "finish__design__instance__area"),
    "core_area_um2": ("6_report.json", "finish__design__core__area"),
    "instances": ("6_report.json", "finish__design__instance__count"),
    "wire_length_um": ("5_2_route.json", "detailedroute__route__wirelength"),
}
# signal routing layers of the block; Metal1 holds the rails and Metal5 the power grid
ROUTING = {"Metal2": ((10, 0), 200), "Metal3": ((30, 0), 200), "Metal4": ((50, 0), 200)}
FILL = re.compile(r"^sg13g2_(fill|decap)_\d+$")


class BlockError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "logs" / tail, work / "results" / tail


def flow_figures(work):
    logs, _ = folders(work)
    figures = {}
    for name, (log, key) in FIGURES.items():
        path = logs / log
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise BlockError(f"cannot read {path}: {error}")
        except json.JSONDecodeError as error:
            raise BlockError(f"{path} is not JSON: {error}")
        if not isinstance(data.get(key), (int, float)):
            raise BlockError(f"{path} has no figure {key}")
        figures[name] = float(data[key])
    return figures


def lef_sizes(paths):
    sizes = {}
    for path in paths:
        macro = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words[:1] == ["MACRO"]:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro:
                sizes[macro] = float(words[1]) * float(words[3])
    return sizes


def netlist_cell_area(netlist, sizes):
    """Sum of the LEF areas of the placed cells in the final netlist, fill and decap left out."""
    total = 0.0
    count = 0
    for match in re.finditer(r"^\s*(\w+)\s+[\\\w.\[\]$]+\s*\(", netlist.read_text(), re.M):
        master = match.group(1)
        if master in ("module", "input", "output", "wire", "assign") or FILL.match(master):
            continue
        if master not in sizes:
            raise BlockError(f"{netlist}: no LEF size for {master}")
        total += sizes[master]
        count += 1
    return total, count


def gds_wire_length(gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BlockError(f"cannot read {gds}: {error}")
    top = layout.top_cell()
    length = 0.0
    for (layer, datatype), width in ROUTING.values():
        index = layout.find_layer(layer, datatype)
        if index is not None:
            length += db.Region(top.shapes(index)).merged().area() / width * layout.dbu
    return length


def report(work):
    figures = flow_figures(work)
    _, results = folders(work)
    sizes = lef_sizes([kit.kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", kit.BUILD / "lef/etal.lef"])
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise BlockError(f"no final netlist {netlist}")
    figures["netlist_cell_area_um2"], figures["netlist_instances"] = netlist_cell_area(netlist, sizes)
    gds = results / "6_final.gds"
    if not gds.is_file():
        raise BlockError(f"no final GDS {gds}")
    figures["gds_wire_length_um"] = gds_wire_length(gds)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etal.block", description="figures of the routed adder block")
    parser.add_argument("--work", type=Path, default=kit.BUILD / "block")
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args(argv)
    try:
        figures = report(args.work)
    except (BlockError, kit.KitError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"block: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    text = "".join(f"{name} = {value:.1f}\n" for name, value in figures.items())
    out = args.out or args.work / "summary.txt"
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
