import dataclasses
import subprocess

import pytest

from etal import characterise as char
from etal import kit

CASES = kit.PROJECT / "tests/cases"
TYP = char.CORNERS["typ_1p20V_25C"]
MIDDLE = (char.SLEWS[3], char.LOADS[3])


def folder(name):
    path = kit.BUILD / "char/tests" / name
    char.prepare(path)
    return path


@pytest.fixture(scope="module")
def mux():
    netlist = kit.BUILD / "extracted/etal_mux2_1.spice"
    if not netlist.is_file():
        subprocess.run(["signoff", "extract", "signoff/etal.toml", "etal_mux2_1"], cwd=kit.PROJECT, check=True)
    return char.load_cell("etal_mux2_1")


@pytest.fixture(scope="module")
def settling(mux):
    return char.simulate_probe(mux, TYP, folder("probe")).settling


def case(name):
    return char.load_cell(name, CASES / name / f"{name}.toml", CASES / name / f"{name}.spice")


def first_arc(cell, points):
    run = next(run for run in char.runs(cell, TYP) if run.switching)
    return dataclasses.replace(run, points=points)


def extracted_devices(cell):
    """[(name, drain, gate, source, model)] of the flat netlist."""
    found = []
    for line in cell.netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5:
            found.append((words[0].lower(), words[1], words[2], words[3], words[5]))
    return found


def node(cell, net):
    return net.lower() if net in cell.ports else f"xdut.{net.lower()}"


def operating_point(cell, vector, lets, where):
    """Values of ngspice expressions at the DC operating point of one input vector."""
    lines = [f"{cell.name} operating point", *char.model_lines(TYP), f".include {cell.netlist}",
             f"v{cell.power} {cell.power} 0 {TYP.vdd:g}", f"v{cell.ground} {cell.ground} 0 0",
             *(f"v{pin} {pin} 0 {level * TYP.vdd:g}" for pin, level in vector.items()),
             f"xdut {' '.join(cell.ports)} {cell.name}", ".control", "op"]
    lines += [f"let {name} = {text}" for name, text in lets.items()]
    lines += [f"print {name}" for name in lets] + [".endc", ".end", ""]
    log, returncode, _, _ = char.ngspice(folder("op"), "op", "\n".join(lines), where)
    return char.read_values(log, list(lets), where, lambda name: name, returncode)


# accuracy of the time step: the middle of the grid, the slowest edge, the heaviest load

@pytest.mark.parametrize("point", [MIDDLE, (char.SLEWS[-1], char.LOADS[0]), (char.SLEWS[0], char.LOADS[-1])],
                         ids=["middle", "slow_edge", "heavy_load"])
def test_product_step_matches_one_picosecond(mux, settling, point):
    run = first_arc(mux, (point,))
    coarse = char.simulate(mux, run, TYP, settling, folder("coarse")).points[0]
    original = char.RAMP_STEPS
    try:
        char.RAMP_STEPS = float("inf")
        fine = char.simulate(mux, run, TYP, settling, folder("fine"), least_step=1e-12).points[0]
    finally:
        char.RAMP_STEPS = original
    for kind in ("delay", "slew"):
        for output, value in fine[kind].items():
            error = abs(coarse[kind][output] - value)
            assert error < 1e-3 or error < 0.005 * value, (kind, output, coarse[kind][output], value)


# stop rule

def test_output_settling_just_after_the_stop_fails(mux):
    point = (char.SLEWS[0], char.LOADS[-1])
    run = first_arc(mux, (point,))
    settle = char.simulate(mux, run, TYP, char.PROBE, folder("settle")).points[0]["settle"]["X"] * 1e-9
    late = char.Settling(ohms=0.0, floor=settle - 20e-12)
    with pytest.raises(char.CharacteriseError, match=where_pattern("etal_mux2_1", "A0", "X")
                       + r"X is at [0-9.]+ V at the stop .* not within 2% of vdd of its rail; "
                         "it settles after the computed stop"):
        char.simulate(mux, run, TYP, late, folder("late"))
    early = char.Settling(ohms=0.0, floor=settle + 20e-12)
    char.simulate(mux, run, TYP, early, folder("early"))


def test_output_that_never_settles_fails():
    cell = case("char_weak")
    with pytest.raises(char.CharacteriseError, match=where_pattern("char_weak") + r"Y is at .* not within 2% of vdd "
                       r"of its rail; it does not settle within the probe's own stop"):
        char.simulate_probe(cell, TYP, folder("weak"))


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_shortest_and_longest_stop_of_the_grid(order):
    settling = char.Settling(ohms=4.5e3, floor=0.5e-9)
    run = char.Run("cell", TYP.name, "A", (), 1, (("Y", 0),), char.grid()[::order])
    stops = {(slew, load): stop for _, slew, load, stop in char.steps_of(run, settling)}
    shortest, longest = min(stops, key=stops.get), max(stops, key=stops.get)
    assert shortest == (char.SLEWS[0], char.LOADS[0])
    assert longest == (char.SLEWS[-1], char.LOADS[-1])
    ramp = char.SLEWS[-1] * 1e-9 / 0.6
    assert stops[longest] == pytest.approx(char.EDGE_START + ramp + 0.5e-9 + 4 * 4.5e3 * 0.3e-12)
    assert stops[shortest] == pytest.approx(char.EDGE_START + 0.0186e-9 / 0.6 + 0.5e-9 + 4 * 4.5e3 * 0.001e-12)


SMALL = (0.2, 0.0, 0.3)
LARGE = (0.0, 0.9, 0.3)


@pytest.mark.parametrize("measures", [[SMALL, LARGE, (0.3, 0.0, 0.3)], [(0.3, 0.0, 0.3), LARGE, SMALL]],
                         ids=["ascending", "descending"])
def test_settling_takes_the_largest_floor_and_resistance(measures):
    settling = char.settling_from(measures)
    assert settling.floor == pytest.approx(2 * 0.3e-9)
    # 0.9 ns from 20 to 80 % into 0.3 pF is 0.9 / (0.3 ln 4) ns per pF
    assert settling.ohms == pytest.approx(0.9e-9 / (0.3e-12 * 1.3862944))


# every switching arc at both probe points: the arcs of one output differ in drive, as S of etal_fa_1 does, passed
# from CI through a transmission gate in one and from P through two PMOS in series in another
def test_probe_drives_every_switching_arc_at_both_points():
    cell = char.load_cell("etal_fa_1")
    switching = [run for run in char.runs(cell, TYP) if run.switching]
    steps = char.probe_steps(cell, TYP)
    assert [(run, slew, load) for run, slew, load, _ in steps] == [
        (run, *point) for point in char.PROBE_POINTS for run in switching]
    assert {stop for *_, stop in steps} == {char.PROBE.stop(*point) for point in char.PROBE_POINTS}


def test_probe_of_an_output_no_arc_moves_fails(mux):
    stuck = dataclasses.replace(mux, outputs=mux.outputs + ["Z"],
                                trees=mux.trees | {"Z": char.logic.parse("A0&!A0", mux.inputs)})
    with pytest.raises(char.CharacteriseError, match="no arc raises Z"):
        char.probe_steps(stuck, TYP)


def test_settling_without_measurements_fails():
    with pytest.raises(char.CharacteriseError, match="no probe measurement"):
        char.settling_from([])


# slowest side state

FAST = [[0.10, 0.20], [0.30, 0.40]]
SLOW = [[0.15, 0.18], [0.35, 0.50]]
EITHER = [[0.15, 0.20], [0.35, 0.50]]


@pytest.mark.parametrize("tables", [[FAST, SLOW], [SLOW, FAST]])
def test_slowest_takes_the_larger_entry(tables):
    assert char.slowest(tables) == EITHER


@pytest.mark.parametrize("slow_side", [0, 1])
def test_unate_arc_holds_the_slowest_side_state(mux, slow_side):
    leakage = char.Leakage(mux.name, TYP.name, [1e-10] * 8, 0, 0)
    outcomes = {}
    for run in char.runs(mux, TYP):
        sides = char.side_states(mux, run.pin)
        slow = run.pin == "A0" and sides.index(run.side) == [0, 2][slow_side]
        points = [{"delay": {output: 0.5 if slow else 0.1 for output, _ in run.switching},
                   "slew": {output: 0.4 if slow else 0.2 for output, _ in run.switching},
                   "energy": 0.001, "stored": 0.0, "capacitance": 0.002} for _ in run.points]
        outcomes[(run.cell, run.corner, run.pin, run.side, run.edge)] = char.Outcome(run, points, 0, 0)
    tables = char.collect(mux, TYP, outcomes, leakage)
    entry = next(entry for entry in tables.timing if entry["pin"] == "A0")
    for kind in ("cell_rise", "cell_fall"):
        assert {value for row in entry[kind] for value in row} == {0.5}
    for kind in ("rise_transition", "fall_transition"):
        assert {value for row in entry[kind] for value in row} == {0.4}


# failures name cell, arc and corner

def where_pattern(cell, pin="A", output="Y"):
    return rf"cell {cell} arc {pin} (rise|fall) to {output} (rise|fall)( with [^ ]+( [^ ]+)*)? corner typ_1p20V_25C: "


def test_missing_port_fails():
    cell = case("char_noport")
    with pytest.raises(char.CharacteriseError, match=where_pattern("char_noport") + "char_noport.spice has no port Y"):
        char.simulate(cell, first_arc(cell, (MIDDLE,)), TYP, char.PROBE, folder("noport"))


def test_ngspice_error_fails():
    cell = case("char_badmodel")
    with pytest.raises(char.CharacteriseError, match=where_pattern("char_badmodel") + "ngspice reports"):
        char.simulate(cell, first_arc(cell, (MIDDLE,)), TYP, char.PROBE, folder("badmodel"))


def test_missing_measurement_fails():
    cell = case("char_stuck")
    with pytest.raises(char.CharacteriseError, match=where_pattern("char_stuck") + "no measurement mid_y_0 "):
        char.simulate(cell, first_arc(cell, (MIDDLE,)), TYP, char.PROBE, folder("stuck"))


def test_garbled_function_fails():
    with pytest.raises(char.CharacteriseError, match="cell char_garbled: function of Y"):
        case("char_garbled")


# hand calculations

def test_leakage_is_off_current_and_gate_tunnelling(mux):
    # with every input low, the off devices with the supply across them leak from drain to source, and the on
    # devices whose gates the supply holds leak through their oxide. Other paths end on the input sources.
    vector = {pin: 0 for pin in mux.inputs}
    where = f"cell {mux.name} arc leakage corner {TYP.name}"
    devices = extracted_devices(mux)
    nets = sorted({net for device in devices for net in device[1:4]})
    lets = {f"volts_{index}": f"v({node(mux, net)})" for index, net in enumerate(nets)}
    for kind in ("ide", "ige"):
        lets |= {f"{kind}_{index}": f"@n.xdut.{name}.n{model}[{kind}]" for index, (name, *_, model) in enumerate(devices)}
    values = operating_point(mux, vector, lets, where)

    volts = {net: values[f"volts_{index}"] for index, net in enumerate(nets)}
    rails = (mux.power, mux.ground)
    off = tunnelling = 0.0
    for index, (name, drain, gate, source, model) in enumerate(devices):
        low, high = sorted((volts[drain], volts[source]))
        overdrive = volts[gate] - low if "nmos" in model else high - volts[gate]
        if overdrive < 0.3 and {drain, source} & set(rails) and high - low > TYP.vdd / 2:
            off += abs(values[f"ide_{index}"])
        if overdrive >= 0.3 and ({drain, source} & set(rails) or gate not in mux.inputs):
            tunnelling += abs(values[f"ige_{index}"])

    index = char.vectors(mux).index(vector)
    supplied = char.simulate_leakage(mux, TYP, folder("leakage")).watts[index] / TYP.vdd
    assert off > 0 and tunnelling > 0
    assert abs(supplied / (off + tunnelling) - 1) < 0.3, (supplied, off, tunnelling)


def test_select_capacitance_is_its_gates(mux, settling):
    where = f"cell {mux.name} arc capacitance corner {TYP.name}"
    gates = [(name, model) for name, _, gate, _, model in extracted_devices(mux) if gate == "S"]
    lets = {f"gate_{index}": f"@n.xdut.{name}.n{model}[lp_cox] + @n.xdut.{name}.n{model}[cgsol]"
                             f" + @n.xdut.{name}.n{model}[cgdol]" for index, (name, model) in enumerate(gates)}
    values = operating_point(mux, {pin: 0 for pin in mux.inputs}, lets, where)
    wiring = 0.0
    for line in mux.netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and "S" in words[1:3]:
            wiring += float(words[3])
    hand = (sum(values.values()) + wiring) * 1e12

    measured = []
    for run in char.runs(mux, TYP):
        if run.pin == "S":
            outcome = char.simulate(mux, dataclasses.replace(run, points=(char.CAPACITANCE_POINT,)), TYP, settling,
                                    folder("select"))
            measured.append(outcome.points[0]["capacitance"])
    assert len(gates) == 4
    assert abs(max(measured) / hand - 1) < 0.3, (max(measured), hand)


# the same two hand calculations in their plain form; both miss and stand in signoff/pending

@pytest.mark.xfail(strict=True, reason="off-device drain currents alone are 39 % short of the supply current; "
                                       "gate tunnelling of the on devices makes up the rest")
def test_leakage_is_off_current_alone(mux):
    vector = {pin: 0 for pin in mux.inputs}
    where = f"cell {mux.name} arc leakage corner {TYP.name}"
    devices = extracted_devices(mux)
    nets = sorted({net for device in devices for net in device[1:4]})
    lets = {f"volts_{index}": f"v({node(mux, net)})" for index, net in enumerate(nets)}
    lets |= {f"ide_{index}": f"@n.xdut.{name}.n{model}[ide]" for index, (name, *_, model) in enumerate(devices)}
    values = operating_point(mux, vector, lets, where)

    volts = {net: values[f"volts_{index}"] for index, net in enumerate(nets)}
    rails = (mux.power, mux.ground)
    off = 0.0
    for index, (name, drain, gate, source, model) in enumerate(devices):
        low, high = sorted((volts[drain], volts[source]))
        overdrive = volts[gate] - low if "nmos" in model else high - volts[gate]
        if overdrive < 0.3 and {drain, source} & set(rails) and high - low > TYP.vdd / 2:
            off += abs(values[f"ide_{index}"])

    index = char.vectors(mux).index(vector)
    supplied = char.simulate_leakage(mux, TYP, folder("leakage_plain")).watts[index] / TYP.vdd
    assert abs(supplied / off - 1) < 0.3, (supplied, off)


@pytest.mark.xfail(strict=True, reason="drawn W L Cox overstates the gate charge; the model's effective "
                                       "channel is far shorter than the drawn 0.13 um")
def test_select_capacitance_is_drawn_gate_area(mux, settling):
    where = f"cell {mux.name} arc capacitance corner {TYP.name}"
    gates = [(name, model) for name, _, gate, _, model in extracted_devices(mux) if gate == "S"]
    lets = {f"overlap_{index}": f"@n.xdut.{name}.n{model}[cgsol] + @n.xdut.{name}.n{model}[cgdol]"
            for index, (name, model) in enumerate(gates)}
    values = operating_point(mux, {pin: 0 for pin in mux.inputs}, lets, where)
    widths = {}
    for line in mux.netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            widths[words[0].lower()] = float(next(word for word in words if word.startswith("w=")).rstrip("u")[2:]) * 1e-6
    # oxide thickness of the kit's lv models at the typical corner (toxo of sg13g2_moslv_parm.lib)
    oxide = {"nmos": 2.2404e-9, "pmos": 1.9704e-9}
    permittivity = 3.9 * 8.854e-12
    hand = sum(widths[name] * 0.13e-6 * permittivity / oxide["pmos" if "pmos" in model else "nmos"]
               + values[f"overlap_{index}"] for index, (name, model) in enumerate(gates))
    for line in mux.netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and "S" in words[1:3]:
            hand += float(words[3])
    hand *= 1e12

    measured = []
    for run in char.runs(mux, TYP):
        if run.pin == "S":
            outcome = char.simulate(mux, dataclasses.replace(run, points=(char.CAPACITANCE_POINT,)), TYP, settling,
                                    folder("select_plain"))
            measured.append(outcome.points[0]["capacitance"])
    assert abs(max(measured) / hand - 1) < 0.3, (max(measured), hand)
