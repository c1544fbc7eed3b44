import argparse
import re
import sys
import tomllib
from pathlib import Path

MADE_BY = "tests/cases/diffusion/make_copies.py"
PROJECT = Path(__file__).resolve().parents[3]
CELL = "etal_mux2_1"
SOURCE = PROJECT / f"cells/{CELL}/{CELL}.toml"
OUT = PROJECT / "build/diffusion"

# copy name: (pin taken out of diffusion_inputs, pin put in)
COPIES = {"undeclared": ("A1", None), "stale": (None, "S")}


def changed(text, name):
    removed, added = COPIES[name]
    declared = tomllib.loads(text).get("diffusion_inputs")
    if not isinstance(declared, list):
        raise ValueError(f"{SOURCE} has no diffusion_inputs list")
    if removed is not None:
        if removed not in declared:
            raise ValueError(f"{SOURCE} does not declare {removed}")
        declared = [pin for pin in declared if pin != removed]
    if added is not None:
        if added in declared:
            raise ValueError(f"{SOURCE} already declares {added}")
        declared = declared + [added]
    line = "diffusion_inputs = [" + ", ".join(f'"{pin}"' for pin in declared) + "]"
    text, count = re.subn(r"^diffusion_inputs\s*=.*$", line, text, flags=re.M)
    if count != 1:
        raise ValueError(f"{SOURCE}: diffusion_inputs is not on one line")
    return f"# {name} copy of {CELL}, written by {MADE_BY}\n" + text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the diffusion deck's broken metadata copies")
    parser.add_argument("names", nargs="*", help=f"copies to write (default: all of {', '.join(COPIES)})")
    parser.add_argument("--source", type=Path, default=SOURCE,
                        help=f"clean metadata (default: cells/{CELL}/{CELL}.toml)")
    parser.add_argument("--out-dir", type=Path, default=OUT,
                        help=f"folder for NAME/{CELL}/{CELL}.toml, each NAME a --cells folder "
                             "(default: build/diffusion)")
    parser.add_argument("--out", type=Path, help="write the one named copy here instead")
    args = parser.parse_args(argv)
    names = args.names or list(COPIES)
    if args.out and len(names) != 1:
        parser.error("--out takes exactly one copy")

    try:
        text = args.source.read_text()
        for name in names:
            if name not in COPIES:
                raise ValueError(f"unknown copy {name}; copies are {', '.join(COPIES)}")
            path = args.out or args.out_dir / name / CELL / f"{CELL}.toml"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(changed(text, name))
            print(f"{name}: {path}")
    except Exception as error:
        print(f"make_copies: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
