# =============================================================================
# testmode.py  test-mode step reading against the AC response
# =============================================================================

import sys

from measure import Parser, acfit, lagfit, run, step


def reading(freq, h, time, response, square, istep, rpath, window=None):
    gain_dc_db = acfit.levels(freq, h)[0]
    ac = lagfit.measure(freq, h)
    tran = step.measure(time, response, square, istep, rpath, window)
    return {
        "step_gain_err_db": tran["step_gain_db"] - gain_dc_db,
        "f0_err_pct":       100 * (tran["f0_step_khz"] - ac["f0_fit_khz"]) / ac["f0_fit_khz"],
        "step_gain_db":     tran["step_gain_db"],
        "gain_dc_db":       gain_dc_db,
        "f0_step_khz":      tran["f0_step_khz"],
        "q_step":           tran["q_step"],
        "tp_us":            tran["tp_us"],
        "overshoot_pct":    tran["overshoot_pct"],
        **ac,
    }


def compute(args):
    return reading(*acfit.load(args.ac, args.vector),
                   *step.load(args.tran, args.response, args.square),
                   args.istep, args.rpath, args.half_period)


def main(argv=None):
    parser = Parser(prog="measure.testmode", description="test-mode step against AC figures")
    parser.add_argument("--ac", required=True, help="wrdata file of the AC sweep")
    parser.add_argument("--tran", required=True, help="wrdata file of the step transient")
    parser.add_argument("--vector", default="h", help="complex transfer vector")
    step.add_options(parser)
    return run(parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
