# =============================================================================
# acfit.py  AC gain, peaking, f-3dB and second-order fit
# =============================================================================

import sys

import numpy as np

from measure import MeasureError, Parser, run, wrdata

HALF_POWER_DB = 10 * np.log10(2)


def decibels(h):
    return 20 * np.log10(np.maximum(np.abs(h), 1e-300))


def levels(freq, h):
    if abs(h[0]) == 0:
        raise MeasureError("response is zero at the lowest frequency")
    db = decibels(h)
    gain_dc_db = db[0]
    peak_db = max(db.max() - gain_dc_db, 0.0)

    # f-3dB
    below = np.flatnonzero(db <= gain_dc_db - HALF_POWER_DB)
    if below.size == 0:
        raise MeasureError("response never falls 3 dB below its DC value")
    upper = below[0]
    lower = upper - 1
    x = np.log10(freq[[lower, upper]])
    y = db[[lower, upper]]
    target = gain_dc_db - HALF_POWER_DB
    f3db = 10 ** (x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    return gain_dc_db, peak_db, f3db


def lowpass(freq, gain, f0, q):
    x = freq / f0
    return gain / (1 - x**2 + 1j * x / q)


def fit(freq, h, f0, q=0.7):
    if freq.size < 4:
        raise MeasureError(f"only {freq.size} points to fit three parameters")
    sign = 1.0 if h[0].real >= 0 else -1.0
    data = sign * h

    def residual(params):
        gain, f0, q = np.exp(params)
        error = np.log(data / lowpass(freq, gain, f0, q))
        return np.concatenate([error.real, error.imag])

    def jacobian(params):
        _, f0, q = np.exp(params)
        x = freq / f0
        denominator = 1 - x**2 + 1j * x / q
        columns = [
            -np.ones_like(freq, dtype=complex),
            (2 * x**2 - 1j * x / q) / denominator,
            -1j * x / (q * denominator),
        ]
        matrix = np.stack(columns, axis=1)
        return np.concatenate([matrix.real, matrix.imag])

    # Gauss-Newton on log gain, log f0 and log Q
    params = np.log([abs(data[0]), f0, q])
    cost = np.sum(residual(params) ** 2)
    for _ in range(100):
        step = np.linalg.lstsq(jacobian(params), -residual(params), rcond=None)[0]
        scale = 1.0
        while scale > 1e-9:
            trial = params + scale * step
            trial_cost = np.sum(residual(trial) ** 2)
            if trial_cost <= cost:
                break
            scale /= 2
        else:
            break
        params, cost = trial, trial_cost
        if np.max(np.abs(scale * step)) < 1e-12:
            break
    gain, f0, q = np.exp(params)
    if not np.all(np.isfinite([gain, f0, q])):
        raise MeasureError("second-order fit did not converge")
    return sign * gain, f0, q


def measure(freq, h):
    if not np.iscomplexobj(h):
        raise MeasureError("transfer vector is real; the fit needs magnitude and phase")
    gain_dc_db, peak_db, f3db = levels(freq, h)
    band = freq <= 3 * f3db
    _, f0, q = fit(freq[band], h[band], f3db)
    return {
        "gain_dc_db": gain_dc_db,
        "peak_db":    peak_db,
        "f3db_khz":   f3db / 1e3,
        "f0_fit_khz": f0 / 1e3,
        "q_fit":      q,
    }


def load(path, vector="h"):
    data = wrdata.read(path, require=["frequency", vector])
    return data["frequency"], data[vector]


def compute(args):
    if args.ratio:
        if args.path:
            raise MeasureError("give either one AC file or --ratio HIGH LOW")
        high = levels(*load(args.ratio[0], args.vector))[2]
        low = levels(*load(args.ratio[1], args.vector))[2]
        return {"f3db_ratio": high / low}
    if not args.path:
        raise MeasureError("no AC file given")
    return measure(*load(args.path, args.vector))


def main(argv=None):
    parser = Parser(prog="measure.acfit", description="AC figures of a low-pass response")
    parser.add_argument("path", nargs="?", help="wrdata file of an AC sweep")
    parser.add_argument("--vector", default="h", help="complex transfer vector")
    parser.add_argument("--ratio", nargs=2, metavar=("HIGH", "LOW"),
                        help="print f-3dB of HIGH over f-3dB of LOW")
    return run(parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
