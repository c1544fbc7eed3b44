import re
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from etal.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, NWELL, PSD,
                         RECOG_DIODE, THICK_GATE_OX, VIA1)

MODELS = {("n", False): "sg13_lv_nmos", ("p", False): "sg13_lv_pmos",
          ("n", True): "sg13_hv_nmos", ("p", True): "sg13_hv_pmos"}
NMOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")
PMOS_MODELS = ("sg13_lv_pmos", "sg13_hv_pmos")
SUBSTRATE = "SUBSTRATE"

# terminal ids of DeviceClassMOS4Transistor
SOURCE, GATE, DRAIN, BULK = 0, 1, 2, 3


class ExtractError(Exception):
    pass


@dataclass
class Device:
    model: str
    width: int
    length: int
    x: int
    y: int
    source: int
    gate: int
    drain: int
    bulk: int
    # the element name in a netlist, which has no places
    name: str = None

    def kind(self):
        return "NMOS" if self.model in NMOS_MODELS else "PMOS"


@dataclass
class Tap:
    kind: str
    x: int
    y: int
    net: int


@dataclass
class Extraction:
    cell: str
    l2n: db.LayoutToNetlist
    devices: list
    taps: list
    labels: dict
    spots: dict

    @property
    def netlist(self):
        return self.l2n.netlist()

    def label_nets(self, name):
        return sorted({net for net, _, _ in self.spots.get(name, [])})

    def net_name(self, net):
        names = sorted(self.labels.get(net, ()))
        return ",".join(names) if names else "an unlabelled net"

    def net_is(self, net, name):
        return self.labels.get(net) == {name}


def nm(value):
    return round(value * 1000)


def inside_point(polygon):
    # a Manhattan polygon decomposes into boxes, whose centres lie inside it
    piece = polygon.decompose_trapezoids()[0] if not polygon.is_box() else polygon
    return piece.bbox().center()


def source_layer(l2n, layout, spec, name, text=False):
    index = layout.find_layer(*spec)
    if index is None:
        return l2n.make_layer(name)
    return l2n.make_text_layer(index, name) if text else l2n.make_polygon_layer(index, name)


def build(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    # no worker threads: for a cell this small, handing each step to a thread costs far more than the step
    l2n.threads = 0

    def layer(spec, name):
        return source_layer(l2n, layout, spec, name)

    activ, poly, cont = layer(ACTIV, "activ"), layer(GATPOLY, "gatpoly"), layer(CONT, "cont")
    metal1, via1, metal2 = layer(METAL1, "metal1"), layer(VIA1, "via1"), layer(METAL2, "metal2")
    psd, nwell = layer(PSD, "psd"), layer(NWELL, "nwell")
    thick, diode = layer(THICK_GATE_OX, "thick_gate_ox"), layer(RECOG_DIODE, "recog_diode")
    metal1_text = source_layer(l2n, layout, METAL1_LABEL, "metal1_text", text=True)
    metal2_text = source_layer(l2n, layout, METAL2_LABEL, "metal2_text", text=True)

    # derivations after the kit's sg13g2.lvs
    nactiv = activ - psd
    pactiv = activ & psd
    gate = poly & activ
    ngate = (nactiv & gate) - nwell
    pgate = (pactiv & gate) & nwell
    nsd = (nactiv - nwell).interacting(nactiv & gate) - (nactiv & gate)
    psd_fet = (pactiv & nwell).interacting(pactiv & gate) - (pactiv & gate)
    ntap = (nactiv & nwell) - diode - poly
    ptap = (pactiv - nwell) - diode - poly
    nsd_ptap = (nsd.edges() & ptap.edges()).extended(1, 1, 1, 1, False)
    psd_ntap = (psd_fet.edges() & ntap.edges()).extended(1, 1, 1, 1, False)
    substrate = l2n.make_layer("substrate")
    derived = {"ngate_lv": ngate - thick, "ngate_hv": ngate & thick, "pgate_lv": pgate - thick,
               "pgate_hv": pgate & thick, "nsd_fet": nsd, "psd_fet": psd_fet, "ntap": ntap, "ptap": ptap,
               "nsd_ptap": nsd_ptap, "psd_ntap": psd_ntap}
    for name, region in derived.items():
        l2n.register(region, name)

    # devices; the MOS4 extractor takes its bulk layer as W
    for (kind, high), model in MODELS.items():
        gates = derived[f"{kind}gate_{'hv' if high else 'lv'}"]
        diffusion = nsd if kind == "n" else psd_fet
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                            {"SD": diffusion, "G": gates, "P": poly, "W": substrate if kind == "n" else nwell,
                             "tS": diffusion, "tD": diffusion, "tG": poly})

    # connectivity; a conductor that is not connected to itself gives no net to a diffusion between two gates
    for one, other in ((ntap, nwell), (ntap, cont), (ptap, cont), (poly, cont), (nsd, cont), (psd_fet, cont),
                 (cont, metal1), (metal1, via1), (via1, metal2), (metal1, metal1_text), (metal2, metal2_text),
                 (nsd, nsd_ptap), (nsd_ptap, ptap), (psd_fet, psd_ntap), (psd_ntap, ntap)):
        l2n.connect(one, other)
    for region in (nwell, ntap, ptap, nsd, psd_fet, nsd_ptap, psd_ntap, poly, cont, metal1, via1, metal2):
        l2n.connect(region)

    # without NBuLay the p substrate is one piece, so every NMOS bulk and every ptap is on one global net
    l2n.connect_global(substrate, SUBSTRATE)
    l2n.connect_global(ptap, SUBSTRATE)
    l2n.extract_netlist()
    return l2n, {"metal1": metal1, "metal2": metal2, "ntap": ntap, "ptap": ptap}


def extract(layout, cell):
    l2n, regions = build(layout, cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise ExtractError(f"{cell.name}: extraction gave no circuit")

    devices = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal) for terminal in (SOURCE, GATE, DRAIN, BULK)]
        if any(net is None for net in nets):
            raise ExtractError(f"{cell.name}: {device.device_class().name} {device.expanded_name()} "
                               "has an open terminal")
        place = device.trans.disp
        devices.append(Device(device.device_class().name, nm(device.parameter("W")), nm(device.parameter("L")),
                              nm(place.x), nm(place.y), *(net.cluster_id for net in nets)))

    taps = []
    for net in circuit.each_net():
        for kind in ("ntap", "ptap"):
            for polygon in l2n.shapes_of_net(net, regions[kind], True).merged().each():
                point = inside_point(polygon)
                taps.append(Tap(kind, point.x, point.y, net.cluster_id))

    labels, spots = {}, {}
    for spec, metal in ((METAL1_LABEL, "metal1"), (METAL2_LABEL, "metal2")):
        index = layout.find_layer(*spec)
        if index is None:
            continue
        found = cell.begin_shapes_rec(index)
        while not found.at_end():
            shape = found.shape()
            if shape.is_text():
                text = shape.text.transformed(found.trans())
                net = l2n.probe_net(regions[metal], db.Point(text.x, text.y))
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(text.string)
                    spots.setdefault(text.string, []).append((net.cluster_id, text.x, text.y))
            found.next()
    for name in spots:
        spots[name].sort(key=lambda spot: (spot[1], spot[2]))

    devices.sort(key=lambda device: (device.x, device.y, device.model))
    taps.sort(key=lambda tap: (tap.kind, tap.x, tap.y))
    return Extraction(cell.name, l2n, devices, taps, labels, spots)


def summary(extraction):
    return Counter((device.model, device.width, device.length) for device in extraction.devices)


# reference netlists

class ModelReader(db.NetlistSpiceReaderDelegate):
    # the kit's MOS models are subcircuits in SPICE; read their calls as MOS4 devices and skip capacitors
    def wants_subcircuit(self, name):
        return name.lower() in MODELS.values()

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "C":
            return True
        if element != "X" or model.lower() not in MODELS.values():
            done = super().element(circuit, element, name, model, value, nets, parameters)
            # the reader drops the element letter, which a message needs to name the line
            device = circuit.device_by_name(name)
            if done and device is not None:
                device.name = element + name
            return done
        if len(nets) != 4 or "W" not in parameters or "L" not in parameters:
            self.error(f"{name}: a MOS call needs four nets, w and l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model.lower())
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model.lower()
            netlist.add(device_class)
        device = circuit.create_device(device_class, element + name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", parameters["W"] * 1e6)
        device.set_parameter("L", parameters["L"] * 1e6)
        return True


def read_spice(path):
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(ModelReader()))
    except RuntimeError as error:
        raise ExtractError(f"cannot read netlist {path}: {' '.join(str(error).split())}")
    return netlist


def netlist_devices(netlist, name):
    """The devices of subcircuit name, flattened, and the name of every net, keyed as the devices' nets."""
    netlist = netlist.dup()
    circuit = netlist.circuit_by_name(name)
    if circuit is None:
        raise ExtractError(f"netlist has no subcircuit {name}")

    # a call to a subcircuit that the file does not define reads as an empty circuit, and is refused
    while True:
        calls = list(circuit.each_subcircuit())
        if not calls:
            break
        for call in calls:
            called = call.circuit_ref()
            if not any(True for _ in called.each_device()) and not any(True for _ in called.each_subcircuit()):
                raise ExtractError(f"{name}: X{call.name} calls {called.name.split('(')[0].lower()}, "
                                   "a model that the kit does not have or an empty subcircuit")
            circuit.flatten_subcircuit(call)

    devices = []
    for device in circuit.each_device():
        model = device.device_class().name.lower()
        if model not in MODELS.values():
            raise ExtractError(f"{name}: {device.expanded_name()} is a {model} device, not one of the kit's MOS models")
        nets = [device.net_for_terminal(terminal) for terminal in (SOURCE, GATE, DRAIN, BULK)]
        if any(net is None for net in nets):
            raise ExtractError(f"{name}: {model} {device.expanded_name()} has an open terminal")
        devices.append(Device(model, nm(device.parameter("W")), nm(device.parameter("L")), None, None,
                              *(net.expanded_name() for net in nets), name=device.expanded_name()))
    names = {net.expanded_name(): net.expanded_name() for net in circuit.each_net()}

    # by name, digits as numbers, so that the order of the lines in the file does not matter
    devices.sort(key=lambda device: [int(part) if part.isdigit() else part
                                     for part in re.split(r"(\d+)", device.name)])
    return devices, names


def channel_parts(devices, cut):
    """Devices joined through source and drain nets outside cut, as (devices, nets) in the order of devices."""
    parent = {}

    def root(key):
        while parent.setdefault(key, key) != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    # a device whose source and drain are one net joins nothing
    channels = [(index, device) for index, device in enumerate(devices) if device.source != device.drain]
    for index, device in channels:
        for net in (device.source, device.drain):
            if net not in cut:
                parent[root(("device", index))] = root(("net", net))

    parts = {}
    for index, device in channels:
        part = parts.setdefault(root(("device", index)), ([], set()))
        part[0].append(device)
        part[1].update(net for net in (device.source, device.drain) if net not in cut)
    return list(parts.values())


def reference_devices(netlist, name):
    circuit = netlist.circuit_by_name(name)
    if circuit is None:
        raise ExtractError(f"netlist has no subcircuit {name}")
    return Counter((device.device_class().name, nm(device.parameter("W")), nm(device.parameter("L")))
                   for device in circuit.each_device())


def compare(extraction, reference):
    layout = extraction.netlist.dup()
    layout.make_top_level_pins()
    return db.NetlistComparer().compare(layout, reference)
