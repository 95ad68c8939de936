# =============================================================================
# test_plots.py  known-answer and failure tests of the plot readers
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import acfit  # noqa: E402
from plots import PlotError, data, runs  # noqa: E402
from plots import ac as ac_plot  # noqa: E402
from test_measure import F0, GAIN, Q_BW, RPATH, lowpass_ac, step_run, write, write_ac  # noqa: E402

LIMITS = ROOT / "signoff" / "virbiq.limits.toml"


# -----------------------------------------------------------------------------
# Model sweep
# -----------------------------------------------------------------------------

def write_sweep(path, corners=("tt", "fast_hot"), scale=None, drop=None, extra=""):
    scale = scale or {"tt": 39.0, "fast_hot": 43.0}
    lines = ["corner,code,f3db_khz"]
    for corner in corners:
        lines += [f"{corner},{code},{scale[corner] * code}" for code in range(1, 32) if code != drop]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_sweep_reads_every_corner(tmp_path):
    curves = data.model_sweep(write_sweep(tmp_path / "sweep.csv"))
    codes, f3db = curves["tt"]
    assert list(codes) == list(range(1, 32))
    assert f3db[11] == pytest.approx(468.0)
    assert curves["fast_hot"][1][0] == pytest.approx(43.0)


def test_sweep_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        data.model_sweep(tmp_path / "sweep.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("code,corner,f3db_khz\ntt,1,39\n", "header"),
    ("corner,code,f3db_khz\n", "no data rows"),
    ("corner,code,f3db_khz\ntt,one,39\n", "not a number"),
    ("corner,code,f3db_khz\ntt,1,39,4\n", "4 fields"),
    ("corner,code,f3db_khz\ntt,0,39\n", "outside 1 to 31"),
    ("corner,code,f3db_khz\ntt,1,-39\n", "not positive"),
    ("corner,code,f3db_khz\ntt,1,nan\n", "not positive"),
])
def test_sweep_garbled_fails(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        data.model_sweep(path)


def test_sweep_missing_or_repeated_code_fails(tmp_path):
    with pytest.raises(PlotError, match="lacks codes 12"):
        data.model_sweep(write_sweep(tmp_path / "a.csv", drop=12))
    with pytest.raises(PlotError, match="given twice"):
        data.model_sweep(write_sweep(tmp_path / "b.csv", extra="tt,5,1.0\n"))


# -----------------------------------------------------------------------------
# AC response and noise spectrum
# -----------------------------------------------------------------------------

def test_ac_response_butterworth(tmp_path):
    freq, h = lowpass_ac(points=40)
    response = data.ac_response(write_ac(tmp_path / "ac.dat", freq, h))
    assert response["f3db_khz"] == pytest.approx(F0 / 1e3, rel=5e-3)
    assert response["db"][0] == pytest.approx(20 * np.log10(GAIN), abs=1e-3)
    assert response["db"][-1] == pytest.approx(20 * np.log10(GAIN * (F0 / 10e6) ** 2), abs=0.1)


def test_ac_response_garbled_fails():
    with pytest.raises(PlotError):
        data.ac_response(CASES / "garbled.dat")


def write_ac_runs(folder, codes, corner="tt", point=float):
    for code in codes:
        run = folder / f"{corner}_code_{point(code)}"
        run.mkdir(parents=True)
        freq, h = lowpass_ac(f0=F0 * code / 12, points=40)
        write_ac(run / "ac.dat", freq, h)
    return folder


def test_ac_runs_by_code(tmp_path):
    corner, by_code = ac_plot.responses(write_ac_runs(tmp_path / "ac", (4, 31, 12)))
    assert corner == "tt"
    assert sorted(by_code) == [4, 12, 31]
    assert by_code[4]["f3db_khz"] == pytest.approx(F0 / 3e3, rel=5e-3)
    assert by_code[31]["f3db_khz"] == pytest.approx(F0 * 31 / 12e3, rel=5e-3)


def test_ac_runs_named_by_row_or_sweep(tmp_path):
    write_ac_runs(tmp_path / "ac", (4,), point=int)
    write_ac_runs(tmp_path / "ac", (31,))
    assert sorted(ac_plot.responses(tmp_path / "ac")[1]) == [4, 31]


def test_ac_plot_written(tmp_path):
    folder = write_ac_runs(tmp_path / "ac", (4, 12))
    assert ac_plot.main([str(folder), str(tmp_path / "ac.png")]) == 0
    assert (tmp_path / "ac.png").stat().st_size > 1000


def test_ac_runs_missing_or_garbled_fail(tmp_path):
    with pytest.raises(PlotError, match="no such folder"):
        ac_plot.responses(tmp_path / "none")
    (tmp_path / "empty").mkdir()
    with pytest.raises(PlotError, match="no run folder"):
        ac_plot.responses(tmp_path / "empty")
    garbled = tmp_path / "garbled" / "tt_code_12.0"
    garbled.mkdir(parents=True)
    (garbled / "ac.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(PlotError):
        ac_plot.responses(tmp_path / "garbled")
    assert ac_plot.main([str(tmp_path / "garbled"), str(tmp_path / "g.png")]) == 1
    assert not (tmp_path / "g.png").exists()


def test_ac_runs_of_two_corners_fail(tmp_path):
    write_ac_runs(tmp_path / "ac", (12,))
    write_ac_runs(tmp_path / "ac", (4,), corner="slow_cold")
    with pytest.raises(PlotError, match="several corners"):
        ac_plot.responses(tmp_path / "ac")


def test_noise_white_band(tmp_path):
    freq = np.logspace(3, 6, 121)
    path = write(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [freq, np.full_like(freq, 2e-12)])
    got = data.integrated_rms(*data.noise_spectrum(path))
    assert got == pytest.approx(2e-12 * np.sqrt(1e6 - 1e3), rel=1e-6)


def test_noise_band_only(tmp_path):
    # a density outside 1 kHz to 1 MHz must not count
    freq = np.logspace(2, 7, 201)
    density = np.where((freq >= 1e3) & (freq <= 1e6), 1e-12, 1e-9)
    assert data.integrated_rms(freq, density) == pytest.approx(1e-12 * np.sqrt(1e6 - 1e3), rel=1e-3)
    with pytest.raises(PlotError, match="does not cover"):
        data.integrated_rms(freq[freq < 5e5], density[freq < 5e5])


def test_noise_rejects(tmp_path):
    freq = np.logspace(3, 6, 11)
    negative = write(tmp_path / "a.dat", ["frequency", "onoise_spectrum"], [freq, -np.ones_like(freq)])
    with pytest.raises(PlotError, match="non-negative"):
        data.noise_spectrum(negative)
    other = write(tmp_path / "b.dat", ["frequency", "inoise_spectrum"], [freq, np.ones_like(freq)])
    with pytest.raises(PlotError, match="onoise_spectrum"):
        data.noise_spectrum(other)
    with pytest.raises(PlotError, match="no such file"):
        data.noise_spectrum(tmp_path / "missing.dat")


# -----------------------------------------------------------------------------
# Test-mode step
# -----------------------------------------------------------------------------

def write_testmode(folder, ac_f0=F0, rpath=RPATH):
    folder.mkdir(exist_ok=True)
    freq = 10 ** np.arange(3, 7 + 1e-9, 1 / 40)
    write_ac(folder / "ac.dat", freq, acfit.lowpass(freq, GAIN, ac_f0, Q_BW))
    time, response, square = step_run([10e-6], [F0], 18.2e-6)
    write(folder / "tran.dat", ["time", "vd", "sq"], [time, response, square])
    (folder / "rpath.txt").write_text(f"{rpath}\n")
    return folder


def test_step_record_against_ac(tmp_path):
    record = data.step_record(write_testmode(tmp_path / "run", ac_f0=400e3), 27)
    assert record["edge"] == pytest.approx(10e-6, abs=1e-9)
    assert record["f0_step_khz"] == pytest.approx(480, rel=5e-3)
    assert record["f0_fit_khz"] == pytest.approx(400, rel=1e-3)
    assert record["f0_err_pct"] == pytest.approx(20, abs=0.5)
    assert record["gain_err_db"] == pytest.approx(0, abs=0.01)


def test_step_record_current_follows_temperature(tmp_path):
    # I_T is PTAT, so at 85 C the same output reads a lower gain
    record = data.step_record(write_testmode(tmp_path / "run"), 85)
    expected = -20 * np.log10((85 + 273.15) / 300.15)
    assert record["gain_err_db"] == pytest.approx(expected, abs=0.01)


def test_step_record_missing_parts_fail(tmp_path):
    folder = write_testmode(tmp_path / "run")
    (folder / "rpath.txt").write_text("garbage\n")
    with pytest.raises(PlotError, match="rpath"):
        data.step_record(folder, 27)
    (folder / "rpath.txt").write_text("-3000\n")
    with pytest.raises(PlotError, match="not positive"):
        data.step_record(folder, 27)
    (folder / "rpath.txt").write_text("3000\n")
    (folder / "tran.dat").unlink()
    with pytest.raises(PlotError, match="no such file"):
        data.step_record(folder, 27)


def test_corner_temperature():
    assert data.corner_temperature(LIMITS, "slow_cold") == -20
    assert data.corner_temperature(LIMITS, "fast_hot") == 85
    with pytest.raises(PlotError, match="no corner nokit"):
        data.corner_temperature(LIMITS, "nokit")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def write_values(root, run, wheres):
    table = run.folder(root) / "spec" / "values.csv"
    table.parent.mkdir(parents=True)
    table.write_text("row,where,value,unit,netlist\n"
                     + "".join(f"f3db_c12,{where},469.1,kHz,schematic\n" for where in wheres))


def test_run_folders(tmp_path):
    assert runs.AC_TT.wheres() == ["tt code=1.0", "tt code=4.0", "tt code=12.0", "tt code=31.0"]
    (tmp_path / "ac_tt" / "spec" / "ac" / "tt_code_12.0").mkdir(parents=True)
    assert runs.AC_TT.data(tmp_path, 12).name == "tt_code_12.0"
    with pytest.raises(PlotError, match="no run folder"):
        runs.AC_TT.data(tmp_path, 4)


def test_run_values_must_cover_every_point(tmp_path):
    write_values(tmp_path, runs.AC_TT, ["tt code=1.0", "tt code=4.0", "tt code=12.0"])
    with pytest.raises(PlotError, match="tt code=31.0"):
        runs.check_values(runs.AC_TT, tmp_path)


@pytest.mark.parametrize("code, fails", [(0, False), (1, False), (2, True), (-9, True)])
def test_run_exit_codes(tmp_path, monkeypatch, code, fails):
    run = runs.Run("ac_tt", "ac", "tt", (12,))

    def fake(command, **options):
        write_values(tmp_path, run, ["tt code=12.0"])
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(runs.subprocess, "run", fake)
    if fails:
        with pytest.raises(PlotError, match=f"exited with {code}"):
            runs.simulate(run, tmp_path, ROOT, rerun=True)
    else:
        runs.simulate(run, tmp_path, ROOT, rerun=True)
        assert (run.folder(tmp_path) / "plots.json").is_file()
