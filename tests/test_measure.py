# =============================================================================
# test_measure.py  known-answer and failure tests of the measurements
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, acfit, lagfit, step, testmode, thd, wrdata  # noqa: E402
from commands import command, figures  # noqa: E402

F0     = 480e3
Q_BW   = 1 / np.sqrt(2)
GAIN   = 0.95
RPATH  = 50e3
ISTEP  = 8e-6


# -----------------------------------------------------------------------------
# Signal builders
# -----------------------------------------------------------------------------

def write(path, names, columns):
    lines = [" " + "".join(name.ljust(16) for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_ac(path, freq, h):
    return write(path, ["frequency", "h", "h"], [freq, h.real, h.imag])


def lowpass_ac(f0=F0, q=Q_BW, gain=GAIN, points=20):
    freq = 10 ** np.arange(3, 7 + 1e-9, 1 / points)
    return freq, acfit.lowpass(freq, gain, f0, q)


def unit_step(t, f0, q):
    # complex root so that the same form covers an overdamped filter
    zeta = 1 / (2 * q)
    omega = 2 * np.pi * f0
    root = np.sqrt(1 - zeta**2 + 0j)
    ring = (np.cos(omega * root * t) + zeta / root * np.sin(omega * root * t)).real
    return np.where(t > 0, 1 - np.exp(-zeta * omega * np.maximum(t, 0)) * ring, 0.0)


def step_run(edges, f0s, stop, q=Q_BW, gain=GAIN, first=1, seed=1, time=None):
    # coarse, uneven steps with every 1 ns ramp sampled at its ends
    if time is None:
        rng = np.random.default_rng(seed)
        time = np.cumsum(np.r_[0, 40e-9 * (0.5 + rng.random(int(stop / 20e-9)))])
    ramps = np.concatenate([[edge - 0.5e-9, edge + 0.5e-9] for edge in edges])
    time = np.unique(np.r_[time[time < stop], ramps, stop])

    square = np.zeros_like(time)
    response = np.full_like(time, 0.3)
    direction = first
    for edge, f0 in zip(edges, f0s):
        square += direction * np.clip((time - edge) / 1e-9 + 0.5, 0, 1)
        response += -RPATH * ISTEP * direction * gain * unit_step(time - edge, f0, q)
        direction = -direction
    return time, response, square


def sine_run(harmonics, start, periods, freq=20e3, points=300, seed=2):
    period = 1 / freq
    rng = np.random.default_rng(seed)
    stop = start + periods * period
    steps = period / points * (0.5 + rng.random(int(stop * freq * points)))
    time = np.unique(np.r_[np.cumsum(steps), stop])
    time = time[time <= stop]
    phase = 2 * np.pi * freq * time
    source = 8e-6 * np.sin(phase)
    output = 1e-6 + sum(amplitude * np.sin(order * phase + 0.4 * order)
                        for order, amplitude in harmonics.items())

    # junk before the start and after the last whole period
    junk = (time < start - period / 50) | (time > start + np.floor(periods) * period + period / 50)
    output = output + np.where(junk, 3e-6 * np.sin(5 * phase), 0)
    return time, output, source


# -----------------------------------------------------------------------------
# wrdata reader
# -----------------------------------------------------------------------------

def test_read_ac_pairs_complex_columns(tmp_path):
    path = write(tmp_path / "ac.dat", ["frequency", "h", "h", "mag"],
                 [[1e3, 2e3], [0.5, 0.25], [-0.1, 0.2], [1.0, 2.0]])
    data = wrdata.read(path)
    assert list(data) == ["frequency", "h", "mag"]
    assert np.allclose(data["h"], [0.5 - 0.1j, 0.25 + 0.2j])
    assert not np.iscomplexobj(data["mag"])


def test_read_tran_real_columns(tmp_path):
    path = write(tmp_path / "tran.dat", ["time", "vd", "sq"], [[0, 1e-9], [1, 2], [3, 4]])
    data = wrdata.read(path)
    assert np.array_equal(data["time"], [0, 1e-9]) and np.array_equal(data["sq"], [3, 4])


def test_read_real_ngspice_file():
    data = wrdata.read(CASES / "rlc_ac.dat", require=["h"])
    assert data["frequency"].size == 41
    assert np.iscomplexobj(data["h"]) and np.iscomplexobj(data["v(in)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time  vd\n", "without data"),
    (" time  vd\n 0 1\n 1 2 3\n", "fields"),
    (" time  vd\n 0 1\n 1 x2\n", "not a number"),
    (" time  vd\n 0 1\n 1 1_0\n", "not a number"),
    (" time  vd\n 0 nan\n", "not finite"),
    (" time  vd\n 0 -inf\n", "not finite"),
    (" time  vd\n 0 1\n 2 1\n 1 1\n", "does not increase"),
    (" time  vd\n 0 1\n 0 1\n", "does not increase"),
    (" 0 1\n 1 2\n", "wr_vecnames"),
    (" time  vd  vd\n 0 1 2\n", "twice"),
])
def test_read_rejects(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(wrdata.WrdataError, match=message):
        wrdata.read(path)


def test_read_rejects_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wrdata.read(tmp_path / "absent.dat")
    with pytest.raises(MeasureError, match="no vector 'vout'"):
        wrdata.read(CASES / "rlc_ac.dat", require=["vout"])


def test_read_keeps_later_row_of_repeated_time(tmp_path):
    # a raw transient writes each breakpoint's time twice
    path = write(tmp_path / "tran.dat", ["time", "vd"],
                 [[0, 1e-9, 1e-9, 2e-9], [0.1, 0.2, 0.3, 0.4]])
    with pytest.raises(MeasureError, match=r"tran.dat:4: time does not increase"):
        wrdata.read(path)
    data = wrdata.read(path, repeats=True)
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    assert list(data["vd"]) == [0.1, 0.3, 0.4]


def test_read_repeats_still_rejects_falling_time(tmp_path):
    path = write(tmp_path / "tran.dat", ["time", "vd"], [[0, 2e-9, 1e-9], [0.1, 0.2, 0.3]])
    with pytest.raises(MeasureError, match=r"tran.dat:4: time does not increase"):
        wrdata.read(path, repeats=True)


def test_read_rejects_garbled_file():
    with pytest.raises(MeasureError, match=r"garbled.dat:6: 2 fields"):
        wrdata.read(CASES / "garbled.dat")


# -----------------------------------------------------------------------------
# AC fit
# -----------------------------------------------------------------------------

def test_acfit_butterworth():
    # a feedthrough floor above three times f-3dB must stay out of the fit
    freq, h = lowpass_ac()
    h = np.where(freq > 3.05 * F0, h + 0.02, h)
    result = acfit.measure(freq, h)
    assert result["gain_dc_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)
    assert result["peak_db"] == 0
    assert result["f3db_khz"] == pytest.approx(480, rel=5e-3)
    assert result["f0_fit_khz"] == pytest.approx(480, rel=1e-6)
    assert result["q_fit"] == pytest.approx(Q_BW, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_acfit_peaked(sign):
    q = 2.0
    freq, h = lowpass_ac(f0=100e3, q=q, points=400)
    result = acfit.measure(freq, sign * h)
    peak = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q**2)))
    square = (2 - 1 / q**2 + np.sqrt((2 - 1 / q**2) ** 2 + 4)) / 2
    assert result["peak_db"] == pytest.approx(peak, abs=2e-3)
    assert result["f3db_khz"] == pytest.approx(100 * np.sqrt(square), rel=1e-3)
    assert result["f0_fit_khz"] == pytest.approx(100, rel=1e-6)
    assert result["q_fit"] == pytest.approx(q, rel=1e-6)


@pytest.mark.parametrize("magnitude", [[1, 1.3, 1.1, 0.5, 0.2], [1, 1.1, 1.3, 0.5, 0.2]])
def test_acfit_peak_takes_largest(magnitude):
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    peak_db = acfit.levels(freq, np.array(magnitude, dtype=complex))[1]
    assert peak_db == pytest.approx(20 * np.log10(1.3))


def test_acfit_f3db_interpolates_in_log_frequency():
    freq = np.array([1e3, 1e4, 1e5])
    h = 10 ** (np.array([0, -1, -5]) / 20)
    f3db = acfit.levels(freq, h)[2]
    assert f3db == pytest.approx(10 ** (4 + (3.0103 - 1) / 4), rel=1e-4)


def test_acfit_never_falls_fails():
    freq = np.array([1e3, 1e4, 1e5])
    with pytest.raises(MeasureError, match="never falls"):
        acfit.levels(freq, np.array([1, 0.9, 0.8], dtype=complex))


def test_acfit_real_file():
    result = acfit.measure(*acfit.load(CASES / "rlc_ac.dat"))
    assert result["f0_fit_khz"] == pytest.approx(100, rel=1e-5)
    assert result["q_fit"] == pytest.approx(1, rel=1e-5)
    assert result["f3db_khz"] == pytest.approx(127.202, rel=2e-3)


def test_acfit_ratio(tmp_path, capsys):
    high = write_ac(tmp_path / "high.dat", *lowpass_ac(f0=800e3))
    low = write_ac(tmp_path / "low.dat", *lowpass_ac(f0=100e3))
    assert acfit.main(["--ratio", str(high), str(low)]) == 0
    assert figures(capsys.readouterr().out)["f3db_ratio"] == pytest.approx(8, rel=3e-3)


# -----------------------------------------------------------------------------
# AC fit with a pole and a delay
# -----------------------------------------------------------------------------

LAG_F0    = 418.2e3
LAG_Q     = 0.83
LAG_POLE  = 82e-9
LAG_DELAY = 75e-9


def lag_ac(pole=LAG_POLE, delay=LAG_DELAY, gain=GAIN):
    freq = 10 ** np.arange(3, np.log10(20e6) + 1e-9, 1 / 40)
    return freq, lagfit.response(freq, gain, LAG_F0, LAG_Q, pole, delay)


@pytest.mark.parametrize("pole, delay", [(LAG_POLE, LAG_DELAY), (0, 150e-9), (150e-9, 0), (0, 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_lagfit_known_pole_and_delay(pole, delay, sign):
    freq, h = lag_ac(pole, delay)
    result = lagfit.measure(freq, sign * h)
    assert result["f0_fit_khz"] == pytest.approx(LAG_F0 / 1e3, rel=1e-3)
    assert result["q_fit"] == pytest.approx(LAG_Q, rel=1e-3)
    assert result["pole_ns"] == pytest.approx(pole * 1e9, abs=0.1)
    assert result["delay_ns"] == pytest.approx(delay * 1e9, abs=0.1)
    assert result["gain_fit_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)
    assert result["fit_rms"] < 1e-6
    assert abs(result["f0_drift_pct"]) < 1e-3


def test_lagfit_real_file():
    result = lagfit.measure(*acfit.load(CASES / "rlc_ac.dat"))
    assert result["f0_fit_khz"] == pytest.approx(100, rel=1e-4)
    assert result["q_fit"] == pytest.approx(1, rel=1e-4)
    assert abs(result["pole_ns"]) < 0.1 and abs(result["delay_ns"]) < 0.1


@pytest.mark.parametrize("extra, drift", [
    # three more poles of 50 ns raise f0 with the band, a feedthrough lowers it
    (lambda s, h: h / (1 + 50e-9 * s) ** 3, "[+]1.1"),
    (lambda s, h: h + 0.02, "-1.5"),
])
def test_lagfit_refuses_band_drift(extra, drift):
    freq, h = lag_ac(0, 0, gain=1)
    with pytest.raises(MeasureError, match=f"f0 moves {drift}"):
        lagfit.measure(freq, extra(2j * np.pi * freq, h))


def test_lagfit_refuses_poor_fit():
    # fourth-order Butterworth: f0 holds within the bands, the error does not
    freq = lag_ac()[0]
    h = acfit.lowpass(freq, 1, LAG_F0, 0.5412) * acfit.lowpass(freq, 1, LAG_F0, 1.3066)
    with pytest.raises(MeasureError, match="rms log error of 0.07"):
        lagfit.measure(freq, h)


def test_lagfit_short_sweep_fails():
    freq, h = lag_ac()
    with pytest.raises(MeasureError, match="below 4 times"):
        lagfit.measure(freq[freq < 1.5e6], h[freq < 1.5e6])


def test_lagfit_real_vector_fails():
    freq, h = lag_ac()
    with pytest.raises(MeasureError, match="real"):
        lagfit.measure(freq, np.abs(h))


# -----------------------------------------------------------------------------
# Step reading
# -----------------------------------------------------------------------------

EDGES = [5e-6, 15e-6, 25e-6, 35e-6]


@pytest.mark.parametrize("first, stop", [(1, 40e-6), (1, 45.2e-6), (-1, 40e-6), (-1, 45.2e-6)])
def test_step_both_edges(first, stop):
    # the edge in use carries f0, the others sit far off it
    used = 2 if stop < 45e-6 else 3
    f0s = [300e3, 700e3, 300e3, 700e3]
    f0s[used] = F0
    result = step.measure(*step_run(EDGES, f0s, stop, first=first), ISTEP, RPATH)
    assert result["step_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert result["f0_step_khz"] == pytest.approx(480, rel=5e-3)
    assert result["q_step"] == pytest.approx(Q_BW, rel=1e-2)
    assert result["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi), rel=2e-2)
    assert result["tp_us"] == pytest.approx(1e6 / (F0 * np.sqrt(2)), rel=5e-3)


def test_step_peaked_response():
    result = step.measure(*step_run(EDGES, [F0] * 4, 40e-6, q=1.5), ISTEP, RPATH)
    assert result["q_step"] == pytest.approx(1.5, rel=1e-2)
    assert result["f0_step_khz"] == pytest.approx(480, rel=5e-3)


def test_step_wrong_polarity_fails():
    time, response, square = step_run(EDGES, [F0] * 4, 40e-6)
    with pytest.raises(MeasureError, match="not positive"):
        step.measure(time, 0.6 - response, square, ISTEP, RPATH)


def test_step_without_overshoot_fails():
    with pytest.raises(MeasureError, match="overshoot"):
        step.measure(*step_run(EDGES, [F0] * 4, 40e-6, q=0.45), ISTEP, RPATH)


def test_step_without_whole_half_period_fails():
    with pytest.raises(MeasureError, match="fewer than two"):
        step.measure(*step_run(EDGES[:1], [F0], 12e-6), ISTEP, RPATH)


@pytest.mark.parametrize("first", [1, -1])
def test_step_one_edge_with_half_period(first):
    # a tester that holds its clock after the step leaves one edge
    result = step.measure(*step_run([5e-6], [F0], 9.2e-6, first=first), ISTEP, RPATH,
                          window=4e-6)
    assert result["step_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert result["f0_step_khz"] == pytest.approx(480, rel=5e-3)
    assert result["q_step"] == pytest.approx(Q_BW, rel=1e-2)


def test_step_half_period_picks_last_whole_one():
    # the last edge has 5 us behind it: whole for a 4 us half period, not for 8 us
    f0s = [300e3, 700e3, 300e3, F0]
    result = step.measure(*step_run(EDGES, f0s, 40e-6), ISTEP, RPATH, window=4e-6)
    assert result["f0_step_khz"] == pytest.approx(480, rel=5e-3)
    f0s = [300e3, 700e3, F0, 700e3]
    result = step.measure(*step_run(EDGES, f0s, 40e-6), ISTEP, RPATH, window=8e-6)
    assert result["f0_step_khz"] == pytest.approx(480, rel=5e-3)


def test_step_one_edge_short_record_fails():
    with pytest.raises(MeasureError, match="before a whole half period"):
        step.measure(*step_run([5e-6], [F0], 8e-6), ISTEP, RPATH, window=4e-6)


EDGE = 7.0035e-6
GRID = np.arange(0, 15.2e-6, 50e-9)


def test_step_edge_off_grid():
    # 50 ns steps, and the sq edge 3.5 ns after one of them with its ramp sampled
    time, response, square = step_run([EDGE], [F0], 15.2e-6, time=GRID)
    assert step.edges(time, square)[0][0] == pytest.approx(EDGE, abs=1e-12)
    result = step.measure(time, response, square, ISTEP, RPATH, window=8e-6)
    assert result["tp_us"] == pytest.approx(1e6 / (F0 * np.sqrt(2)), abs=1e-3)
    assert result["f0_step_khz"] == pytest.approx(480, rel=1e-3)


def test_step_linearized_edge_fails():
    # the same record on the 50 ns grid alone places the edge 21.5 ns late
    time, response, square = step_run([EDGE], [F0], 15.2e-6, time=GRID)
    square, response = np.interp(GRID, time, square), np.interp(GRID, time, response)
    assert step.edges(GRID, square)[0][0] == pytest.approx(EDGE + 21.5e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="not resolved: samples 50 ns apart"):
        step.measure(GRID, response, square, ISTEP, RPATH, window=8e-6)


# -----------------------------------------------------------------------------
# THD
# -----------------------------------------------------------------------------

def test_thd_second_and_third():
    harmonics = {1: 7.2e-6, 2: 7.2e-8, 3: 2.16e-8}
    result = thd.measure(*sine_run(harmonics, 100e-6, 3.6), 20e3, 100e-6)
    assert result["gain_pass_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert result["thd_dbc"] == pytest.approx(10 * np.log10(1e-4 + 9e-6), abs=0.05)


def test_thd_counts_ninth_not_tenth():
    harmonics = {1: 8e-6, 9: 8e-8, 10: 4e-7}
    result = thd.measure(*sine_run(harmonics, 50e-6, 2.5), 20e3, 50e-6)
    assert result["thd_dbc"] == pytest.approx(-40, abs=0.1)


def test_thd_short_run_fails():
    with pytest.raises(MeasureError, match="whole period"):
        thd.measure(*sine_run({1: 8e-6, 2: 1e-8}, 50e-6, 1.9), 20e3, 50e-6)


# -----------------------------------------------------------------------------
# Test mode and command lines
# -----------------------------------------------------------------------------

def test_testmode_end_to_end(tmp_path):
    ac = write_ac(tmp_path / "ac.dat", *lowpass_ac(gain=0.9))
    time, response, square = step_run(EDGES, [490e3] * 4, 40e-6, first=-1)
    tran = write(tmp_path / "tran.dat", ["time", "vd", "sq"], [time, response, square])
    run = command("testmode", "--ac", ac, "--tran", tran, "--rpath", RPATH, "--istep", ISTEP)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert list(result) == ["step_gain_err_db", "f0_err_pct", "step_gain_db", "gain_dc_db",
                            "f0_step_khz", "q_step", "tp_us", "overshoot_pct",
                            "gain_fit_db", "f0_fit_khz", "q_fit", "pole_ns", "delay_ns",
                            "fit_rms", "f0_drift_pct"]
    assert result["step_gain_err_db"] == pytest.approx(20 * np.log10(GAIN / 0.9), abs=0.01)
    assert result["f0_err_pct"] == pytest.approx(100 * (490 / 480 - 1), abs=0.5)
    assert result["f0_fit_khz"] == pytest.approx(480, rel=1e-5)


def test_testmode_against_lagging_ac(tmp_path):
    # the step reading is set against the biquad of the fit, not its lags
    ac = write_ac(tmp_path / "ac.dat", *lag_ac())
    time, response, square = step_run([EDGE], [400e3], 15.2e-6, time=GRID)
    tran = write(tmp_path / "tran.dat", ["time", "vd", "sq"], [time, response, square])
    run = command("testmode", "--ac", ac, "--tran", tran, "--rpath", RPATH, "--istep", ISTEP,
                  "--half-period", 8e-6)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["f0_err_pct"] == pytest.approx(100 * (400e3 / LAG_F0 - 1), abs=0.1)
    assert result["pole_ns"] == pytest.approx(82, abs=0.01)
    assert result["delay_ns"] == pytest.approx(75, abs=0.01)


def test_thd_command(tmp_path):
    time, output, source = sine_run({1: 8e-6, 3: 8e-8}, 100e-6, 3.6)
    path = write(tmp_path / "tone.dat", ["time", "io", "ii"], [time, output, source])
    run = command("thd", path, "--freq", 20e3, "--from", 100e-6)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["thd_dbc"] == pytest.approx(-40, abs=0.05)


@pytest.mark.parametrize("module, args", [
    ("acfit", ["absent.dat"]),
    ("acfit", [CASES / "garbled.dat"]),
    ("lagfit", ["absent.dat"]),
    ("lagfit", [CASES / "garbled.dat"]),
    ("testmode", ["--ac", CASES / "rlc_ac.dat", "--tran", CASES / "garbled.dat",
                  "--istep", 1e-6, "--rpath", 1e3]),
    ("step", [CASES / "rlc_ac.dat", "--istep", 1e-6, "--rpath", 1e3]),
    ("thd", [CASES / "garbled.dat", "--freq", 1e3]),
])
def test_command_failures(module, args):
    run = command(module, *args)
    assert run.returncode == 1
    assert run.stdout == "" and "error" in run.stderr


def test_command_failures_in_process(tmp_path, capsys):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    assert acfit.main([str(empty)]) == 1
    assert acfit.main([str(CASES / "rlc_ac.dat"), "--vector", "vout"]) == 1
    assert testmode.main(["--ac", str(empty), "--tran", str(empty),
                          "--rpath", "1e3", "--istep", "1e-6"]) == 1
    with pytest.raises(SystemExit) as stop:
        step.main([str(empty), "--istep", "-1e-6", "--rpath", "1e3"])
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""
