# =============================================================================
# blocks.py  model parameters from the block benches
# =============================================================================

from pathlib import Path

from model import ModelError
from model import netlist as nets
from model import spice
from model.biquad import Parameters

ROOT = Path(__file__).resolve().parent.parent
# units of the arrays whose density each probe stands for: the core's
# arrays carry I and k X, LOG and OUT carry X
ARRAY_UNITS = {"tune": 232, "bias": 288, "state": 232}

# bench load at each output, as in the whole filter's benches
BENCH_INPUT_F = 2e-12
BENCH_LOAD_OHM = 1e3
BENCH_LOAD_F = 1e-12 + 5e-12

CHARGE = 1.602176634e-19

TUNING = ["tune_copy_ua", "tune_sink_ua", "damp_ua", "bias_x_ua"]
FLICKER = ["low_hz", "high_hz", "low_a2", "high_a2"]
UNIT_KINDS = {"tune": "xi", "bias": "xx", "state": "xk"}
UNITS = ([f"{figure}_{probe}" for probe in UNIT_KINDS.values()
          for figure in ("beta", "nvt", "early", "cbase", "cbc", "ccs")]
         + [f"{figure}_{probe}" for probe in ("xmx", "xmk")
            for figure in ("gsrc", "csrc", "gmir", "cmir")])

# Nodes of one half: every (cell, net) that the node touches.
NODES = {
    "u":  [("virbiq_log", "inp"), ("virbiq_int1", "inp")],
    "x":  [("virbiq_int1", "xp"), ("virbiq_int2", "xp")],
    "y":  [("virbiq_int1", "yp"), ("virbiq_int2", "yp"), ("virbiq_qfb", "yp"),
           ("virbiq_out", "yp")],
    "gu": [("virbiq_int1", "gup")],
    "gy": [("virbiq_int1", "gyp")],
    "k":  [("virbiq_int1", "kp")],
    "gx": [("virbiq_int2", "gxp")],
    "xr": [("virbiq_int2", "xrp")],
    "cr": [("virbiq_int2", "crp")],
    "fc": [("virbiq_int2", "fcp")],
    "co": [("virbiq_out", "cop")],
}


def deck_body(name):
    path = ROOT / "benches" / "model" / name
    text = path.read_text()
    title, _, body = text.partition("\n")
    return title, body


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def start_block(name, folder, header, netlist):
    title, body = deck_body(f"{name}.sp")
    return spice.start(folder, spice.deck(title, body, header, netlist))


def start_units(folder, header, netlist, tuning, sizes):
    tune, bias, state = operating_currents(tuning)
    title, body = deck_body("units.sp")
    params = {
        "density_tune":  tune / ARRAY_UNITS["tune"],
        "density_bias":  bias / ARRAY_UNITS["bias"],
        "density_state": state / ARRAY_UNITS["state"],
        "current_bias":  bias,
        "current_state": state,
    }
    return spice.start(folder, spice.deck(title, body, header, netlist, params, mim_probe(sizes)))


def mim_probe(sizes):
    # one capacitor of each drawn size, read by a 1 MHz AC drive
    lines = ["* state capacitor units"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vmim{index} mim{index} 0 dc 0 ac 1")
        lines.append(f"xmim{index} mim{index} 0 cap_cmim w={width} l={length}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("ac lin 1 1meg 1meg")
    for index in range(len(sizes)):
        lines.append(f"let cmim{index} = abs(imag(i(vmim{index})))/(2*pi*1e6)")
        lines.append(f"print cmim{index}")
    lines.append(".endc")
    return "\n".join(lines)


def operating_currents(tuning):
    tune = tuning["tune_copy_ua"] * 1e-6
    bias = tuning["bias_x_ua"] * 1e-6
    damping = tuning["damp_ua"] / tuning["tune_copy_ua"]
    if not (tune > 0 and bias > 0 and damping > 0):
        raise ModelError(f"tuning bench gave no positive currents: {tuning}")
    return tune, bias, damping * bias


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def flicker_corner(noise, tune):
    # 1/f coefficient from the lowest point less the white floor, over the
    # shot noise of the copy
    low, high = noise["low_hz"], noise["high_hz"]
    if not 0 < low < high:
        raise ModelError(f"flicker bench swept {low} to {high} Hz")
    excess = noise["low_a2"] - noise["high_a2"]
    if not (noise["high_a2"] > 0 and excess > 0):
        raise ModelError(f"flicker bench gave no 1/f excess: {noise}")
    return low * excess / (2 * CHARGE * tune)


def unit_capacitance(units, kind, density):
    probe = UNIT_KINDS[density]
    base = units[f"cbase_{probe}"]
    collector_base = units[f"cbc_{probe}"]
    substrate = units[f"ccs_{probe}"]
    emitter_base = base - collector_base
    return {
        "diode":          emitter_base + substrate,
        "diode_lifted":   substrate,
        "base":           base,
        "base_following": collector_base,
        "collector":      collector_base + substrate,
        "emitter":        emitter_base,
    }[kind]


def node_capacitance(cells, node, units, mim, density):
    total = 0.0
    for cell, net in NODES[node]:
        load = nets.node_load(cells, cell, net)
        total += load.fixed_f
        for size, count in load.mim.items():
            if size not in mim:
                raise ModelError(f"no capacitor measured for size {size}")
            total += count * mim[size]
        for kind, count in load.units.items():
            total += count * unit_capacitance(units, kind, density)
    return total


def parameters(cells, tuning, units, mim, noise):
    tune, bias, state = operating_currents(tuning)
    damping = state / bias
    nvt = units["nvt_xi"]
    cap = {node: node_capacitance(cells, node, units, mim, density)
           for node, density in [("u", "bias"), ("x", "state"), ("y", "bias"),
                                 ("gu", "tune"), ("gy", "tune"), ("k", "state"),
                                 ("gx", "tune"), ("xr", "state"), ("cr", "state"),
                                 ("fc", "state"), ("co", "bias")]}
    cap["u"] += BENCH_INPUT_F
    cap["cr"] += units["csrc_xmk"]
    cap["fc"] += units["cmir_xmk"]
    cap["co"] += units["csrc_xmx"]

    values = {
        "tune_a":        tune,
        "bias_a":        bias,
        "damping":       damping,
        "nvt_v":         nvt,
        "cap_x_f":       cap["x"],
        "cap_y_f":       cap["y"],
        "beta_state":    units["beta_xk"],
        "beta_bias":     units["beta_xx"],
        "early_v":       units["early_xk"],
        "tau_input_s":   cap["u"] * nvt / bias,
        "tau_shift_u_s": cap["gu"] * nvt / tune,
        "tau_shift_y_s": cap["gy"] * nvt / tune + cap["k"] * nvt / state,
        "tau_replica_s": (cap["gx"] * nvt / tune + cap["xr"] * nvt / state
                          + cap["cr"] / units["gsrc_xmk"] + cap["fc"] / units["gmir_xmk"]),
        "tau_output_s":  cap["co"] / units["gsrc_xmx"] + BENCH_LOAD_OHM * BENCH_LOAD_F,
        "flicker_hz":    flicker_corner(noise, tune),
    }
    return Parameters.from_dict(values), cap
