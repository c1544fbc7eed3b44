import itertools
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import swing  # noqa: E402

from etal import kit  # noqa: E402

CASES = kit.PROJECT / "tests/cases"
TYP = "typ_1p20V_25C"


# every ordered pair of vectors once

@pytest.mark.parametrize("count", [2, 4, 8])
def test_pair_sequence_holds_every_ordered_pair_once(count):
    sequence = swing.pair_sequence(count)
    pairs = list(zip(sequence, sequence[1:]))
    assert sequence[0] == 0 and len(sequence) == count * (count - 1) + 1
    assert sorted(pairs) == sorted(itertools.permutations(range(count), 2))


# worst levels

HIGHS = [(1.15, 1, "first"), (1.02, 1, "second")]
LOWS = [(0.03, 0, "third"), (0.11, 0, "fourth")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_lowest_high_and_the_highest_low(order):
    high, low = swing.worst((HIGHS + LOWS)[::order])
    assert high == (1.02, "second")
    assert low == (0.11, "fourth")


@pytest.mark.parametrize("order", [1, -1])
def test_envelope_takes_the_worse_corner(order):
    rows = [{"cell": "c", "output": "Y", "corner": "typ", "high": (1.10, "t1"), "low": (0.20, "t2")},
            {"cell": "c", "output": "Y", "corner": "slow", "high": (0.95, "t3"), "low": (0.05, "t4")}][::order]
    high, low, separate = swing.envelope(rows)[("c", "Y")]
    assert high == (0.95, "slow t3") and low == (0.20, "typ t2") and separate


def test_envelope_that_overlaps():
    rows = [{"cell": "c", "output": "Y", "corner": "typ", "high": (0.50, "t1"), "low": (0.55, "t2")}]
    assert swing.envelope(rows)[("c", "Y")][2] is False


# limits of a full-swing output: 10 % of vdd from each rail

@pytest.mark.parametrize("high, low, passed", [
    (1.08 - 0.001, 0.0, False), (1.08 + 0.001, 0.0, True),
    (1.2, 0.12 + 0.001, False), (1.2, 0.12 - 0.001, True),
])
def test_rail_limits(high, low, passed):
    assert swing.rails_pass((high, "h"), (low, "l"), 1.2) is passed


# runs

def test_mux_reaches_its_rails():
    assert swing.main(["--cell", "etal_mux2_1", "--corner", TYP, "--jobs", "1"]) == 0


def test_missing_netlist_exits_2(tmp_path, capsys):
    code = swing.main(["--cell", "etal_mux2_1", "--corner", TYP, "--netlist", f"etal_mux2_1={tmp_path / 'absent.spice'}"])
    assert code == 2
    assert "cell etal_mux2_1: no netlist" in capsys.readouterr().err


def test_failed_ngspice_exits_2(capsys):
    code = swing.main(["--cell", "swing_bad", "--corner", TYP, "--cells-dir", str(CASES),
                       "--netlist", f"swing_bad={CASES / 'swing_bad/swing_bad.spice'}"])
    assert code == 2
    assert "cell swing_bad corner typ_1p20V_25C" in capsys.readouterr().err


def test_garbled_netlist_argument_exits_2():
    assert swing.main(["--cell", "etal_mux2_1", "--netlist", "etal_mux2_1"]) == 2


# hand check of case_fa12 against the model's own thresholds with body effect

def threshold(corner, model, level, folder):
    """|Vth| of a 0.42 um device whose source sits at level, with its bulk on its rail, from the model."""
    vdd = swing.CORNERS[corner][1]
    # drain and gate on the rail the device passes, source at the level, bulk on the device's own rail
    terminals = "vdd vdd s 0" if model == "nmos" else "0 0 s vdd"
    deck = "\n".join([f"threshold {model} {corner}", *swing.levels.corner_lines(corner), f"vdd vdd 0 {vdd}",
                      f"vs s 0 {level:.6g}", f"xd {terminals} sg13_lv_{model} w=0.42u l=0.13u ng=1",
                      ".control", "op", f"let vth = abs(@n.xd.nsg13_lv_{model}[vth])", "print vth", ".endc", ".end", ""])
    swing.levels.prepare(folder)
    log, returncode = swing.levels.run_ngspice(folder, deck, f"threshold {model} {corner}")
    return swing.levels.read_measurements(log, {"vth": "op"}, f"threshold {model} {corner}", returncode=returncode)["vth"]


def stop_level(corner, model, folder):
    """Where a pass device stops: an NMOS passing a 1 at vdd - Vtn, a PMOS passing a 0 at |Vtp|, each at its own
    source level."""
    vdd = swing.CORNERS[corner][1]
    level = vdd / 2
    for _ in range(8):
        vth = threshold(corner, model, level, folder)
        level = vdd - vth if model == "nmos" else vth
    return level, vth


@pytest.fixture(scope="module")
def case_fa12_levels():
    netlist = kit.BUILD / "extracted/case_fa12.spice"
    assert netlist.is_file(), f"no {netlist}; make extract writes it with kpex"
    rows = {}
    for corner in swing.CORNERS:
        found, error = swing.bench("case_fa12", netlist, corner, kit.PROJECT / "cells", kit.BUILD / "swing/tests")
        assert error is None, error
        rows |= {(row["output"], corner): row for row in found}
    return rows


@pytest.mark.parametrize("corner", list(swing.CORNERS))
def test_sum_loses_one_threshold(case_fa12_levels, corner, tmp_path):
    vdd = swing.CORNERS[corner][1]
    row = case_fa12_levels[("S", corner)]
    _, vtn = stop_level(corner, "nmos", tmp_path / "n")
    _, vtp = stop_level(corner, "pmos", tmp_path / "p")
    # S is selected by CI, an input, so a pass device loses one threshold on either side
    assert 0.75 <= (vdd - row["high"][0]) / vtn <= 1.25, (row["high"], vtn)
    assert 0.75 <= row["low"][0] / vtp <= 1.25, (row["low"], vtp)


@pytest.mark.parametrize("corner", list(swing.CORNERS))
def test_carry_low_loses_up_to_two_thresholds(case_fa12_levels, corner, tmp_path):
    row = case_fa12_levels[("CO", corner)]
    _, vtp = stop_level(corner, "pmos", tmp_path / "p")
    # CO's PMOS takes its gate from X, itself a PMOS-passed 0 near |Vtp|, so its 0 stops more than one and at
    # most two thresholds above VSS
    assert 1.2 <= row["low"][0] / vtp <= 2.0, (row["low"], vtp)


def test_garbled_reduced_swing_exits_2(tmp_path, capsys):
    folder = tmp_path / "swing_bad"
    folder.mkdir()
    (folder / "swing_bad.toml").write_text('reduced_swing = "Y"\n' + (CASES / "swing_bad/swing_bad.toml").read_text())
    code = swing.main(["--cell", "swing_bad", "--corner", TYP, "--cells-dir", str(tmp_path),
                       "--netlist", f"swing_bad={CASES / 'swing_bad/swing_bad.spice'}"])
    assert code == 2
    assert "reduced_swing is 'Y', not a list of output names" in capsys.readouterr().err
