import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from etal import kit

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GATE_LENGTH_NM = 130


class DeviceError(Exception):
    pass


@dataclass(frozen=True, order=True)
class DeviceSpec:
    model: str
    width_nm: int
    fingers: int = 1

    @property
    def name(self):
        return f"{self.model}_w{self.width_nm}_nf{self.fingers}"

    def tcl(self):
        width_um = f"{self.width_nm / 1000:.3f}"
        return (
            f"load {self.name} -silent\n"
            "box 0 0 0 0\n"
            f"magic::gencell sg13g2::{MODELS[self.model]} dev "
            f"w {width_um} l {GATE_LENGTH_NM / 1000:.2f} nf {self.fingers} "
            "guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0\n"
            "select top cell\n"
            f"gds write {self.name}.gds\n"
        )


def script(specs):
    body = "".join(spec.tcl() for spec in sorted(set(specs)))
    return body + "quit -noprompt\n"


def generate(specs, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    specs = sorted(set(specs))
    for spec in specs:
        if spec.model not in MODELS:
            raise DeviceError(f"unknown device model {spec.model!r}")
    tcl = out_dir / "devices.tcl"
    tcl.write_text(script(specs))
    for spec in specs:
        (out_dir / f"{spec.name}.gds").unlink(missing_ok=True)
    rcfile = kit.magicrc()
    if not rcfile.is_file():
        raise DeviceError(f"kit magicrc missing: {rcfile}")
    log = out_dir / "magic.log"
    # magic 8.3 crashes at start-up when HOME is unset
    env = dict(os.environ)
    env.setdefault("HOME", str(out_dir))
    with open(log, "w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name],
            cwd=out_dir, env=env, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DeviceError(f"magic exited {result.returncode}, see {log}")
    missing = [spec.name for spec in specs if not (out_dir / f"{spec.name}.gds").is_file()]
    if missing:
        raise DeviceError(f"magic wrote no GDS for {', '.join(missing)}, see {log}")
    return {spec: out_dir / f"{spec.name}.gds" for spec in specs}
