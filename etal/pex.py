import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from etal import extract, kit

KPEX = kit.BUILD / "kpex/venv/bin/kpex"


class PexError(Exception):
    pass


def run_kpex(name, kpex, out):
    gds = kit.BUILD / "gds" / f"{name}.gds"
    schematic = kit.PROJECT / "cells" / name / f"{name}.spice"
    for path in (Path(kpex), gds, schematic):
        if not path.is_file():
            raise PexError(f"{name}: missing {path}")
    folder = kit.BUILD / "kpex" / name
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "kpex.log"
    command = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(schematic),
               "--cell", name, "--2.5D", "--mode", "CC", "--threads", "1", "--out-dir", str(folder / "run"),
               "--out-netlist", str(out)]
    out.unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env={**os.environ, "PDK_ROOT": str(kit.pdk_root())})
    if result.returncode != 0 or not out.is_file():
        raise PexError(f"{name}: kpex exited {result.returncode} without a netlist, see {log}")
    return log


def same_devices(name, out):
    """The extracted netlist against the schematic, device for device and net for net."""
    ours = extract.read_spice(out)
    reference = extract.read_spice(kit.PROJECT / "cells" / name / f"{name}.spice")
    for netlist in (ours, reference):
        netlist.combine_devices()
    return db.NetlistComparer().compare(ours, reference)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etal.pex",
                                     description="wiring capacitance of a test case outside the rows, from kpex")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kpex", type=Path, default=KPEX)
    options = parser.parse_args(argv)
    try:
        for name in options.cells:
            out = kit.BUILD / "extracted" / f"{name}.spice"
            out.parent.mkdir(parents=True, exist_ok=True)
            log = run_kpex(name, options.kpex, out)
            # kpex reports no match of its own against these schematics, so the match is made here
            if not same_devices(name, out):
                raise PexError(f"{name}: {out} does not match cells/{name}/{name}.spice, see {log}")
            print(f"wrote {out.relative_to(kit.PROJECT)}, matching the schematic")
    except (PexError, extract.ExtractError, kit.KitError) as error:
        print(f"pex: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"pex: crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
