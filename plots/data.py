# =============================================================================
# data.py  readers of the runs and the model sweep
# =============================================================================

import csv
import math
import tomllib
from pathlib import Path

import numpy as np

from measure import MeasureError, acfit, step, testmode, wrdata
from plots import PlotError

CODES = range(1, 32)

# The tester's window after the step and its step current, as in the
# testmode bench's post command of the sign-off configuration.
HALF_PERIOD = 8e-6
ISTEP_300K  = 8e-6


def ac_response(path):
    try:
        freq, h = acfit.load(path)
        gain_dc_db, peak_db, f3db = acfit.levels(freq, h)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    return {
        "freq":       freq,
        "db":         acfit.decibels(h),
        "gain_dc_db": gain_dc_db,
        "peak_db":    peak_db,
        "f3db_khz":   f3db / 1e3,
    }


def model_sweep(path):
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            rows = list(csv.reader(stream))
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file (the model's sweep writes it)") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    if not rows or [name.strip() for name in rows[0]] != ["corner", "code", "f3db_khz"]:
        raise PlotError(f"{path}: header must be corner,code,f3db_khz")

    # rows
    sweep = {}
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != 3:
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected 3")
        corner = row[0].strip()
        try:
            code = int(row[1])
            f3db = float(row[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: code or f3db_khz is not a number") from None
        if not corner:
            raise PlotError(f"{path}:{number}: no corner")
        if code not in CODES:
            raise PlotError(f"{path}:{number}: code {code} outside 1 to 31")
        if not (math.isfinite(f3db) and f3db > 0):
            raise PlotError(f"{path}:{number}: f3db_khz {row[2].strip()} is not positive")
        points = sweep.setdefault(corner, {})
        if code in points:
            raise PlotError(f"{path}:{number}: code {code} at {corner} given twice")
        points[code] = f3db
    if not sweep:
        raise PlotError(f"{path}: no data rows")

    # every code at every corner
    curves = {}
    for corner, points in sweep.items():
        missing = [code for code in CODES if code not in points]
        if missing:
            raise PlotError(f"{path}: {corner} lacks codes {', '.join(map(str, missing))}")
        curves[corner] = (np.array(list(CODES)), np.array([points[code] for code in CODES]))
    return curves


def noise_spectrum(path, vector="onoise_spectrum"):
    try:
        data = wrdata.read(path, require=["frequency", vector])
    except MeasureError as error:
        raise PlotError(str(error)) from None
    density = data[vector]
    if np.iscomplexobj(density) or np.any(density < 0):
        raise PlotError(f"{path}: {vector} is not a real, non-negative density")
    return data["frequency"], density


def integrated_rms(freq, density, low=1e3, high=1e6):
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 2 or freq[band][0] > low * 1.01 or freq[band][-1] < high * 0.99:
        raise PlotError(f"spectrum does not cover {low:g} Hz to {high:g} Hz")
    return math.sqrt(np.trapezoid(density[band] ** 2, freq[band]))


def corner_temperature(limits, corner):
    try:
        with open(limits, "rb") as stream:
            corners = tomllib.load(stream)["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{limits}: no corners ({error})") from None
    for entry in corners:
        if entry.get("name") == corner:
            return float(entry["temp"])
    raise PlotError(f"{limits}: no corner {corner}")


def step_record(folder, temperature):
    folder = Path(folder)
    istep = ISTEP_300K * (temperature + 273.15) / 300.15
    try:
        rpath = float((folder / "rpath.txt").read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise PlotError(f"{folder}: no R_path in rpath.txt") from None
    if not (math.isfinite(rpath) and rpath > 0):
        raise PlotError(f"{folder}: R_path {rpath:g} is not positive")
    try:
        freq, h = acfit.load(folder / "ac.dat")
        time, response, square = step.load(folder / "tran.dat")
        figures = testmode.reading(freq, h, time, response, square, istep, rpath, HALF_PERIOD)
        edges, _, _ = step.edges(time, square)
        chosen, _ = step.half_period(edges, time[-1], HALF_PERIOD)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    return {
        "time":        time,
        "response":    response,
        "square":      square,
        "edge":        edges[chosen],
        "rpath":       rpath,
        "gain_err_db": figures["step_gain_err_db"],
        **figures,
    }
