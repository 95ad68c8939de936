# =============================================================================
# spice.py  ngspice runs and their printed figures
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from model import ModelError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


def parse(text, names, source="ngspice output"):
    # Take the last value printed under each name; every name must be there
    # and be a finite number.
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    figures = {}
    for name in names:
        if name.lower() not in found:
            raise ModelError(f"{source}: no figure {name}")
        token = found[name.lower()]
        try:
            value = float(token)
        except ValueError:
            raise ModelError(f"{source}: figure {name} is not a number: {token!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}: figure {name} is not finite: {token!r}")
        figures[name] = value
    return figures


def parse_file(path, names):
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    return parse(text, names, str(path))


def deck(title, body, header, netlist, params=None, extra=""):
    lines = [title, f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.9g}")
    if extra:
        lines.append(extra)
    lines.append(body)
    return "\n".join(lines) + "\n"


def start(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    process.log = log
    process.folder = folder
    return process


def finish(process, names, timeout=600):
    try:
        status = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise ModelError(f"{process.folder}: ngspice timed out after {timeout} s") from None
    finally:
        process.log.close()
    log = process.folder / "run.log"
    text = log.read_text(encoding="utf-8", errors="replace")
    if status != 0:
        raise ModelError(f"{log}: ngspice exited with status {status}")
    for marker in ("Error", "error:", "simulation(s) aborted", "Simulation interrupted"):
        for line in text.splitlines():
            if marker in line and "no error" not in line.lower():
                raise ModelError(f"{log}: {line.strip()}")
    return parse(text, names, str(log))
