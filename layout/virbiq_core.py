# =============================================================================
# virbiq_core.py  draws the integrator core INT1 and INT2
# =============================================================================

import os

import pya

# -----------------------------------------------------------------------------
# Device sizes, as in spice/virbiq_int1.spice and spice/virbiq_int2.spice
# -----------------------------------------------------------------------------

MIM_X         = "69u"    # side of a square unit on x, INT1, which also carries INT2's readout
MIM_Y         = "71u"    # on y, INT2, whose arrays and wiring are 0.3 pF lighter
CASCODE_W     = "2u"     # tuning cascodes at vct
CASCODE_L     = "1u"
FAST_W        = "20u"    # readout cascodes at vco, weak inversion at 6 uA
FAST_NG       = 4
MIRROR_W      = "4u"
MIRROR_L      = "2u"
MIRROR_NG     = 1

# -----------------------------------------------------------------------------
# Grid, in um
# -----------------------------------------------------------------------------

PITCH_X       = 5.8      # neighbouring npn13G2 cells share their substrate ring
PITCH_Y       = 6.21
BUS_WIDTH     = 0.4
BUS_PITCH     = 1.8
TRUNK_WIDTH   = 1.2
TRUNK_PITCH   = 2.4
BLOCK_GAP     = 12.0
MIM_GAP       = 4.0

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
OUT = globals().get("out", "build/layout") + "/"

LAYERS = {
    "GatPoly":     (5, 0),
    "NWell":       (31, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal4.text": (50, 25),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
}


def microns(value):
    return float(value.rstrip("u"))


class Core:
    """One top cell with its kit cells and straight wires."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.npn = layout.cell("npn13G2")
        self.stacks = {}
        self.trunks = {}

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(left, bottom, right, top))

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        key = (bottom, top, columns, rows)
        if key not in self.stacks:
            self.stacks[key] = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                                        "vn_columns": columns, "vn_rows": rows})
        self.place(self.stacks[key], x, y)

    # -------------------------------------------------------------------------
    # Junction arrays
    # -------------------------------------------------------------------------

    def array(self, x0, y0, rows, left_columns, right_columns=None):
        """rows: (collector, base, emitter) per row, bottom up. The rows meet
        vertical Metal3 buses in a channel between the left and right columns."""
        if right_columns is None:
            right_columns = left_columns
        nets = []
        for row in rows:
            for net in row:
                if net not in nets:
                    nets.append(net)
        channel = len(nets) * BUS_PITCH + 2.0
        left = [x0 + column * PITCH_X for column in range(left_columns)]
        right_start = left[-1] + 3.35 + channel + 3.35
        right = [right_start + column * PITCH_X for column in range(right_columns)]
        columns = left + right
        channel_left = left[-1] + 3.35
        bus_x = {net: channel_left + 1.0 + BUS_PITCH * (k + 0.5) for k, net in enumerate(nets)}
        ys = [y0 + k * PITCH_Y for k in range(len(rows))]

        for (collector, base, emitter), y in zip(rows, ys):
            for x in columns:
                self.place(self.npn, x, y)
            start, end = columns[0] - 0.975, columns[-1] + 0.975
            self.box("Metal1", start, y + 1.01, end, y + 1.25)
            self.box("Metal1", start, y - 1.26, end, y - 1.02)
            self.box("Metal2", columns[0] - 0.925, y - 0.785, columns[-1] + 0.925, y + 0.77)
            for net, level in ((collector, 1.13), (base, -1.14)):
                self.stack("Metal1", "Metal3", bus_x[net], y + level)
                self.box("Metal2", bus_x[net] - 0.4, y + level - 0.1, bus_x[net] + 0.4, y + level + 0.1)
            self.stack("Metal2", "Metal3", bus_x[emitter], y)

        for net, x in bus_x.items():
            self.bus(net, x, ys[0] - 1.5)
        return columns[-1] + 3.35

    def bus(self, net, x, bottom):
        self.trunks.setdefault(net, []).append(("Metal3", x, bottom))

    # -------------------------------------------------------------------------
    # MOS devices and substrate ties
    # -------------------------------------------------------------------------

    def nmos(self, x, y, drain, gate, source, width=CASCODE_W, length=CASCODE_L, fingers=1):
        """Returns the right edge of the device."""
        device = self.pcell("nmosHV", {"w": width, "l": length, "ng": str(fingers)})
        self.place(device, x, y)
        finger = microns(width) / fingers
        length = microns(length)
        if fingers == 1:
            gate_x = x + 0.34 + length / 2
            self.box("GatPoly", x + 0.34, y - 0.9, x + 0.34 + length, y - 0.18)
            self.stack("GatPoly", "Metal1", gate_x, y - 0.7)
            self.box("Metal1", gate_x - 0.3, y - 0.8, gate_x + 0.3, y - 0.6)
            self.stack("Metal1", "Metal3", gate_x, y - 0.7)
            self.box("Metal2", gate_x - 0.4, y - 0.8, gate_x + 0.4, y - 0.6)
            self.bus(gate, gate_x, y - 0.9)
        else:
            self.joined_gates(x, y, gate, length, fingers)
        strips = self.strips(x, y, drain, source, finger, length, fingers)
        self.ptap(x - 3.0, y)
        return strips[-1] + 0.5

    def ptap(self, x, y):
        tap = self.pcell("ptap1", {"w": "1u", "l": "1u"})
        self.place(tap, x, y)
        self.stack("Metal1", "Metal3", x + 0.5, y + 0.5)
        self.box("Metal2", x + 0.1, y + 0.4, x + 0.9, y + 0.6)
        self.bus("vss", x + 0.5, y + 0.3)

    def joined_gates(self, x, y, gate, length, fingers):
        """Gate fingers joined by Metal1 below the device, one bus to gate."""
        step = length + 0.38
        for k in range(fingers):
            gate_left = x + 0.34 + k * step
            self.box("GatPoly", gate_left, y - 1.2, gate_left + length, y - 0.18)
            self.stack("GatPoly", "Metal1", gate_left + length / 2, y - 1.0)
        self.box("Metal1", x + 0.34 + length / 2 - 0.3, y - 1.1,
                 x + 0.34 + (fingers - 1) * step + length / 2 + 0.3, y - 0.9)
        gate_x = x + 0.34 + length / 2
        self.stack("Metal1", "Metal3", gate_x, y - 1.0)
        self.box("Metal2", gate_x - 0.4, y - 1.1, gate_x + 0.4, y - 0.9)
        self.bus(gate, gate_x, y - 1.2)

    def strips(self, x, y, drain, source, finger, length, fingers):
        """Source and drain strips in turn, each with its bus; returns their x."""
        step = length + 0.38
        strips = [x + 0.15 + k * step for k in range(fingers + 1)]
        for k, strip in enumerate(strips):
            net = source if k % 2 == 0 else drain
            self.stack("Metal1", "Metal3", strip, y + finger / 2)
            self.box("Metal2", strip - 0.145, y + finger / 2 - 0.4, strip + 0.145, y + finger / 2 + 0.4)
            self.bus(net, strip, y + finger / 2 - 0.2)
        return strips

    def pmos(self, x, y, drain, gate, source):
        device = self.pcell("pmosHV", {"w": MIRROR_W, "l": MIRROR_L, "ng": str(MIRROR_NG)})
        self.place(device, x, y)
        finger = microns(MIRROR_W) / MIRROR_NG
        length = microns(MIRROR_L)
        self.joined_gates(x, y, gate, length, MIRROR_NG)
        strips = self.strips(x, y, drain, source, finger, length, MIRROR_NG)

        # well tie beside the last strip
        tie_x = strips[-1] + 1.4
        tap = self.pcell("ntap1", {"w": "1u", "l": "1u"})
        self.place(tap, tie_x, y + finger / 2 - 0.5)
        self.box("NWell", x - 0.62, y - 0.62, tie_x + 1.5, y + finger + 0.62)
        self.stack("Metal1", "Metal3", tie_x + 0.5, y + finger / 2)
        self.box("Metal2", tie_x + 0.1, y + finger / 2 - 0.1, tie_x + 0.9, y + finger / 2 + 0.1)
        self.bus(source, tie_x + 0.5, y + finger / 2 - 0.2)
        return tie_x + 2.0

    # -------------------------------------------------------------------------
    # State capacitors, a 2 x 2 block a half
    # -------------------------------------------------------------------------

    def capacitors(self, x0, y0, state, side):
        unit = self.pcell("cmim", {"w": side, "l": side})
        width, length = microns(side), microns(side)
        step_x, step_y = width + MIM_GAP, length + MIM_GAP
        for column in range(2):
            for row in range(2):
                self.place(unit, x0 + column * step_x, y0 + row * step_y)
        far = x0 + step_x + width
        top = y0 + step_y + length

        # plates joined across the gaps
        self.box("Metal5", x0 + width, y0 + 10, x0 + step_x, top - 10)
        self.box("Metal5", x0 + 10, y0 + length, far - 10, y0 + step_y)
        for k in range(2):
            middle_y = k * step_y + length / 2
            middle_x = k * step_x + width / 2
            self.box("TopMetal1", x0 + 10, y0 + middle_y - 5, far - 10, y0 + middle_y + 5)
            self.box("TopMetal1", x0 + middle_x - 5, y0 + 10, x0 + middle_x + 5, top - 10)

        # straps up to the trunks
        self.trunks.setdefault(state, []).append(("TopMetal1", x0 + width / 2, top - 10))
        self.trunks.setdefault("vss", []).append(("Metal5", far - 5, top))
        return far + BLOCK_GAP

    # -------------------------------------------------------------------------
    # Trunks, ports
    # -------------------------------------------------------------------------

    def finish(self, ports):
        base = self.cell.dbbox().top + 6.0
        order = list(ports) + sorted(net for net in self.trunks if net not in ports)
        right = self.cell.dbbox().right + 5.0
        text = self.layout.layer(*LAYERS["Metal4.text"])
        for k, net in enumerate(order):
            y = base + k * TRUNK_PITCH
            self.box("Metal4", -5.0, y - TRUNK_WIDTH / 2, right, y + TRUNK_WIDTH / 2)
            for layer, x, bottom in self.trunks.get(net, []):
                if layer == "TopMetal1":
                    self.box("TopMetal1", x - 5, bottom, x + 5, y + 1.6)
                    self.stack("Metal4", "TopMetal1", x, y, 2, 2)
                elif layer == "Metal5":
                    self.box("Metal5", x - 3, bottom, x + 3, y + 0.5)
                    self.stack("Metal4", "Metal5", x, y, 2, 2)
                else:
                    self.box("Metal3", x - BUS_WIDTH / 2, bottom, x + BUS_WIDTH / 2, y + 0.3)
                    self.stack("Metal3", "Metal4", x, y)
            if net in ports:
                self.cell.shapes(text).insert(pya.DText(net, pya.DTrans(-4.0, y)))


# =============================================================================
# Cells
# =============================================================================

def read_kit(layout):
    kit = pya.Layout()
    kit.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))

    # The kit's cell draws its emitter window twice, one shape over the
    # other, and the deck's count of emitters a chip (npn13G2.bR) takes both.
    # Merge them, which leaves the drawn geometry as it was.
    window = layout.layer(33, 0)
    for index in npn.called_cells():
        shapes = layout.cell(index).shapes(window)
        merged = pya.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)


def centroid(pairs, count):
    """Rows p n n p, repeated, for count rows of each half."""
    rows = []
    for k in range(count):
        first, second = pairs if k % 2 == 0 else pairs[::-1]
        rows += [first, second]
    return rows


# A junction of 232 units is eight rows of 29, 15 left of the bus channel and
# 14 right of it. Every row has the same columns, so the odd split leaves the
# p and n halves on one centroid.
ROWS_232      = 8
LEFT_232      = 15
RIGHT_232     = 14


def int1(layout):
    core = Core(layout, "virbiq_int1")
    arrays = [
        (("gup", "gup", "inp"), ("gun", "gun", "inn")),
        (("csp", "gup", "xp"), ("csn", "gun", "xn")),
        (("gyp", "gyp", "yp"), ("gyn", "gyn", "yn")),
        (("cfp", "gyp", "kp"), ("cfn", "gyn", "kn")),
        (("kp", "xp", "vss"), ("kn", "xn", "vss")),
        (("xp", "kp", "vss"), ("xn", "kn", "vss")),
    ]
    x = 0.0
    for pair in arrays:
        x = core.array(x + 3.35, 3.33, centroid(pair, ROWS_232), LEFT_232, RIGHT_232) + BLOCK_GAP
    for k, (drain, source) in enumerate((("vdd", "csp"), ("vdd", "csn"), ("vdd", "cfp"), ("vdd", "cfn"))):
        core.nmos(x + 4.0 + k * 8.0, 10.0, drain, "vct", source)
    x += 40.0
    x = core.capacitors(x, 0.0, "xp", MIM_X)
    x = core.capacitors(x, 0.0, "xn", MIM_X)
    core.finish(["vdd", "vss", "inp", "inn", "xp", "xn", "yp", "yn", "gup", "gun", "gyp", "gyn", "vct"])


def int2(layout):
    core = Core(layout, "virbiq_int2")
    # The readout and the replica diode carry all of x (232 units a half),
    # the level shift and the source I (64 units a half).
    arrays = [
        ((("crp", "xp", "vss"), ("crn", "xn", "vss")), ROWS_232, LEFT_232, RIGHT_232),
        ((("xrp", "xrp", "vss"), ("xrn", "xrn", "vss")), ROWS_232, LEFT_232, RIGHT_232),
        ((("gxp", "gxp", "xrp"), ("gxn", "gxn", "xrn")), 4, 8, 8),
        ((("csp", "gxp", "yp"), ("csn", "gxn", "yn")), 4, 8, 8),
    ]
    x = 0.0
    for pair, rows, left, right in arrays:
        x = core.array(x + 3.35, 3.33, centroid(pair, rows), left, right) + BLOCK_GAP
    for drain, source in (("fcp", "crp"), ("fcn", "crn")):
        x = core.nmos(x + 4.0, 10.0, drain, "vco", source, FAST_W, CASCODE_L, FAST_NG) + 1.0
    for k, (drain, source) in enumerate((("vdd", "csp"), ("vdd", "csn"))):
        core.nmos(x + 4.0 + k * 8.0, 10.0, drain, "vct", source)
    x += 20.0
    for drain, gate in (("fcp", "fcp"), ("xrp", "fcp"), ("fcn", "fcn"), ("xrn", "fcn")):
        x = core.pmos(x, 10.0, drain, gate, "vdd")
    x += BLOCK_GAP
    x = core.capacitors(x, 0.0, "yp", MIM_Y)
    x = core.capacitors(x, 0.0, "yn", MIM_Y)
    core.finish(["vdd", "vss", "xp", "xn", "yp", "yn", "gxp", "gxn", "xrp", "xrn", "vct", "vco"])


def main():
    os.makedirs(OUT, exist_ok=True)
    for draw, name in ((int1, "virbiq_int1"), (int2, "virbiq_int2")):
        layout = pya.Layout()
        layout.dbu = 0.001
        read_kit(layout)
        draw(layout)
        layout.cell(name).write(OUT + name + ".gds")


main()
