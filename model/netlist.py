# =============================================================================
# netlist.py  node capacitance from the blocks' netlists
# =============================================================================

import re
from collections import defaultdict

from model import ModelError

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# npn13G2 units in each junction cell
JUNCTION_UNITS = {"npn13g2": 1, "virbiq_q8": 8, "virbiq_q32": 32}

# Node pairs that move together, so their mutual capacitance holds no charge:
# level-shift diodes against the node they lift, and the follower.
FOLLOWING = {
    "virbiq_int1": [("gup", "inp"), ("gun", "inn"), ("gyp", "yp"), ("gyn", "yn"),
                    ("gyp", "kp"), ("gyn", "kn")],
    "virbiq_int2": [("gxp", "xrp"), ("gxn", "xrn")],
}


def partner(net):
    # the same net of the other half
    if net.endswith("p"):
        return net[:-1] + "n"
    if net.endswith("n"):
        return net[:-1] + "p"
    return None


def number(token):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum])?", token.lower())
    if not match:
        raise ModelError(f"not a SPICE number: {token!r}")
    scale = 1e6 if match.group(2) == "meg" else UNITS.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def read_subcircuits(text):
    cells = {}
    current = None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current]["lines"].append(words)
    return cells


class NodeLoad:
    # what hangs on one node of one cell
    def __init__(self):
        self.fixed_f = 0.0
        self.mim = defaultdict(int)                # (w, l) -> count
        self.units = defaultdict(int)              # terminal kind -> npn13G2 units

    def add(self, other):
        self.fixed_f += other.fixed_f
        for key, count in other.mim.items():
            self.mim[key] += count
        for key, count in other.units.items():
            self.units[key] += count


def terminal_kind(collector, base, emitter, node):
    if base == node and collector == node:
        return "diode"
    if base == node:
        return "base"
    if collector == node:
        return "collector"
    if emitter == node:
        return "emitter"
    return None


def node_load(cells, cell, node):
    cell, node = cell.lower(), node.lower()
    if cell not in cells:
        raise ModelError(f"netlist holds no subcircuit {cell}")
    following = {tuple(sorted(pair)) for pair in FOLLOWING.get(cell, [])}
    load = NodeLoad()
    seen = False

    def follows(a, b):
        return tuple(sorted((a, b))) in following

    for words in cells[cell]["lines"]:
        name = words[0].lower()
        nets = [w.lower() for w in words[1:] if "=" not in w]
        params = {w.split("=")[0].lower(): w.split("=")[1] for w in words[1:] if "=" in w}
        if node not in nets:
            continue
        seen = True
        if name.startswith("c") and len(nets) >= 3:
            other = nets[1] if nets[0] == node else nets[0]
            # The halves move in opposite directions, so a capacitance
            # between the same net of each half carries twice the charge.
            if other == partner(node):
                load.fixed_f += 2 * number(nets[2])
            elif not follows(node, other):
                load.fixed_f += number(nets[2])
            continue
        if not name.startswith("x"):
            continue
        model = nets[-1]
        if model == "cparasitic":
            load.fixed_f += number(params["c"])
        elif model == "cap_cmim":
            load.mim[(params["w"].lower(), params["l"].lower())] += 1
        elif model in JUNCTION_UNITS:
            collector, base, emitter = nets[0], nets[1], nets[2]
            units = JUNCTION_UNITS[model]
            kind = terminal_kind(collector, base, emitter, node)
            if kind == "diode" and emitter != "vss" and follows(base, emitter):
                kind = "diode_lifted"
            if kind == "emitter" and follows(base, emitter):
                kind = None
            if kind == "base" and follows(base, emitter):
                kind = "base_following"
            if kind:
                load.units[kind] += units
    if not seen:
        raise ModelError(f"{cell} has no node {node}")
    return load


def mim_sizes(loads):
    sizes = set()
    for load in loads:
        sizes.update(load.mim)
    return sorted(sizes)
