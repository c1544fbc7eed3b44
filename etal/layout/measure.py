from dataclasses import dataclass

import klayout.db as db

from etal.layers import ACTIV, GATPOLY, NWELL


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    model: str
    x: int
    y: int
    width: int
    length: int
    fingers: int


def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def transistors(gds_path):
    layout = db.Layout()
    layout.read(str(gds_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{gds_path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    activ = layer_region(layout, top, ACTIV)
    poly = layer_region(layout, top, GATPOLY)
    nwell = layer_region(layout, top, NWELL)

    # every gate region is a device of one finger, as the recipes place them. Two devices whose gates a poly
    # wire joins across a shared node (two inverters on one rail node) look like one device of two fingers in
    # geometry alone, and only the nets would tell them apart.
    found = []
    for gate in (poly & activ).merged().each():
        region = db.Region(gate)

        # the poly sides run across the diffusion, two per gate
        width = (region.edges() & poly.edges()).length() // 2
        if width == 0:
            raise MeasureError(f"{gds_path}: gate at {gate.bbox()} has no poly edge across the diffusion")
        length = region.area() // width

        model = "pmos" if (region - nwell).is_empty() else "nmos"
        centre = gate.bbox().center()
        found.append(Transistor(model, centre.x, centre.y, width, length, 1))
    return sorted(found, key=lambda device: (device.model, device.x, device.y))
