# =============================================================================
# biquad.py  log-domain state-variable biquad with its circuit losses
# =============================================================================

import math
from dataclasses import dataclass, fields

import numpy as np

from model import ModelError

CHARGE = 1.602176634e-19
HALF_POWER_DB = 10 * math.log10(2)


@dataclass
class Parameters:
    tune_a:        float   # I, tuning current of the code
    bias_a:        float   # X, class-A bias of a half
    damping:       float   # k = I_EQ / I_LQ
    nvt_v:         float   # nF VT of the array junctions
    cap_x_f:       float   # state capacitance at x
    cap_y_f:       float   # state capacitance at y
    beta_state:    float   # readout beta at k X per unit
    beta_bias:     float   # output array beta at X per unit
    early_v:       float   # Early voltage of the state-node collectors
    tau_input_s:   float = 0.0   # input node, outside the loop
    tau_shift_u_s: float = 0.0   # u level shift into the INT1 source
    tau_shift_y_s: float = 0.0   # y level shift and follower into the INT1 sink
    tau_replica_s: float = 0.0   # x replica and level shift into the INT2 source
    tau_output_s:  float = 0.0   # output collector node and bench load
    flicker_hz:    float = 0.0   # 1/f corner of the DAC copies

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ModelError(f"parameter {field.name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not finite: {value!r}")
            if field.name.startswith(("tau_", "flicker")):
                if value < 0:
                    raise ModelError(f"parameter {field.name} is negative: {value!r}")
            elif not value > 0:
                raise ModelError(f"parameter {field.name} must be positive: {value!r}")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        required = [field.name for field in fields(cls) if not field.name.startswith(("tau_", "flicker"))]
        absent = [name for name in required if name not in values]
        if absent:
            raise ModelError(f"missing parameters: {', '.join(absent)}")
        return cls(**values)


def lag(s, tau):
    return 1 / (1 + s * tau)


def polynomial(*coefficients):
    return np.polynomial.Polynomial(coefficients)


class Biquad:
    def __init__(self, parameters, loop=None):
        self.p = parameters
        self.loop = loop
        p = parameters
        one = polynomial(1)
        if loop is None:
            self.tau_x = p.cap_x_f * p.nvt_v / p.tune_a
            self.tau_y = p.cap_y_f * p.nvt_v / p.tune_a

            # Loss at x: two readouts draw k X / beta, doubled because the base
            # current also unbalances the source against the sink at DC.
            state = p.damping * p.bias_a
            self.loss_x = 4 * state / (p.beta_state * p.tune_a) + p.nvt_v / (p.damping * p.early_v)

            # Loss at y: the output array's base current, and the damping sink's
            # collector conductance
            self.loss_y = 2 * p.bias_a / (p.beta_bias * p.tune_a) + p.damping * p.nvt_v / p.early_v

            curve = 0.0
            self.forward = (one, polynomial(1, p.tau_replica_s))
            self.feedback = (one, polynomial(1, p.tau_shift_y_s))
        else:
            self.tau_x, self.tau_y = loop.tau_x_s, loop.tau_y_s
            self.loss_x, self.loss_y = loop.loss_x, loop.loss_y
            curve = loop.curve_x_s2

            # The loop's lags hold their gain, so each is a delay, taken as a
            # first-order all-pass to keep the poles finite in number.
            self.forward = (polynomial(1, -loop.delay_replica_s / 2), polynomial(1, loop.delay_replica_s / 2))
            self.feedback = (polynomial(1, -loop.delay_shift_y_s / 2), polynomial(1, loop.delay_shift_y_s / 2))

        # state factors and the loop's denominator
        self.factor_x = polynomial(self.loss_x, self.tau_x, curve)
        self.factor_y = polynomial(p.damping + self.loss_y, self.tau_y)
        self.denominator = (self.factor_y * self.factor_x * self.forward[1] * self.feedback[1]
                            + self.forward[0] * self.feedback[0])
        self.outside = (polynomial(1, p.tau_input_s) * polynomial(1, p.tau_shift_u_s)
                        * polynomial(1, p.tau_output_s))

    # -------------------------------------------------------------------------
    # Transfer functions
    # -------------------------------------------------------------------------

    def _parts(self, s):
        p = self.p
        forward = self.forward[0](s) / self.forward[1](s)
        feedback = self.feedback[0](s) / self.feedback[1](s)
        denominator = self.factor_y(s) * self.factor_x(s) + forward * feedback
        outer = lag(s, p.tau_output_s)
        return forward, denominator, outer

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        p = self.p
        forward, denominator, outer = self._parts(s)
        return lag(s, p.tau_input_s) * lag(s, p.tau_shift_u_s) * forward * outer / denominator

    def noise_transfer(self, freq):
        # output per unit current injected at u, x and y and at the output
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        p = self.p
        forward, denominator, outer = self._parts(s)
        at_u = self.response(freq)
        at_x = forward * outer / denominator * (p.damping * p.bias_a / p.tune_a)
        at_y = self.factor_x(s) * outer / denominator * (p.bias_a / p.tune_a)
        return at_u, at_x, at_y, outer

    # -------------------------------------------------------------------------
    # Figures
    # -------------------------------------------------------------------------

    def gain_dc(self):
        return abs(self.response([0.0])[0])

    def poles(self):
        # the pair nearest the origin, which the path lags move from the
        # state equations' own
        roots = self.denominator.trim(tol=0).roots()
        pair = sorted((root for root in roots if root.imag > 0), key=abs)
        if not pair:
            raise ModelError("the loop has no complex pole pair")
        return pair[0]

    def f0(self):
        return abs(self.poles()) / (2 * np.pi)

    def q(self):
        pole = self.poles()
        return abs(pole) / (-2 * pole.real)

    def f3db(self):
        target = self.gain_dc() / math.sqrt(2)
        freq = np.logspace(2, 9, 1401)
        magnitude = np.abs(self.response(freq))
        below = np.flatnonzero(magnitude <= target)
        if below.size == 0 or below[0] == 0:
            raise ModelError("response does not fall 3 dB inside 100 Hz to 1 GHz")
        low, high = freq[below[0] - 1], freq[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(self.response([middle])[0]) > target:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def peaking_db(self):
        freq = np.logspace(2, 9, 2801)
        magnitude = np.abs(self.response(freq))
        return max(20 * math.log10(magnitude.max() / self.gain_dc()), 0.0)

    def branches(self):
        # (node, DC current of the branch, weight into that node's injection)
        p = self.p
        tune, bias, k = p.tune_a, p.bias_a, p.damping
        state = k * bias
        return [
            ("u", bias, 1.0),                     # input diode
            ("u", bias, 1.0),                     # class-A source
            ("u", tune, 1.0),                     # u level shift
            ("u", tune, 1.0),                     # DAC sink at u
            ("x", tune / k, 1.0),                 # INT1 source
            ("x", tune / k, 1.0),                 # INT1 sink
            ("x", 2 * state / p.beta_state, 1.0), # readout base currents
            ("x", tune, 1 / k),                   # u level shift diode into the source
            ("x", tune, 1 / k),                   # y level shift diode into the sink
            ("x", state, tune / (k * state)),     # readout and follower into the sink
            ("y", k * tune, 1.0),                 # INT2 source
            ("y", k * tune, 1.0),                 # damping sink
            ("y", tune, 1.0),                     # y level shift
            ("y", tune, 1.0),                     # DAC sink at y
            ("y", bias / p.beta_bias, 1.0),       # output base current
            ("y", tune, k),                       # x level shift into the INT2 source
            ("y", state, tune / bias),            # replica of x into the INT2 source
            ("out", bias, 1.0),                   # output collector
        ]

    def noise_density(self, freq):
        # input-referred noise current density of one half, A^2/Hz
        freq = np.asarray(freq, dtype=float)
        at_u, at_x, at_y, at_out = self.noise_transfer(freq)
        gain = {"u": at_u, "x": at_x, "y": at_y, "out": at_out}
        tuned = {self.p.tune_a, self.p.tune_a / self.p.damping, self.p.damping * self.p.tune_a}
        output = np.zeros_like(freq)
        for node, current, weight in self.branches():
            density = 2 * CHARGE * current
            if current in tuned:
                density = density * (1 + self.p.flicker_hz / np.maximum(freq, 1e-30))
            output = output + density * weight**2 * np.abs(gain[node]) ** 2
        return output / self.gain_dc() ** 2

    def noise_rms(self, low=1e3, high=1e6, points=2001):
        # both halves add in power on the differential output, which carries
        # the differential input at unit gain
        freq = np.logspace(math.log10(low), math.log10(high), points)
        density = 2 * self.noise_density(freq)
        return math.sqrt(np.trapezoid(density, freq) if hasattr(np, "trapezoid") else np.trapz(density, freq))

    def step(self, time):
        # unit input step, by the poles of the transfer function
        numerator = self.forward[0] * self.feedback[1]
        denominator = (self.denominator * self.outside).trim(tol=0)
        poles = denominator.roots()
        derivative = denominator.deriv()
        time = np.asarray(time, dtype=float)
        output = np.full(time.shape, numerator(0) / denominator(0), dtype=complex)
        for pole in poles:
            residue = numerator(pole) / derivative(pole)
            output += residue / pole * np.exp(pole * time)
        return output.real
