# =============================================================================
# __init__.py  shared errors and command-line output for measurements
# =============================================================================

import argparse
import sys


class MeasureError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    # Usage errors exit with status 1 like every other failure, not argparse's 2.
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(1)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not value > 0 or value == float("inf"):
        raise argparse.ArgumentTypeError(f"must be positive and finite: {text!r}")
    return value


def run(parser, compute, argv=None):
    args = parser.parse_args(argv)
    try:
        figures = compute(args)
    except MeasureError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
