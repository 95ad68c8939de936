# =============================================================================
# sens.py  offset sensitivity of the DC-path junctions and copies of I
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["virbiq_q32", "virbiq_q8", "virbiq_log", "virbiq_int1", "virbiq_int2",
         "virbiq_qfb", "virbiq_out", "virbiq_dacsw", "virbiq_dac", "virbiq_bias",
         "virbiq_levelshift", "virbiq_ctrl"]
CODES = [1, 12]

HEADER = f"""virbiq sens: differential output at the operating point
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500 itl4=100
.temp 27
.param code={{code}} vdd=3.3 vddd=1.2
"""

CONTROL = """
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1
op
let diff_na = 1e9*(i(vop) - i(von))
print diff_na
.endc
.end
"""

# Junction arrays on the p side: (label, cell, instance prefix, base node).
JUNCTIONS = [
    ("LOG diode",            "virbiq_log",  "xqlp_",  "inp"),
    ("INT1 u level shift",   "virbiq_int1", "xlsup_", "gup"),
    ("INT1 source",          "virbiq_int1", "xsrcp_", "gup"),
    ("INT1 y level shift",   "virbiq_int1", "xlsyp_", "gyp"),
    ("INT1 follower",        "virbiq_int1", "xfolp_", "gyp"),
    ("INT1 readout",         "virbiq_int1", "xrdxp_", "xp"),
    ("INT1 sink",            "virbiq_int1", "xsnkp_", "kp"),
    ("OUT transistor",       "virbiq_out",  "xop_",   "yp"),
    ("INT2 x readout",       "virbiq_int2", "xrdrp_", "xp"),
    ("INT2 x replica",       "virbiq_int2", "xrepp_", "xrp"),
    ("INT2 level shift",     "virbiq_int2", "xlsxp_", "gxp"),
    ("INT2 source",          "virbiq_int2", "xsrcp_", "gxp"),
    ("QFB I_EQ diode",       "virbiq_qfb",  "xeq_",   "qa"),
    ("QFB p sink",           "virbiq_qfb",  "xdmp_",  "qb"),
]

# Copies of I in the DAC: (label, instance pattern).
COPIES = [
    ("copy lsup",  r"XClsup"),
    ("copy lsyp",  r"XClsyp"),
    ("copy lsxp",  r"XClsxp"),
    ("copy qfbs",  r"XCqfbs"),
    ("copy irep",  r"XCirep"),
    ("sink snup",  r"XSNUP"),
    ("sink snyp",  r"XSNYP"),
    ("sink snxp",  r"XSNXP"),
    ("sink qfbk",  r"XSQFBK"),
]


def read_cells():
    return {cell: (ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS}


def shift_base(text, prefix, node):
    """Put 1 mV in series with the base of every instance of one array."""
    pattern = re.compile(rf"^({re.escape(prefix)}\d+\s+\S+\s+){re.escape(node)}(\s)", re.M)
    text, count = pattern.subn(rf"\g<1>{node}_sens\g<2>", text)
    if count == 0:
        raise SystemExit(f"sens: no instance {prefix}* with base {node}")
    return text.replace(".ends", f"vsens {node}_sens {node} dc 1m\n.ends", 1)


def widen(text, pattern):
    """Make every device of one copy 1 % wider."""
    regex = re.compile(rf"^({pattern}\s.*?\bw=)([0-9.]+)u", re.M)
    text, count = regex.subn(lambda m: f"{m.group(1)}{float(m.group(2)) * 1.01:.6g}u", text)
    if count == 0:
        raise SystemExit(f"sens: no device matches {pattern}")
    return text


def cases(cells):
    yield "nominal", dict(cells)
    for label, pattern in COPIES:
        patched = dict(cells)
        patched["virbiq_dac"] = widen(cells["virbiq_dac"], pattern)
        yield f"{label}, 1 % wider", patched
    for label, cell, prefix, node in JUNCTIONS:
        patched = dict(cells)
        patched[cell] = shift_base(cells[cell], prefix, node)
        yield f"{label}, +1 mV", patched


def write_case(folder, cells, code):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in cells.items():
        (folder / f"{cell}.spice").write_text(text)
    harness = (ROOT / "benches" / "harness.inc").read_text()
    includes = "\n".join(f".include {folder / cell}.spice" for cell in CELLS)
    includes += f"\n.include {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    includes += f"\n.include {ROOT / 'build' / 'logic' / 'virbiq_testctl.spice'}"
    includes += f"\n.include {ROOT / 'spice' / 'virbiq.spice'}"
    harness = harness.replace(".include ../spice/virbiq.spice", includes)
    deck = folder / f"code{code}.sp"
    deck.write_text(HEADER.format(code=code) + harness
                    + f"\n.include {ROOT / 'benches' / 'pins.inc'}\n" + CONTROL)
    return deck


def simulate(deck):
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    spiceinit = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (deck.parent / ".spiceinit").write_text(spiceinit.read_text())
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    match = re.search(r"^diff_na\s*=\s*(\S+)", text, re.M)
    if result.returncode != 0 or not match or "aborted" in text:
        raise RuntimeError(f"sens: simulation failed, see {log}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="Offset sensitivity table at tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "sens"))
    args = parser.parse_args()

    out = Path(args.out)
    cells = read_cells()
    runs = []
    for index, (label, patched) in enumerate(cases(cells)):
        for code in CODES:
            runs.append((label, code, write_case(out / f"case{index:02d}", patched, code)))

    with ThreadPoolExecutor(args.jobs) as pool:
        values = list(pool.map(lambda run: simulate(run[2]), runs))
    result = {(label, code): value for (label, code, _), value in zip(runs, values)}

    lines = [f"{'Perturbation':<32}" + "".join(f"{'code ' + str(c) + ' (nA)':>16}" for c in CODES)]
    lines.append(f"{'nominal output':<32}" + "".join(f"{result[('nominal', c)]:16.1f}" for c in CODES))
    for label in dict.fromkeys(label for label, _, _ in runs):
        if label == "nominal":
            continue
        lines.append(f"{label:<32}" + "".join(
            f"{result[(label, c)] - result[('nominal', c)]:16.1f}" for c in CODES))
    table = "\n".join(lines)
    (out / "table.txt").write_text(table + "\n")
    print(table)


if __name__ == "__main__":
    sys.exit(main())
