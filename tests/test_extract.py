import re
import subprocess

import klayout.db as db
import pytest

from etal import extract, kit
from etal.layers import ACTIV, CONT, NWELL, PSD

ETAL_CELLS = sorted(path.name for path in (kit.PROJECT / "cells").iterdir() if (path / f"{path.name}.toml").is_file())
MUX = kit.BUILD / "gds/etal_mux2_1.gds"


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def extracted(layout):
    return extract.extract(layout, layout.top_cell())


def shapes(layout, spec):
    return layout.top_cell().shapes(layout.layer(*spec))


def devices_at(extraction, x, y):
    found = [device for device in extraction.devices if (device.x, device.y) == (x, y)]
    assert len(found) == 1
    return found[0]


# against the schematics and signoff's extraction

@pytest.mark.parametrize("name", ETAL_CELLS)
def test_devices_match_schematic(name):
    extraction = extracted(read(kit.BUILD / f"gds/{name}.gds"))
    schematic = extract.read_spice(kit.PROJECT / f"cells/{name}/{name}.spice")
    assert extract.summary(extraction) == extract.reference_devices(schematic, name)
    assert extract.compare(extraction, schematic)


@pytest.fixture(scope="module")
def signoff_mux(tmp_path_factory):
    out = tmp_path_factory.mktemp("signoff")
    result = subprocess.run(["signoff", "extract", "signoff/etal.toml", "etal_mux2_1", "--to", str(out)],
                            cwd=kit.PROJECT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return extract.read_spice(out / "etal_mux2_1.spice")


def test_mux_matches_signoff_extraction(signoff_mux):
    extraction = extracted(read(MUX))
    reference = extract.reference_devices(signoff_mux, "etal_mux2_1")
    assert len(extraction.devices) == sum(reference.values()) == 10
    assert extract.summary(extraction) == reference
    assert extract.compare(extraction, signoff_mux)


def test_comparison_sees_a_moved_bulk(signoff_mux):
    reference = signoff_mux.dup()
    circuit = reference.circuit_by_name("etal_mux2_1")
    pmos = next(device for device in circuit.each_device() if device.device_class().name == "sg13_lv_pmos")
    pmos.connect_terminal("B", circuit.net_by_name("X"))
    assert not extract.compare(extracted(read(MUX)), reference)


def kit_subcircuits():
    text = (kit.kit_dir() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    return {match.group(1): match.group(0)
            for match in re.finditer(r"^\.SUBCKT\s+(\S+).*?^\.ENDS.*?$", text, re.M | re.S | re.I)}


# the kit's sg13g2_antennanp holds two diodes and no MOS, which the extractor does not extract
def test_kit_cells_match_kit_netlist(tmp_path):
    layout = read(kit.stdcell_gds())
    subcircuits = kit_subcircuits()
    matched, differ = [], []
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        path = tmp_path / f"{cell.name}.cdl"
        path.write_text(subcircuits[cell.name])
        reference = extract.read_spice(path)
        extraction = extract.extract(layout, cell)
        ours = extraction.netlist.dup()
        ours.make_top_level_pins()
        for netlist in (ours, reference):
            netlist.combine_devices()
        (matched if db.NetlistComparer().compare(ours, reference) else differ).append(cell.name)
    assert differ == ["sg13g2_antennanp"]
    assert len(matched) == 83


# terminals and taps

def test_mux_terminals():
    extraction = extracted(read(MUX))
    names = {(device.x, device.y): (device.model, *(extraction.net_name(net) for net in
                                                     (device.source, device.gate, device.drain, device.bulk)))
             for device in extraction.devices}
    assert names[(1650, 950)] == ("sg13_lv_nmos", "A0", "an unlabelled net", "an unlabelled net", "VSS")
    assert names[(3760, 2620)] == ("sg13_lv_pmos", "VDD", "an unlabelled net", "X", "VDD")
    assert sorted((tap.kind, extraction.net_name(tap.net)) for tap in extraction.taps) == [
        ("ntap", "VDD"), ("ptap", "VSS")]
    assert {name: [(x, y) for _, x, y in spots] for name, spots in extraction.spots.items()} == {
        "VSS": [(2160, 0)], "VDD": [(2160, 3780)], "S": [(850, 2250)], "A0": [(1430, 1770)],
        "A1": [(2415, 1770)], "X": [(3700, 2085)]}


# NWell under the select inverter's PMOS cut away from the rest by a gap; a touching island stays one well
@pytest.mark.parametrize("gap, bulk", [(0, "VDD"), (5, "an unlabelled net")])
def test_well_gap(gap, bulk):
    layout = read(MUX)
    nwell = shapes(layout, NWELL)
    nwell.clear()
    nwell.insert(db.Box(1105, 1750, 4560, 4170))
    nwell.insert(db.Box(-240, 3250, 1105, 4170))
    nwell.insert(db.Box(-240, 1750, 1105 - gap, 3250 - gap))
    extraction = extracted(layout)
    assert extraction.net_name(devices_at(extraction, 560, 2830).bulk) == bulk
    assert extraction.net_name(devices_at(extraction, 1650, 2830).bulk) == "VDD"


def test_thick_oxide_gives_hv_device():
    layout = read(MUX)
    shapes(layout, (44, 0)).insert(db.Box(3600, 1900, 4300, 3300))
    extraction = extracted(layout)
    assert devices_at(extraction, 3760, 2620).model == "sg13_hv_pmos"
    assert devices_at(extraction, 3180, 2830).model == "sg13_lv_pmos"


# a ptap butting the SN diffusion of the select inverter's NMOS joins it to the substrate, one 5 nm away does not
@pytest.mark.parametrize("gap, source", [(0, "VSS"), (5, "an unlabelled net")])
def test_butting_ptap(gap, source):
    layout = read(MUX)
    strip = db.Box(155, 540 - gap, 420, 740 - gap)
    shapes(layout, ACTIV).insert(strip)
    shapes(layout, PSD).insert(strip)
    extraction = extracted(layout)
    assert extraction.net_name(devices_at(extraction, 560, 950).source) == source
    assert sum(1 for tap in extraction.taps if tap.kind == "ptap") == 2


def test_label_off_metal_names_nothing():
    layout = read(MUX)
    shapes(layout, (8, 25)).insert(db.Text("A1", db.Trans(2700, 1770)))
    extraction = extracted(layout)
    assert [(x, y) for _, x, y in extraction.spots["A1"]] == [(2415, 1770)]


# the ptap row keeps one contact, touching its top edge or 5 nm above it
@pytest.mark.parametrize("gap, net", [(0, "VSS"), (5, "an unlabelled net")])
def test_tap_contact(gap, net):
    layout = read(MUX)
    contacts = shapes(layout, CONT)
    for shape in list(contacts.each()):
        if shape.bbox().bottom == -80:
            contacts.erase(shape)
    contacts.insert(db.Box(160, 150 + gap, 320, 310 + gap))
    extraction = extracted(layout)
    assert [extraction.net_name(tap.net) for tap in extraction.taps if tap.kind == "ptap"] == [net]


def test_garbled_netlist(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt cell A VSS\nXN1 A A sg13_lv_nmos w=0.5u l=0.13u\n.ends\n")
    with pytest.raises(extract.ExtractError):
        extract.read_spice(path)


def test_missing_netlist(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.read_spice(tmp_path / "absent.spice")
