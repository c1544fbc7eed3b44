import re
import shutil
import subprocess
import sys

import pytest

from etal import kit, liberty
from etal.views import verilog

KIT_LIB = kit.kit_dir() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
MUX_PINS = '[pins]\nA0 = "input"\nA1 = "input"\nS = "input"\nX = "output"\nVDD = "power"\nVSS = "ground"\n'
PATH = re.compile(r"^\s*(?:if \((?P<when>[^)]*(?:\)[^)]*)*?)\) )?(?:ifnone )?"
                  r"\((?P<related>\w+) [+-]?=> (?P<output>\w+)\) = \((?P<rise>[^,]+), (?P<fall>[^)]+)\);$")


def write_metadata(cells_dir, name, text):
    folder = cells_dir / name
    folder.mkdir(parents=True)
    (folder / f"{name}.toml").write_text(text)


def run(*args):
    return subprocess.run([sys.executable, "-m", "etal.views.verilog", *map(str, args)],
                          cwd=kit.PROJECT, capture_output=True, text=True)


def specify_delays(text):
    delays = []
    for line in text.splitlines():
        match = PATH.match(line)
        if match and "ifnone" not in line:
            delays.append(match.groupdict())
    return delays


def check_against_lib(verilog_text, lib_path, name):
    cell = liberty.read(lib_path).one("cell", name)
    module = verilog_text.split(f"module {name} ")[1].split("endmodule")[0]
    delays = specify_delays(module)
    assert delays, f"no specify delay in {name}"
    for delay in delays:
        groups = [group for group in cell.one("pin", delay["output"]).all("timing")
                  if liberty.unquote(group.attributes["related_pin"]) == delay["related"]]
        entries = []
        for group in groups:
            rise = liberty.table(group.one("cell_rise"))[2][verilog.SLEW_INDEX][verilog.LOAD_INDEX]
            fall = liberty.table(group.one("cell_fall"))[2][verilog.SLEW_INDEX][verilog.LOAD_INDEX]
            entries.append((rise, fall))
        wanted = (float(delay["rise"]), float(delay["fall"]))
        assert any(abs(rise - wanted[0]) <= 5e-7 * max(1, rise) and abs(fall - wanted[1]) <= 5e-7 * max(1, fall)
                   for rise, fall in entries), (
            f"{name} {delay['related']}->{delay['output']}: specify {wanted} is not the cell_rise/cell_fall "
            f"entry at transition index {verilog.SLEW_INDEX}, load index {verilog.LOAD_INDEX}: {entries}")


def test_kit_mux_delays_are_liberty_entries(tmp_path):
    write_metadata(tmp_path, "sg13g2_mux2_1", MUX_PINS + '[function]\nX = "(A1&S)|(A0&!S)"\n')
    out = tmp_path / "etal.v"
    result = run("sg13g2_mux2_1", "--lib", KIT_LIB, "--cells-dir", tmp_path, "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    check_against_lib(text, KIT_LIB, "sg13g2_mux2_1")
    assert "assign X = (A1&S)|(A0&~S);" in text
    assert "ifnone (S => X)" in text


def test_project_delays_are_typical_liberty_entries():
    lib = kit.BUILD / "lib/etal_typ_1p20V_25C.lib"
    out = kit.BUILD / "verilog/etal.v"
    assert lib.is_file() and out.is_file(), "build the Liberty and the Verilog first (make lib verilog)"
    text = out.read_text()
    for name in re.findall(r"^module (\w+) ", text, re.M):
        check_against_lib(text, lib, name)


def test_icarus_reads_the_models(tmp_path):
    write_metadata(tmp_path, "sg13g2_mux2_1", MUX_PINS + '[function]\nX = "(A1&S)|(A0&!S)"\n')
    out = tmp_path / "etal.v"
    assert run("sg13g2_mux2_1", "--lib", KIT_LIB, "--cells-dir", tmp_path, "--out", out).returncode == 0
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    result = subprocess.run([iverilog, "-g2005", "-o", str(tmp_path / "a.out"), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("case", ["missing_lib", "garbled_lib", "unknown_cell", "garbled_function"])
def test_bad_input_exits_2(tmp_path, case):
    lib = KIT_LIB
    function = 'X = "(A1&S)|(A0&!S)"'
    name = "sg13g2_mux2_1"
    if case == "missing_lib":
        lib = tmp_path / "none.lib"
    elif case == "garbled_lib":
        lib = tmp_path / "garbled.lib"
        lib.write_text("library (x) { cell (y) { pin (A) { direction : input ; }\n")
    elif case == "unknown_cell":
        name = "nokit_mux2_1"
    else:
        function = 'X = "(A1&S)|(A0&!S"'
    write_metadata(tmp_path, name, MUX_PINS + f"[function]\n{function}\n")
    result = run(name, "--lib", lib, "--cells-dir", tmp_path, "--out", tmp_path / "etal.v")
    assert result.returncode == 2
    assert result.stderr.startswith("verilog: ")
    assert not (tmp_path / "etal.v").exists()
