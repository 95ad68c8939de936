# =============================================================================
# __main__.py  make plots: bench runs, then the datasheet's PNGs
# =============================================================================

import argparse
import csv
import sys
from pathlib import Path

from plots import PlotError, data, figures, runs

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "virbiq.limits.toml"


def noise_input_na(run, root):
    table = run.folder(root) / "spec" / "values.csv"
    try:
        with open(table, newline="") as stream:
            for row in csv.DictReader(stream):
                if row.get("row") == "noise":
                    return float(row["value"])
    except (OSError, KeyError, TypeError, ValueError, csv.Error) as error:
        raise PlotError(f"{table}: cannot read the noise row ({error})") from None
    raise PlotError(f"{table}: no noise row")


def draw_ac(root, out, model_csv):
    responses = {code: data.ac_response(runs.AC_TT.data(root, code) / "ac.dat")
                 for code in runs.AC_TT.codes}
    figures.ac_response(responses, out / "virbiq_ac.png")


def draw_tuning(root, out, model_csv):
    curves = data.model_sweep(model_csv)
    points = {code: data.ac_response(runs.AC_TT.data(root, code) / "ac.dat")["f3db_khz"]
              for code in runs.AC_TT.codes}
    figures.tuning_law(curves, points, out / "virbiq_tuning.png")


def draw_noise(root, out, model_csv):
    freq, density = data.noise_spectrum(runs.NOISE_FAST.data(root, 12) / "noise.dat")
    figures.noise_spectrum(freq, density, data.integrated_rms(freq, density),
                           noise_input_na(runs.NOISE_FAST, root), out / "virbiq_noise.png")


def draw_step(root, out, model_csv):
    temperature = data.corner_temperature(LIMITS, runs.TESTMODE_TT.corner)
    record = data.step_record(runs.TESTMODE_TT.data(root), temperature)
    figures.test_step(record, out / "virbiq_step.png")


# plot, the runs that it reads
PLOTS = {
    "ac":     (draw_ac,     [runs.AC_TT]),
    "tuning": (draw_tuning, [runs.AC_TT]),
    "noise":  (draw_noise,  [runs.NOISE_FAST]),
    "step":   (draw_step,   [runs.TESTMODE_TT]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots", description="datasheet plots of virbiq")
    parser.add_argument("--runs", default="build/plots/run", help="folder of the bench runs")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--model-csv", default="build/model/sweep.csv",
                        help="model sweep with columns corner,code,f3db_khz")
    parser.add_argument("--jobs", type=int, default=runs.MAX_JOBS, help="signoff sim runs at once, at most 2")
    parser.add_argument("--rerun", action="store_true", help="run every bench again")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw these plots alone")
    args = parser.parse_args(argv)

    chosen = args.only or list(PLOTS)
    root, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # bench runs
    needed = list(dict.fromkeys(run for name in chosen for run in PLOTS[name][1]))
    failed_runs = runs.simulate_all(needed, root, ROOT, args.jobs, args.rerun)
    for message in failed_runs.values():
        print(f"plots: error: {message}", file=sys.stderr)

    # drawing
    failures = len(failed_runs)
    for name in chosen:
        draw, needs = PLOTS[name]
        if any(run in failed_runs for run in needs):
            print(f"plots: error: {name}: not drawn, its run failed", file=sys.stderr)
            failures += 1
            continue
        try:
            draw(root, out, args.model_csv)
        except (PlotError, OSError) as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failures += 1
            continue
        print(f"plots: {name} drawn")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
