# =============================================================================
# test_model.py  known answers of the filter model and its readers
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model import blocks
from model import loop as loops
from model import netlist as nets
from model import spice
from model.biquad import Biquad, Parameters

CASES = Path(__file__).parent / "cases"

# Ideal junctions and currents: tau = C nVT / I = 1/(2 pi 100 kHz)
NVT = 0.026
TUNE = 1e-6
CAP = TUNE / (2 * math.pi * 100e3 * NVT)


def ideal(**changes):
    values = dict(tune_a=TUNE, bias_a=6e-6, damping=math.sqrt(2), nvt_v=NVT,
                  cap_x_f=CAP, cap_y_f=CAP, beta_state=1e12, beta_bias=1e12, early_v=1e12)
    values.update(changes)
    return Biquad(Parameters(**values))


# -----------------------------------------------------------------------------
# Equations
# -----------------------------------------------------------------------------

def test_butterworth():
    model = ideal()
    assert model.f0() == pytest.approx(100e3, rel=1e-9)
    assert model.q() == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert model.f3db() == pytest.approx(100e3, rel=1e-6)
    assert model.peaking_db() == pytest.approx(0, abs=1e-9)
    assert model.gain_dc() == pytest.approx(1, rel=1e-9)


def test_changed_q():
    model = ideal(damping=1.0)
    assert model.q() == pytest.approx(1.0, rel=1e-9)
    assert model.peaking_db() == pytest.approx(1.249, abs=1e-3)
    # f-3dB of Q = 1 is 1.272 f0
    assert model.f3db() == pytest.approx(127.2e3, rel=1e-3)


def test_capacitors_doubled():
    model = ideal(cap_x_f=2 * CAP, cap_y_f=2 * CAP)
    assert model.f3db() == pytest.approx(50e3, rel=1e-6)


def test_capacitor_spread_moves_q_in_both_orders():
    high = ideal(cap_x_f=CAP, cap_y_f=1.2 * CAP)
    low = ideal(cap_x_f=1.2 * CAP, cap_y_f=CAP)
    assert high.f0() == pytest.approx(low.f0(), rel=1e-9)
    assert high.q() > 1 / math.sqrt(2) > low.q()


def test_finite_beta_loses_gain():
    # loss at x of 4 k X/(beta I), DC gain 1/(1 + loss_x k)
    model = ideal(beta_state=500)
    loss = 4 * math.sqrt(2) * 6e-6 / (500 * TUNE)
    assert model.gain_dc() == pytest.approx(1 / (1 + loss * math.sqrt(2)), rel=1e-6)


def test_lag_in_the_loop_raises_peaking_and_outside_does_not():
    inside = ideal(tau_replica_s=100e-9)
    outside = ideal(tau_output_s=100e-9)
    assert inside.peaking_db() > 0.02
    assert outside.peaking_db() == pytest.approx(0, abs=1e-9)
    assert outside.f3db() < 100e3


def test_step_settles_to_dc_gain_with_butterworth_overshoot():
    model = ideal()
    time = np.linspace(0, 50e-6, 20001)
    step = model.step(time)
    assert step[0] == pytest.approx(0, abs=1e-9)
    assert step[-1] == pytest.approx(1, rel=1e-6)
    assert step.max() == pytest.approx(1.0432, abs=1e-3)


def test_noise_of_one_branch_set():
    # every branch is shot noise, so the noise grows as the root of q
    model = ideal()
    assert 0 < model.noise_rms() < 1e-6
    assert model.noise_rms(1e3, 1e6) > model.noise_rms(1e3, 1e5)


@pytest.mark.parametrize("name, value", [
    ("cap_x_f", 0.0), ("tune_a", -1e-6), ("damping", float("nan")),
    ("beta_state", "500"), ("tau_input_s", -1e-9),
])
def test_bad_parameter_fails(name, value):
    values = dict(tune_a=TUNE, bias_a=6e-6, damping=1.4, nvt_v=NVT, cap_x_f=CAP,
                  cap_y_f=CAP, beta_state=500, beta_bias=500, early_v=100)
    values[name] = value
    with pytest.raises(ModelError):
        Parameters(**values)


def test_missing_and_unknown_parameters_fail():
    with pytest.raises(ModelError, match="missing"):
        Parameters.from_dict({"tune_a": TUNE})
    values = dict(tune_a=TUNE, bias_a=6e-6, damping=1.4, nvt_v=NVT, cap_x_f=CAP,
                  cap_y_f=CAP, beta_state=500, beta_bias=500, early_v=100, gain=2)
    with pytest.raises(ModelError, match="unknown"):
        Parameters.from_dict(values)


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def test_figures_read():
    figures = spice.parse_file(CASES / "model_figures.log", ["tune_copy_ua", "damp_ua"])
    assert figures["damp_ua"] / figures["tune_copy_ua"] == pytest.approx(1.5439, rel=1e-4)


def test_missing_file_fails():
    with pytest.raises(ModelError, match="no such file"):
        spice.parse_file(CASES / "absent.log", ["tune_copy_ua"])


@pytest.mark.parametrize("name", ["tune_sink_ua", "damp_ua", "bias_x_ua"])
def test_garbled_or_missing_figure_fails(name):
    with pytest.raises(ModelError):
        spice.parse_file(CASES / "model_garbled.log", [name])


# -----------------------------------------------------------------------------
# Node capacitance
# -----------------------------------------------------------------------------

def test_node_load():
    cells = nets.read_subcircuits((CASES / "model_cells.spice").read_text())
    load = nets.node_load(cells, "cellone", "a")
    assert load.fixed_f == pytest.approx(6e-15)
    assert load.mim == {("10u", "10u"): 2}
    assert dict(load.units) == {"base": 32, "diode": 1, "emitter": 1}


def test_unknown_cell_or_node_fails():
    cells = nets.read_subcircuits((CASES / "model_cells.spice").read_text())
    with pytest.raises(ModelError):
        nets.node_load(cells, "cellthree", "a")
    with pytest.raises(ModelError):
        nets.node_load(cells, "cellone", "z")


@pytest.mark.parametrize("token, value", [("3f", 3e-15), ("1.5p", 1.5e-12), ("2meg", 2e6), ("7e-15", 7e-15)])
def test_spice_numbers(token, value):
    assert nets.number(token) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ModelError):
        nets.number("3ff")


def test_coupling_between_halves_counts_twice():
    cells = nets.read_subcircuits((CASES / "model_cells.spice").read_text())
    assert nets.node_load(cells, "celltwo", "ap").fixed_f == pytest.approx(4e-15)


# -----------------------------------------------------------------------------
# Loop admittances
# -----------------------------------------------------------------------------

SINK = TUNE / (math.sqrt(2) * NVT)
SOURCE = math.sqrt(2) * TUNE / NVT


def write_loop(folder, cap_x=CAP, cap_y=CAP, loss_x=2e-6, loss_y=1e-6, curve=2e-19,
               delay_replica=70e-9, delay_shift_y=40e-9, freq=None):
    freq = np.logspace(3, 7, 81) if freq is None else freq
    s = 2j * np.pi * freq
    vectors = {
        "loopx.dat": {"yxx": loss_x + s * cap_x + curve * s**2,
                      "yyx": -SOURCE * np.exp(-s * delay_replica)},
        "loopy.dat": {"yyy": SOURCE + loss_y + s * cap_y,
                      "yxy": SINK * np.exp(-s * delay_shift_y)},
    }
    for name, columns in vectors.items():
        header = ["frequency"] + [vector for vector in columns for _ in range(2)]
        lines = [" ".join(header)]
        for index, value in enumerate(freq):
            row = [f"{value:.10e}"]
            for values in columns.values():
                row += [f"{values[index].real:.10e}", f"{values[index].imag:.10e}"]
            lines.append(" ".join(row))
        (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def test_loop_fit_known_answer(tmp_path):
    fit = loops.from_folder(write_loop(tmp_path), math.sqrt(2))
    assert fit.tau_x_s == pytest.approx(CAP / (math.sqrt(2) * SINK), rel=1e-3)
    assert fit.tau_y_s == pytest.approx(math.sqrt(2) * CAP / SOURCE, rel=1e-3)
    assert fit.loss_x == pytest.approx(2e-6 / (math.sqrt(2) * SINK), rel=1e-3)
    assert fit.loss_y == pytest.approx(math.sqrt(2) * 1e-6 / SOURCE, rel=1e-2)
    assert fit.curve_x_s2 == pytest.approx(2e-19 / (math.sqrt(2) * SINK), rel=2e-2)
    assert fit.delay_replica_s == pytest.approx(70e-9, rel=1e-3)
    assert fit.delay_shift_y_s == pytest.approx(40e-9, rel=1e-3)
    assert fit.fit_hz == pytest.approx(100e3, rel=1e-3)


def test_loop_delays_in_both_orders(tmp_path):
    fit = loops.from_folder(write_loop(tmp_path, delay_replica=40e-9, delay_shift_y=70e-9), math.sqrt(2))
    assert fit.delay_replica_s == pytest.approx(40e-9, rel=1e-3)
    assert fit.delay_shift_y_s == pytest.approx(70e-9, rel=1e-3)


def test_loop_ideal_is_butterworth_and_doubled_capacitance_halves_f3db(tmp_path):
    plain = dict(loss_x=0.0, loss_y=0.0, curve=0.0, delay_replica=0.0, delay_shift_y=0.0)
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    one = loops.from_folder(write_loop(tmp_path / "one", **plain), math.sqrt(2))
    two = loops.from_folder(write_loop(tmp_path / "two", cap_x=2 * CAP, cap_y=2 * CAP, **plain), math.sqrt(2))
    model = ideal()
    # the fit reads between the sweep's points, within 1e-3 on this grid
    assert Biquad(model.p, one).f3db() == pytest.approx(100e3, rel=1e-3)
    assert Biquad(model.p, one).q() == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert Biquad(model.p, two).f3db() == pytest.approx(50e3, rel=1e-3)


def test_loop_delay_raises_q_and_f3db(tmp_path):
    (tmp_path / "none").mkdir()
    (tmp_path / "some").mkdir()
    none = loops.from_folder(write_loop(tmp_path / "none", delay_replica=0.0, delay_shift_y=0.0), math.sqrt(2))
    some = loops.from_folder(write_loop(tmp_path / "some"), math.sqrt(2))
    model = ideal()
    assert Biquad(model.p, some).q() > Biquad(model.p, none).q() + 0.02
    assert Biquad(model.p, some).f3db() > Biquad(model.p, none).f3db()


def test_loop_missing_file_fails(tmp_path):
    write_loop(tmp_path)
    (tmp_path / "loopy.dat").unlink()
    with pytest.raises(ModelError, match="no such file"):
        loops.from_folder(tmp_path, math.sqrt(2))


def test_loop_garbled_file_fails(tmp_path):
    write_loop(tmp_path)
    path = tmp_path / "loopx.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        loops.from_folder(tmp_path, math.sqrt(2))


def test_loop_missing_vector_fails(tmp_path):
    write_loop(tmp_path)
    path = tmp_path / "loopy.dat"
    path.write_text(path.read_text().replace("yxy", "yzz"))
    with pytest.raises(ModelError, match="no vector"):
        loops.from_folder(tmp_path, math.sqrt(2))


def test_loop_sign_or_sweep_wrong_fails(tmp_path):
    (tmp_path / "sign").mkdir()
    write_loop(tmp_path / "sign")
    path = tmp_path / "sign" / "loopx.dat"
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[3] = words[3].lstrip("-")
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="transconductance"):
        loops.from_folder(tmp_path / "sign", math.sqrt(2))

    (tmp_path / "sweep").mkdir()
    write_loop(tmp_path / "sweep")
    other = tmp_path / "other"
    other.mkdir()
    write_loop(other, freq=np.logspace(3, 7, 41))
    (tmp_path / "sweep" / "loopy.dat").write_text((other / "loopy.dat").read_text())
    with pytest.raises(ModelError, match="different frequencies"):
        loops.from_folder(tmp_path / "sweep", math.sqrt(2))


# -----------------------------------------------------------------------------
# Flicker corner
# -----------------------------------------------------------------------------

def flicker_noise(corner, tune, white=1e-25):
    # a 1/f density that meets 2 q I at the corner, over a white floor
    coefficient = corner * 2 * 1.602176634e-19 * tune
    return {"low_hz": 10.0, "high_hz": 1e6, "low_a2": coefficient / 10 + white,
            "high_a2": coefficient / 1e6 + white}


def test_flicker_corner_known_answer():
    corner = blocks.flicker_corner(flicker_noise(10e3, 2.5e-6), 2.5e-6)
    assert corner == pytest.approx(10e3, rel=1e-4)
    # the same density over twice the current is half the corner
    assert blocks.flicker_corner(flicker_noise(10e3, 2.5e-6), 5e-6) == pytest.approx(5e3, rel=1e-4)


def test_flicker_corner_without_excess_or_sweep_fails():
    flat = flicker_noise(10e3, 2.5e-6)
    flat["low_a2"] = flat["high_a2"]
    with pytest.raises(ModelError, match="no 1/f"):
        blocks.flicker_corner(flat, 2.5e-6)
    reversed_sweep = flicker_noise(10e3, 2.5e-6)
    reversed_sweep["low_hz"] = 2e6
    with pytest.raises(ModelError, match="swept"):
        blocks.flicker_corner(reversed_sweep, 2.5e-6)


def test_flicker_corner_raises_the_model_noise():
    assert ideal(flicker_hz=10e3).noise_rms() > ideal().noise_rms()


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

def test_header_takes_the_code(tmp_path):
    from model import sweep
    given = tmp_path / "given.spice"
    given.write_text(".temp 27\n.param code=12.0\n")
    assert ".param code=7\n" in sweep.header_at(given, 7, tmp_path).read_text()
    given.write_text(".temp 27\n")
    assert sweep.header_at(given, 3, tmp_path).read_text().endswith(".param code=3\n")
    given.write_text(".param code=1\n.param code=2\n")
    with pytest.raises(ModelError):
        sweep.header_at(given, 3, tmp_path)


def test_record_keeps_failed_codes(tmp_path):
    import json
    from model import sweep
    good = {"corner": "tt", "code": 12, "tune_ua": 2.5, "damping": 1.54, "model_f3db_khz": 450.0,
            "model_gain_dc_db": -0.3, "model_peak_db": 0.0, "model_q": 0.62, "model_noise_na": 7.5}
    path = tmp_path / "tt.json"
    path.write_text(json.dumps([good, {"corner": "tt", "code": 13, "failed": "ngspice exited with status 1"}]))
    text = sweep.collect([path])
    assert text.startswith("<!-- generated by")
    assert "| 13 | failed: ngspice exited with status 1" in text
    assert "| 12 | 2.500 | 1.540 | 450.0 | +0.0 |" in text
    assert sweep.table([path]) == "corner,code,f3db_khz\ntt,12,450\n"
