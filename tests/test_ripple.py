import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ripple  # noqa: E402


@pytest.fixture(scope="module")
def results():
    cases = ["etal_fa_1", "etal_fam_1", "peg_fa18"]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        return dict(zip(cases, pool.map(ripple.measure, cases)))


# case S1 of the design review: the arcs of a carry driven by gates add up to the chain's delay, those of a carry
# passed through a transmission gate fall short of it
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_gate_driven_carry_adds_up(results, edge):
    assert 0.9 <= results["etal_fam_1"][edge]["ratio"] <= 1.1


@pytest.mark.parametrize("case", ["etal_fa_1", "peg_fa18"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_channel_driven_carry_is_optimistic(results, case, edge):
    assert results[case][edge]["ratio"] >= 1.15


@pytest.mark.parametrize("corner, models, temperature", [("typ_1p20V_25C", "mos_tt", 25),
                                                         ("slow_1p08V_125C", "mos_ss", 125)])
def test_chain_deck_at_a_corner(corner, models, temperature):
    deck = ripple.chain_deck("etal_fa_1", ripple.ports_of("etal_fa_1"), corner)
    vdd = ripple.levels.CORNERS[corner][1]
    assert f"cornerMOSlv.lib {models}" in deck and f".temp {temperature}" in deck
    assert f"vpower VDD 0 {vdd}" in deck


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit):
        ripple.main(["--corner", "nokit_corner"])
