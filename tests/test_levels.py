import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import levels  # noqa: E402


def make_cell(netlist=Path("unused.spice")):
    return levels.Cell("inv", netlist, ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], "VDD", "VSS", {"Y": "!A"},
                      {"Y": True})


GOOD_LOG = """
Circuit: levels inv typ_1p20V_25C

  Measurements for Transient Analysis

lv_y_0              =  1.199999e+00
lv_y_1              =  8.803591e-07
"""


@pytest.mark.parametrize("text", ["(A&B", "A&&B", "A+B", "A B", "A&C", "", "!(A|B))"])
def test_garbled_function_raises(text):
    with pytest.raises(levels.FunctionError):
        levels.compile_function(text, ["A", "B"])


def test_function_values():
    carry = levels.compile_function("(A&B)|(A&CI)|(B&CI)", ["A", "B", "CI"])
    total = levels.compile_function("A^B^CI", ["A", "B", "CI"])
    for a in (0, 1):
        for b in (0, 1):
            for ci in (0, 1):
                vector = {"A": a, "B": b, "CI": ci}
                assert carry(vector) == (a + b + ci >= 2)
                assert total(vector) == (a + b + ci) % 2
    assert levels.compile_function("!A&B|A&!B", ["A", "B"])({"A": 1, "B": 0}) == 1


def test_good_log_parses():
    assert levels.parse_levels(GOOD_LOG, make_cell(), "typ_1p20V_25C") == {"Y": [1.199999, 8.803591e-07]}


def test_ngspice_error_names_cell_corner_vector():
    log = GOOD_LOG.replace("lv_y_1              =  8.803591e-07",
                           "Error: measure  lv_y_1  find(AT) : out of interval\n"
                           " .meas tran lv_y_1 find v(Y) at=1.999e-08 failed!")
    with pytest.raises(levels.SimulationError, match="cell inv corner typ_1p20V_25C vector A=1"):
        levels.parse_levels(log, make_cell(), "typ_1p20V_25C")


def test_timestep_error_names_vector_from_time():
    log = GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 6e-08, timestep = 1.25e-20\n"
    with pytest.raises(levels.SimulationError, match="cell inv corner slow_1p08V_125C vector A=1"):
        levels.parse_levels(log, make_cell(), "slow_1p08V_125C")


def test_missing_measurement_names_cell_corner_vector():
    log = GOOD_LOG.replace("lv_y_0              =  1.199999e+00\n", "")
    with pytest.raises(levels.SimulationError, match="cell inv corner typ_1p20V_25C vector A=0: no measurement"):
        levels.parse_levels(log, make_cell(), "typ_1p20V_25C")


def test_nonzero_exit_fails():
    with pytest.raises(levels.SimulationError, match="cell inv corner typ_1p20V_25C, every vector"):
        levels.parse_levels(GOOD_LOG, make_cell(), "typ_1p20V_25C", returncode=1)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick(order):
    measured = [1.17, 0.02, 1.19, 0.05][::order]
    wanted = [1, 0, 1, 0][::order]
    high, low = levels.extremes(measured, wanted)
    assert high == (1.17, measured.index(1.17))
    assert low == (0.05, measured.index(0.05))


def test_inverter_level_matches_operating_point():
    root = levels.kit.BUILD / "test_levels"
    root.mkdir(parents=True, exist_ok=True)
    netlist = root / "inv.spice"
    netlist.write_text(
        ".subckt inv A Y VDD VSS\n"
        "XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
        "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n"
        ".ends\n")
    cell = make_cell(netlist)
    corner = "typ_1p20V_25C"
    transient = levels.simulate(cell, corner, root / "levels")

    folder = root / "op"
    levels.prepare(folder)
    deck = "\n".join([
        "inverter operating points", *levels.corner_lines(corner), f".include {netlist}",
        "vpower VDD 0 1.2", "vground VSS 0 0", "vA A 0 0", "xdut A Y VDD VSS inv",
        ".control", "op", "echo static_high = $&v(Y)", "alter vA dc=1.2", "op", "echo static_low = $&v(Y)",
        ".endc", ".end", ""])
    log, returncode = levels.run_ngspice(folder, deck, "cell inv corner typ_1p20V_25C")
    static = levels.read_measurements(log, {"static_high": "A=0", "static_low": "A=1"},
                                      "cell inv corner typ_1p20V_25C", returncode=returncode)

    # the low is reached through a 300 fF discharge, the high is the transient's own starting point
    assert static["static_high"] > 1.19
    assert abs(transient["Y"][0] - static["static_high"]) < 1e-4
    assert abs(transient["Y"][1] - static["static_low"]) < 1e-4


def test_cells_reach_full_swing():
    result = subprocess.run([sys.executable, str(levels.kit.PROJECT / "benches/levels.py")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# an output listed as reduced swing is reported with its levels and never judged
@pytest.mark.parametrize("full_swing, passed", [(True, False), (False, None)])
def test_reduced_swing_output_is_reported(full_swing, passed):
    cell = levels.Cell("inv", Path("unused.spice"), ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], "VDD", "VSS",
                       {"Y": "!A"}, {"Y": full_swing})
    rows = levels.judge(cell, "typ_1p20V_25C", {"Y": [0.70, 0.45]})
    assert rows[0]["passed"] is passed
    assert rows[0]["high"] == (0.70, "A=0") and rows[0]["low"] == (0.45, "A=1")


# the metadata's list of reduced-swing outputs; a full adder marked as not restored is still judged
@pytest.mark.parametrize("data, reduced", [({}, set()), ({"reduced_swing": ["S"]}, {"S"}),
                                           ({"reduced_swing": ["S", "CO"], "restored": {"S": True}}, {"S", "CO"}),
                                           ({"restored": {"S": False, "CO": False}}, set())])
def test_reduced_swing_list(data, reduced):
    assert levels.reduced_swing(data, ["CO", "S"], "fa.toml") == reduced


@pytest.mark.parametrize("value, message", [("S", "not a list"), ([1], "not a list"), (["A"], "names A")])
def test_garbled_reduced_swing(value, message):
    with pytest.raises(levels.SimulationError, match=message):
        levels.reduced_swing({"reduced_swing": value}, ["CO", "S"], "fa.toml")


def test_library_full_adder_is_judged():
    cell = levels.load_cell("etal_fa_1")
    assert cell.full_swing == {"CO": True, "S": True}
    assert levels.load_cell("case_fa12").full_swing == {"CO": False, "S": False}
