import os
import tomllib
from pathlib import Path


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir():
    path = pdk_root() / "ihp-sg13g2"
    if not path.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under {pdk_root()}")
    return path


def stdcell_gds():
    return kit_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def stdcell_lef():
    return kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def tech_lef():
    return kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def magicrc():
    return kit_dir() / "libs.tech/magic/ihp-sg13g2.magicrc"


def ngspice_models():
    return kit_dir() / "libs.tech/ngspice/models"


def ngspice_osdi():
    return kit_dir() / "libs.tech/ngspice/osdi"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise KitError("FLOW_HOME is not set")
    return Path(home)


def make_tracks():
    return flow_home() / "platforms/ihp-sg13g2/make_tracks.tcl"


PROJECT = Path(__file__).resolve().parent.parent
BUILD = PROJECT / "build"


def cell_names(cells_dir=None, rows_only=False):
    """Cells with metadata under cells/; with rows_only, those whose metadata does not set row = false."""
    names = []
    for path in sorted(Path(cells_dir or PROJECT / "cells").glob("*/*.toml")):
        if path.stem != path.parent.name:
            continue
        if rows_only:
            try:
                with open(path, "rb") as stream:
                    row = tomllib.load(stream).get("row", True)
            except tomllib.TOMLDecodeError as error:
                raise KitError(f"cannot read {path}: {error}") from error
            if row is False:
                continue
        names.append(path.stem)
    return names
