# =============================================================================
# lagfit.py  biquad fit with one real pole and a delay
# =============================================================================

import sys

import numpy as np

from measure import MeasureError, Parser, acfit, run

# Fit bands, up to these multiples of f-3dB
BANDS     = (2, 3, 4)
REPORTED  = 3

# Refusal limits
DRIFT_MAX = 0.005
RMS_MAX   = 0.01

PARAMETERS = 5


def response(freq, gain, f0, q, pole, delay):
    s = 2j * np.pi * freq
    return acfit.lowpass(freq, gain, f0, q) / (1 + s * pole) * np.exp(-s * delay)


def wrapped(error):
    return error.real + 1j * ((error.imag + np.pi) % (2 * np.pi) - np.pi)


def fit(freq, h, f0, q=0.7):
    if freq.size < 2 * PARAMETERS:
        raise MeasureError(f"only {freq.size} points to fit {PARAMETERS} parameters")
    sign = 1.0 if h[0].real >= 0 else -1.0
    log_data = np.log(sign * h)

    # The lags are fitted as products with omega of the starting f0, so that
    # every column of the Jacobian has a similar size.
    omega = 2 * np.pi * f0
    s = 2j * np.pi * freq / omega

    def residual(params):
        log_gain, log_f0, log_q, pole, delay = params
        x = freq / np.exp(log_f0)
        q = np.exp(log_q)
        denominator = 1 - x**2 + 1j * x / q
        lag = 1 + s * pole
        error = wrapped(log_data - (log_gain - np.log(denominator) - np.log(lag) - s * delay))
        columns = [
            -np.ones_like(s),
            (2 * x**2 - 1j * x / q) / denominator,
            -1j * x / (q * denominator),
            s / lag,
            s,
        ]
        matrix = np.stack(columns, axis=1)
        return (np.concatenate([error.real, error.imag]),
                np.concatenate([matrix.real, matrix.imag]))

    # Levenberg-Marquardt
    params = np.array([np.log(abs(h[0])), np.log(f0), np.log(q), 0.0, 0.0])
    error, matrix = residual(params)
    cost = error @ error
    damping = 1e-3
    for _ in range(500):
        normal = matrix.T @ matrix
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -matrix.T @ error)
        trial = params + step
        trial_error, trial_matrix = residual(trial)
        trial_cost = trial_error @ trial_error
        if trial_cost < cost:
            params, error, matrix, cost = trial, trial_error, trial_matrix, trial_cost
            damping = max(damping / 10, 1e-12)
            if np.max(np.abs(step)) < 1e-12:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break

    log_gain, log_f0, log_q, pole, delay = params
    values = np.array([sign * np.exp(log_gain), np.exp(log_f0), np.exp(log_q),
                       pole / omega, delay / omega])
    if not np.all(np.isfinite(values)):
        raise MeasureError("fit with pole and delay did not converge")
    rms = np.sqrt(cost / freq.size)
    return (*values, rms)


def measure(freq, h):
    if not np.iscomplexobj(h):
        raise MeasureError("transfer vector is real; the fit needs magnitude and phase")
    f3db = acfit.levels(freq, h)[2]
    if freq[-1] < max(BANDS) * f3db:
        raise MeasureError(f"sweep ends at {freq[-1]:.4g} Hz, below {max(BANDS)} times "
                           f"f-3dB ({f3db:.4g} Hz)")

    fits = {}
    for multiple in BANDS:
        band = freq <= multiple * f3db
        fits[multiple] = fit(freq[band], h[band], f3db)
    gain, f0, q, pole, delay, rms = fits[REPORTED]

    # refusals
    drift = (fits[max(BANDS)][1] - fits[min(BANDS)][1]) / f0
    if not abs(drift) <= DRIFT_MAX:
        raise MeasureError(f"fitted f0 moves {100 * drift:+.3g} % from the band up to "
                           f"{min(BANDS)} to the band up to {max(BANDS)} times f-3dB")
    if not rms <= RMS_MAX:
        raise MeasureError(f"fit leaves an rms log error of {rms:.3g}")

    return {
        "gain_fit_db":  20 * np.log10(abs(gain)),
        "f0_fit_khz":   f0 / 1e3,
        "q_fit":        q,
        "pole_ns":      pole * 1e9,
        "delay_ns":     delay * 1e9,
        "fit_rms":      rms,
        "f0_drift_pct": 100 * drift,
    }


def compute(args):
    return measure(*acfit.load(args.path, args.vector))


def main(argv=None):
    parser = Parser(prog="measure.lagfit",
                    description="biquad fit with one real pole and a delay")
    parser.add_argument("path", help="wrdata file of an AC sweep")
    parser.add_argument("--vector", default="h", help="complex transfer vector")
    return run(parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
