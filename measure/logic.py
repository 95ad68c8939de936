# =============================================================================
# logic.py  failures and unknown outputs of the Icarus runs
# =============================================================================

import re
import sys
from pathlib import Path

from measure import MeasureError, Parser, run


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def count(text, name, where):
    values = re.findall(rf"^{name} = (.*?)\s*$", text, re.M)
    if len(values) != 1:
        raise MeasureError(f"{where} prints {name} {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasureError(f"{where}: {name} is not a count: {values[0]!r}")
    return int(values[0])


def total(paths, name):
    # Every run must hold its own figure, so a crashed run fails even when
    # the others are clean.
    if not paths:
        raise MeasureError(f"no run gives {name}")
    counts = [count(read(path), name, path) for path in paths]
    for path, value in zip(paths, counts):
        print(f"{Path(path).name}: {name} {value}", file=sys.stderr)
    return sum(counts)


def compute(args):
    return {
        "failures":        total(args.bench, "failures"),
        "unknown_outputs": total(args.reset, "unknown_outputs"),
    }


def main(argv=None):
    parser = Parser(prog="measure.logic", description="failures and unknowns of the logic's Icarus runs")
    parser.add_argument("--bench", nargs="+", required=True, help="logs of the self-checking testbench")
    parser.add_argument("--reset", nargs="+", required=True, help="logs of the reset test")
    return run(parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
