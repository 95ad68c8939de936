# =============================================================================
# loop.py  state equations fitted to the loop's admittances
# =============================================================================

import math
from dataclasses import dataclass, fields

import numpy as np

from measure import MeasureError
from measure import wrdata
from model import ModelError

FILES = {"loopx.dat": ("yxx", "yyx"), "loopy.dat": ("yyy", "yxy")}


@dataclass
class LoopFit:
    tau_x_s:          float   # C_x over the sink's transconductance, in units of 1/k
    tau_y_s:          float   # C_y over the source's transconductance, times k
    loss_x:           float   # DC conductance at x, normalized as tau_x
    loss_y:           float   # DC conductance at y less the damping, normalized as tau_y
    curve_x_s2:       float   # s^2 term at x, the fall of its conductance with frequency
    delay_replica_s:  float   # x into the INT2 source
    delay_shift_y_s:  float   # y into the INT1 sink
    fit_hz:           float   # frequency of the fit

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"loop fit {field.name} is not a finite number: {value!r}")
        for name in ("tau_x_s", "tau_y_s", "fit_hz"):
            if not getattr(self, name) > 0:
                raise ModelError(f"loop fit {name} must be positive: {getattr(self, name)!r}")


def read(folder):
    data = {}
    for name, vectors in FILES.items():
        try:
            table = wrdata.read(f"{folder}/{name}", require=("frequency",) + vectors)
        except MeasureError as error:
            raise ModelError(str(error)) from None
        data[name] = table
    low, high = (data[name]["frequency"].real for name in FILES)
    if low.shape != high.shape or not np.allclose(low, high, rtol=1e-9):
        raise ModelError(f"{folder}: the two sweeps have different frequencies")
    admittance = {vector: data[name][vector] for name, vectors in FILES.items() for vector in vectors}
    for vector, values in admittance.items():
        if not np.iscomplexobj(values):
            raise ModelError(f"{folder}: vector {vector} is not complex")
    return low, admittance


def at(freq, values, target):
    # complex value at target, linear in log frequency between two points
    if not freq[0] <= target <= freq[-1]:
        raise ModelError(f"fit frequency {target:.4g} Hz lies outside the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return complex(np.interp(math.log(target), np.log(freq), values.real)
                   + 1j * np.interp(math.log(target), np.log(freq), values.imag))


def fit(freq, admittance, damping):
    # Each admittance is read at DC (the first point) and at f0, which is
    # found from the DC conductances and the low-frequency capacitances.
    if not damping > 0:
        raise ModelError(f"damping must be positive: {damping!r}")
    sink = admittance["yxy"][0].real
    source = -admittance["yyx"][0].real
    if not (sink > 0 and source > 0):
        raise ModelError(f"loop admittances give no positive transconductance: sink {sink:.4g} S, source {source:.4g} S")
    omega = 2 * math.pi * freq[0]
    cap_x = admittance["yxx"][0].imag / omega
    cap_y = admittance["yyy"][0].imag / omega
    if not (cap_x > 0 and cap_y > 0):
        raise ModelError(f"loop admittances give no positive state capacitance: {cap_x:.4g} F, {cap_y:.4g} F")
    estimate = math.sqrt(sink * source) / math.sqrt(cap_x * cap_y) / (2 * math.pi)

    yxx = at(freq, admittance["yxx"], estimate)
    yyy = at(freq, admittance["yyy"], estimate)
    yyx = at(freq, admittance["yyx"], estimate)
    yxy = at(freq, admittance["yxy"], estimate)
    omega = 2 * math.pi * estimate
    gxx = admittance["yxx"][0].real
    gyy = admittance["yyy"][0].real
    return LoopFit(
        tau_x_s=yxx.imag / omega / (damping * sink),
        tau_y_s=damping * yyy.imag / omega / source,
        loss_x=gxx / (damping * sink),
        loss_y=damping * gyy / source - damping,
        curve_x_s2=(gxx - yxx.real) / omega**2 / (damping * sink),
        delay_replica_s=-math.atan2((-yyx).imag, (-yyx).real) / omega,
        delay_shift_y_s=-math.atan2(yxy.imag, yxy.real) / omega,
        fit_hz=estimate,
    )


def from_folder(folder, damping):
    freq, admittance = read(folder)
    return fit(freq, admittance, damping)
