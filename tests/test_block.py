import json
import os
import re
import subprocess
import sys
import tomllib

import pytest

from etal import block, kit

BLOCK = kit.PROJECT / "blocks/adders"


def row_cells():
    with open(kit.PROJECT / "signoff/etal.toml", "rb") as handle:
        config = tomllib.load(handle)
    cells = set(config["library"]["cells"])
    cells -= {cell["name"] for cell in config.get("cell", []) if cell.get("row") is False}
    return cells


def test_block_instantiates_every_row_cell():
    masters = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(", (BLOCK / "adders.v").read_text(), re.M))
    missing = row_cells() - masters
    assert not missing, f"blocks/adders/adders.v has no instance of {sorted(missing)}"


def test_missing_view_stops_the_flow(tmp_path):
    empty = tmp_path / "project"
    (empty / "build").mkdir(parents=True)
    work = tmp_path / "work"
    work.mkdir()
    result = subprocess.run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={BLOCK}/config.mk",
                             f"ETAL_ROOT={empty}", "synth"], cwd=work, capture_output=True, text=True)
    assert result.returncode != 0
    assert "etal view" in result.stderr and "is missing" in result.stderr, result.stderr
    assert not (work / "results").exists()


def write_logs(work, report, route):
    logs, results = block.folders(work)
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    if report is not None:
        (logs / "6_report.json").write_text(report)
    if route is not None:
        (logs / "5_2_route.json").write_text(route)


GOOD_REPORT = json.dumps({"finish__design__instance__area": 10.0, "finish__design__core__area": 100.0,
                          "finish__design__instance__count": 2})
GOOD_ROUTE = json.dumps({"detailedroute__route__wirelength": 50})


@pytest.mark.parametrize("report, route, problem", [
    (None, GOOD_ROUTE, "cannot read"),
    ("{not json", GOOD_ROUTE, "is not JSON"),
    (GOOD_REPORT, json.dumps({"other": 1}), "no figure detailedroute__route__wirelength"),
])
def test_bad_flow_logs_exit_2(tmp_path, report, route, problem):
    write_logs(tmp_path, report, route)
    result = subprocess.run([sys.executable, "-m", "etal.block", "--work", str(tmp_path)],
                            cwd=kit.PROJECT, capture_output=True, text=True)
    assert result.returncode == 2
    assert problem in result.stderr


def test_missing_final_netlist_exits_2(tmp_path):
    write_logs(tmp_path, GOOD_REPORT, GOOD_ROUTE)
    result = subprocess.run([sys.executable, "-m", "etal.block", "--work", str(tmp_path)],
                            cwd=kit.PROJECT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no final netlist" in result.stderr


@pytest.fixture(scope="module")
def figures():
    work = kit.BUILD / "block"
    assert (work / "results").is_dir(), "run make block first"
    return block.report(work)


def test_cell_area_is_the_sum_of_placed_cells(figures):
    # second count: every instance of the final netlist at its LEF size
    assert figures["netlist_instances"] == figures["instances"]
    assert abs(figures["netlist_cell_area_um2"] / figures["cell_area_um2"] - 1) < 0.01


def test_wire_length_against_routing_metal(figures):
    # second measure: Metal2 to Metal4 area of the final GDS over the wire width
    assert abs(figures["gds_wire_length_um"] / figures["wire_length_um"] - 1) < 0.3


def test_core_area_is_the_configured_core(figures):
    config = (BLOCK / "config.mk").read_text()
    x0, y0, x1, y1 = map(float, re.search(r"CORE_AREA = ([\d. ]+)", config).group(1).split())
    assert 0.9 < figures["core_area_um2"] / ((x1 - x0) * (y1 - y0)) <= 1.0
