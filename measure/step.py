# =============================================================================
# step.py  f0 and Q from a low-pass step response
# =============================================================================

import sys

import numpy as np

from measure import MeasureError, Parser, positive, run, wrdata

SETTLED_PART = 0.1

# A run often stops right at the next square-wave edge, and the midpoint of
# a sampled ramp lands up to half a rise time late, so the last half-period
# counts as whole when it reaches 98 % of its expected length.
WHOLE_PART = 0.98

# The samples around the edge must lie within 0.2 % of the time to peak,
# so that the edge is placed within 0.1 % of it. A record linearized to
# 50 ns read the time to peak 21 ns short.
EDGE_PART = 2e-3


def edges(time, square):
    low, high = square.min(), square.max()
    if not high > low:
        raise MeasureError("square-wave vector is constant")
    level = (low + high) / 2
    above = square > level
    crossings = np.flatnonzero(above[1:] != above[:-1])
    start, stop = time[crossings], time[crossings + 1]
    before, after = square[crossings], square[crossings + 1]
    times = start + (level - before) * (stop - start) / (after - before)
    directions = np.where(above[crossings + 1], 1, -1)
    return times, directions, stop - start


def half_period(times, time_end, window=None):
    # Without the tester's half period, the spacing of the last edges gives
    # it. With it, a tester that stops its clock after the step needs only
    # that one edge.
    if window is None:
        if times.size < 2:
            raise MeasureError("fewer than two square-wave edges")
        window = times[-2] - times[-3] if times.size >= 3 else times[-1] - times[-2]
    if time_end - times[-1] >= WHOLE_PART * window:
        return times.size - 1, min(times[-1] + window, time_end)
    if times.size < 2:
        raise MeasureError("record ends before a whole half period after the only edge")
    return times.size - 2, times[-1]


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def vertex(time, values, index, sense):
    if index == 0 or index == time.size - 1:
        return time[index], values[index]
    t = time[index - 1:index + 2]
    y = values[index - 1:index + 2]
    curve, slope, level = np.polyfit(t - t[1], y, 2)
    if curve * sense >= 0:
        return t[1], y[1]
    offset = np.clip(-slope / (2 * curve), t[0] - t[1], t[2] - t[1])
    return t[1] + offset, level + slope * offset + curve * offset**2


def measure(time, response, square, istep, rpath, window=None):
    times, directions, spans = edges(time, square)
    chosen, stop = half_period(times, time[-1], window)
    edge, direction = times[chosen], directions[chosen]
    length = stop - edge
    if edge - SETTLED_PART * length < time[0]:
        raise MeasureError("no settled level before the edge")

    # settled levels
    before = window_mean(time, response, edge - SETTLED_PART * length, edge)
    after = window_mean(time, response, stop - SETTLED_PART * length, stop)
    size = after - before
    gain = size / (-rpath * istep * direction)
    if not gain > 0:
        raise MeasureError(f"settled gain {gain:.6g} is not positive (check response polarity)")

    # overshoot peak
    sense = 1 if size > 0 else -1
    span = np.flatnonzero((time > edge) & (time <= stop))
    if span.size < 3:
        raise MeasureError("too few samples after the edge")
    peak_index = span[np.argmax(sense * response[span])]
    peak_time, peak = vertex(time, response, peak_index, sense)
    if peak_time >= stop - SETTLED_PART * length:
        raise MeasureError("step response has no overshoot peak before it settles")
    overshoot = (peak - after) / size
    if not overshoot > 0:
        raise MeasureError("step response has no overshoot")
    if not overshoot < 1:
        raise MeasureError(f"overshoot {100 * overshoot:.6g} % leaves no damping")

    # second-order reading
    peak_delay = peak_time - edge
    if spans[chosen] > EDGE_PART * peak_delay:
        raise MeasureError(f"square-wave edge not resolved: samples {spans[chosen] * 1e9:.3g} ns "
                           f"apart around it against a time to peak of {peak_delay * 1e9:.4g} ns")
    decay = np.log(overshoot)
    zeta = -decay / np.sqrt(np.pi**2 + decay**2)
    f0 = np.pi / peak_delay / np.sqrt(1 - zeta**2) / (2 * np.pi)
    return {
        "step_gain_db":  20 * np.log10(gain),
        "f0_step_khz":   f0 / 1e3,
        "q_step":        1 / (2 * zeta),
        "tp_us":         peak_delay * 1e6,
        "overshoot_pct": 100 * overshoot,
    }


def load(path, response="vd", square="sq"):
    data = wrdata.read(path, require=["time", response, square], repeats=True)
    return data["time"], data[response], data[square]


def add_options(parser):
    parser.add_argument("--istep", type=positive, required=True,
                        help="input current step in A")
    parser.add_argument("--rpath", type=positive, required=True,
                        help="transresistance of the response path in ohm")
    parser.add_argument("--response", default="vd", help="response vector")
    parser.add_argument("--square", default="sq", help="square-wave vector")
    parser.add_argument("--half-period", type=positive, default=None,
                        help="the tester's half period of the square wave in s")


def compute(args):
    signals = load(args.path, args.response, args.square)
    return measure(*signals, args.istep, args.rpath, args.half_period)


def main(argv=None):
    parser = Parser(prog="measure.step", description="second-order reading of a step response")
    parser.add_argument("path", help="wrdata file of a transient")
    add_options(parser)
    return run(parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
