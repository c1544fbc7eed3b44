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

    # gate regions crossed by one poly shape within one diffusion island are the fingers of one
    # device, and its width is given per finger
    groups = {}
    for gate in (poly & activ).merged().each():
        gate_region = db.Region(gate)
        poly_key = next(iter(poly.interacting(gate_region).each())).bbox()
        activ_key = next(iter(activ.interacting(gate_region).each())).bbox()
        groups.setdefault((poly_key, activ_key), []).append(gate)

    found = []
    for fingers in groups.values():
        gates = db.Region()
        for gate in fingers:
            gates.insert(gate)
        first = db.Region(fingers[0])

        # the poly sides run across the diffusion, two per finger
        width = (first.edges() & poly.edges()).length() // 2
        if width == 0:
            raise MeasureError(f"{gds_path}: gate at {fingers[0].bbox()} has no poly edge across the diffusion")
        length = first.area() // width

        model = "pmos" if (gates - nwell).is_empty() else "nmos"
        centre = gates.bbox().center()
        found.append(Transistor(model, centre.x, centre.y, width, length, len(fingers)))
    return sorted(found, key=lambda device: (device.model, device.x, device.y))
