# =============================================================================
# wrdata.py  reader for ngspice wrdata files with vector names
# =============================================================================

import math

import numpy as np

from measure import MeasureError


class WrdataError(MeasureError):
    pass


def _number(token):
    try:
        value = float(token)
    except ValueError:
        return None
    # Python's float() also takes digit separators, which ngspice never writes.
    if "_" in token:
        return None
    return value


def _columns(names, path):
    scale = names[0]
    columns = {scale: [0]}
    index = 1
    while index < len(names):
        name = names[index]
        paired = scale == "frequency" and index + 1 < len(names) and names[index + 1] == name
        if name in columns:
            raise WrdataError(f"{path}: vector {name!r} appears twice in the header")
        columns[name] = [index, index + 1] if paired else [index]
        index += 2 if paired else 1
    return columns


def read(path, require=(), repeats=False):
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise WrdataError(f"{path}: no such file") from None
    except OSError as error:
        raise WrdataError(f"{path}: cannot read ({error.strerror})") from None

    # header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WrdataError(f"{path}: empty file")
    names = numbered[0][1]
    if all(_number(name) is not None for name in names):
        raise WrdataError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(names) < 2:
        raise WrdataError(f"{path}: header names no vector besides the scale")
    if len(numbered) < 2:
        raise WrdataError(f"{path}: header without data")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise WrdataError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        row = []
        for field in fields:
            value = _number(field)
            if value is None:
                raise WrdataError(f"{path}:{number}: field {field!r} is not a number")
            if not math.isfinite(value):
                raise WrdataError(f"{path}:{number}: field {field!r} is not finite")
            row.append(value)
        rows.append(row)
    table = np.array(rows)

    # scale
    # A raw ngspice transient writes each breakpoint's time twice. With
    # repeats, the later row of each pair is kept as the value going on.
    scale = table[:, 0]
    steps = np.diff(scale)
    falls = np.flatnonzero(steps < 0 if repeats else steps <= 0)
    if falls.size:
        number = numbered[falls[0] + 2][0]
        raise WrdataError(f"{path}:{number}: {names[0]} does not increase")
    if repeats:
        table = table[np.r_[steps > 0, True]]

    # vectors
    data = {}
    for name, index in _columns(names, path).items():
        if len(index) == 2:
            data[name] = table[:, index[0]] + 1j * table[:, index[1]]
        else:
            data[name] = table[:, index[0]]
    for name in require:
        if name not in data:
            raise WrdataError(
                f"{path}: no vector {name!r} (file holds {', '.join(data)})")
    return data
