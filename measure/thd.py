# =============================================================================
# thd.py  passband gain and harmonic distortion of a tone
# =============================================================================

import sys

import numpy as np

from measure import MeasureError, Parser, positive, run, wrdata

HARMONICS = np.arange(2, 10)
MIN_POINTS = 64


def measure(time, output, source, freq, start):
    period = 1 / freq
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:.6g} s lies outside the run")
    periods = int(np.floor((time[-1] - start) / period + 1e-6))
    if periods < 2:
        raise MeasureError(f"only {periods} whole period(s) after {start:.6g} s")

    # uniform resampling
    stop = start + periods * period
    count = np.count_nonzero((time >= start) & (time <= stop))
    points = max(MIN_POINTS, int(2 ** np.ceil(np.log2(max(count / periods, 1)))))
    grid = start + np.arange(periods * points) * (period / points)
    output_bins = np.fft.rfft(np.interp(grid, time, output))
    source_bins = np.fft.rfft(np.interp(grid, time, source))

    # harmonics
    fundamental = abs(output_bins[periods])
    drive = abs(source_bins[periods])
    if drive == 0 or fundamental == 0:
        raise MeasureError("no tone at the given frequency")
    distortion = np.sum(np.abs(output_bins[HARMONICS * periods]) ** 2)
    if distortion == 0:
        raise MeasureError("output holds no harmonics at all")
    return {
        "gain_pass_db": 20 * np.log10(fundamental / drive),
        "thd_dbc":      10 * np.log10(distortion / fundamental**2),
    }


def compute(args):
    data = wrdata.read(args.path, require=["time", args.out, args.input])
    return measure(data["time"], data[args.out], data[args.input], args.freq, args.start)


def main(argv=None):
    parser = Parser(prog="measure.thd", description="gain and THD of a tone in a transient")
    parser.add_argument("path", help="wrdata file of a transient")
    parser.add_argument("--freq", type=positive, required=True, help="tone frequency in Hz")
    parser.add_argument("--from", dest="start", type=float, required=True,
                        help="start of the analysed stretch in s")
    parser.add_argument("--out", default="io", help="output vector")
    parser.add_argument("--in", dest="input", default="ii", help="input vector")
    return run(parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
