import subprocess
import sys
import time

from etal import kit

LOG = kit.BUILD / "stages.tsv"


def run(name, command):
    start = time.monotonic()
    result = subprocess.run(command)
    seconds = time.monotonic() - start
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with open(LOG, "a") as handle:
        handle.write(f"{name}\t{seconds:.1f}\t{result.returncode}\n")
    print(f"stage {name}: {seconds:.1f} s, exit {result.returncode}", flush=True)
    return result.returncode


def report():
    if not LOG.is_file():
        print(f"no stage log {LOG}", file=sys.stderr)
        return 2
    rows = [line.split("\t") for line in LOG.read_text().splitlines() if line]
    total = sum(float(row[1]) for row in rows)
    print("stage times")
    for name, seconds, code in rows:
        print(f"  {name:<13} {float(seconds):8.1f} s   exit {code}")
    print(f"  {'total':<13} {total:8.1f} s")
    return 0


def main(argv):
    if argv == ["--report"]:
        return report()
    if len(argv) < 2:
        print("usage: python -m etal.stage NAME COMMAND... | --report", file=sys.stderr)
        return 2
    return run(argv[0], argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
