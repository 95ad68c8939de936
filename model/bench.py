# =============================================================================
# bench.py  model against transistors at one corner and code
# =============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from model import ModelError
from model import blocks
from model import loop as loops
from model import netlist as nets
from model import spice
from model.biquad import Biquad

AC_FIGURES = ["f3db_khz", "gain_dc_db", "peak_db"]


def whole_filter_deck(header, netlist):
    # the whole filter's ac bench with its includes written in, so that it
    # takes the corner and code from the run's header
    benches = blocks.ROOT / "benches"
    title, _, body = (benches / "ac.sp").read_text().partition("\n")
    harness = (benches / "harness.inc").read_text()
    harness = harness.replace(".include ../spice/virbiq.spice", (blocks.ROOT / "spice" / "virbiq.spice").read_text())
    body = body.replace(".include harness.inc", harness)
    body = body.replace(".include pins.inc", (benches / "pins.inc").read_text())
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".param"))
    return spice.deck(title, body, header, netlist)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def evaluate(header, netlist, folder, compare=True):
    folder = Path(folder)
    cells = nets.read_subcircuits(Path(netlist).read_text())
    loads = [nets.node_load(cells, cell, net) for node in ("x", "y") for cell, net in blocks.NODES[node]]
    sizes = nets.mim_sizes(loads)

    # The whole filter and the loop block take longest, so they run side by
    # side, and the short benches follow one at a time.
    whole = spice.start(folder / "ac", whole_filter_deck(header, netlist)) if compare else None
    circuit = blocks.start_block("loop", folder / "loop", header, netlist)
    try:
        transistors = spice.finish(whole, AC_FIGURES) if compare else None
        tuning = spice.finish(blocks.start_block("tuning", folder / "tuning", header, netlist), blocks.TUNING)
        names = blocks.UNITS + [f"cmim{index}" for index in range(len(sizes))]
        units = spice.finish(blocks.start_units(folder / "units", header, netlist, tuning, sizes), names)
        noise = spice.finish(blocks.start_block("flicker", folder / "flicker", header, netlist), blocks.FLICKER)
        mim = {size: units[f"cmim{index}"] for index, size in enumerate(sizes)}
        parameters, cap = blocks.parameters(cells, tuning, units, mim, noise)
        spice.finish(circuit, [])
        loop = loops.from_folder(folder / "loop", parameters.damping)
    finally:
        for process in (whole, circuit):
            if process is not None and process.poll() is None:
                process.kill()
                process.wait()
    return parameters, cap, loop, transistors


def figures(parameters, loop):
    model = Biquad(parameters, loop)
    return {
        "model_f3db_khz":    model.f3db() / 1e3,
        "model_gain_dc_db":  20 * math.log10(model.gain_dc()),
        "model_peak_db":     model.peaking_db(),
        "model_f0_khz":      model.f0() / 1e3,
        "model_q":           model.q(),
        "model_noise_na":    model.noise_rms() * 1e9,
        "flicker_corner_hz": parameters.flicker_hz,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench", description=__doc__)
    parser.add_argument("--parameters", action="store_true", help="print the fitted parameters too")
    args = parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        parameters, cap, loop, transistors = evaluate(header, netlist, folder)
        result = figures(parameters, loop)
    except ModelError as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1
    result["ac_f3db_khz"] = transistors["f3db_khz"]
    result["ac_gain_dc_db"] = transistors["gain_dc_db"]
    result["f3db_err_pct"] = 100 * (result["model_f3db_khz"] / transistors["f3db_khz"] - 1)
    if args.parameters:
        for name, value in vars(parameters).items():
            print(f"param_{name} = {value:.6g}")
        for name, value in cap.items():
            print(f"cap_{name}_pf = {value * 1e12:.6g}")
        for name, value in vars(loop).items():
            print(f"loop_{name} = {value:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
