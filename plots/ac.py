# =============================================================================
# ac.py  response plot of the ac bench's run folders
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

from plots import PlotError, data, figures

# signoff names each run's folder after its corner and code
FOLDER = re.compile(r"(?P<corner>\w+?)_code_(?P<code>\d+)(\.0)?$")


def responses(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder of ac runs")
    found = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if not run.is_dir() or not match:
            continue
        found[match["corner"], int(match["code"])] = data.ac_response(run / "ac.dat")
    if not found:
        raise PlotError(f"{folder}: no run folder of the form CORNER_code_N")
    corners = {corner for corner, _ in found}
    if len(corners) > 1:
        raise PlotError(f"{folder}: runs of several corners ({', '.join(sorted(corners))})")
    return corners.pop(), {code: response for (_, code), response in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.ac", description="response plot of ac runs")
    parser.add_argument("runs", help="the bench's folder of runs, such as build/ac/spec/ac")
    parser.add_argument("png", help="the plot to write")
    args = parser.parse_args(argv)
    try:
        corner, by_code = responses(args.runs)
        figures.ac_response(by_code, args.png, corner)
    except (PlotError, OSError) as error:
        print(f"plots.ac: error: {error}", file=sys.stderr)
        return 1
    for code, response in sorted(by_code.items()):
        print(f"code {code:2d}: f-3dB {response['f3db_khz']:7.1f} kHz, DC gain {response['gain_dc_db']:+.2f} dB,"
              f" peaking {response['peak_db']:.2f} dB")
    print(f"plots.ac: {args.png} drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
