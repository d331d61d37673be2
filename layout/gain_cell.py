import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import Drawing, axis_errors, load_sizing, snap, um  # noqa: E402

# GEOMETRY (um)
SOURCE_BAR = (0.5, 0.9)       # below the active area, from its bottom edge
GATE_POLY = (0.18, 0.48)      # above the active area
GATE_METAL = (0.20, 0.46)
GATE_CONTACT = (0.25, 0.41)
STACK_GAP = 2.0               # from the lower device's active top to the upper one's active bottom
COLUMN_GAP = 1.5
TIE_HEIGHT = 0.8
CAP_GAP = 2.0                 # from the axis to each MIM edge
CAP_OVER_BIAS = 3.0           # from the vb3 bar to the capacitor origin
CAP_OVER_DEVICES = 2.0        # from the top of every device below the capacitors
BAR_OVER_DEVICES = 1.0        # from the upper transistors' active top to the vb3 bar
TIE_REACH = 12.0              # from the tie to the far edge of every transistor


class Transistor:
    """An nmos PCell with a source bar below, a drain plate on Metal2 and a gate bar above."""

    def __init__(self, drawing, width, length, fingers, x, y, mirror):
        x, y = snap(x), snap(y)
        self.drawing = drawing
        self.finger_width = snap(width * 1e6 / fingers)
        self.variant = drawing.device("nmos", {"w": um(width), "l": um(length), "ng": fingers}, x, y, mirror=mirror)
        self.mirror = mirror
        box = self.variant.dbbox()
        self.left, self.right = x + box.left, x + box.right
        self.bottom, self.top = y, y + self.finger_width
        metal1 = drawing.layer("Metal1")
        strips = sorted((shape.dbbox() for shape in self.variant.each_shape(metal1)), key=lambda b: b.left)
        self.strips = [(x + strip.left, x + strip.right) for strip in strips]
        poly = drawing.layer("GatPoly")
        gates = sorted((shape.dbbox() for shape in self.variant.each_shape(poly)), key=lambda b: b.left)
        self.gates = [(x + gate.left, x + gate.right) for gate in gates]
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"nmos PCell gave {len(self.strips)} strips and {len(self.gates)} gates for {fingers} fingers")

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def source_bar(self):
        drawing, low, high = self.drawing, self.bottom - SOURCE_BAR[1], self.bottom - SOURCE_BAR[0]
        for left, right in self.sources:
            drawing.box("Metal1", left, high, right, self.bottom + 0.1, mirror=self.mirror)
        drawing.box("Metal1", self.sources[0][0], low, self.sources[-1][1], high, mirror=self.mirror)
        return low, high

    def drain_plate(self, top=None):
        """Via1 on every drain strip and a Metal2 plate over them, up to `top` if given."""
        drawing = self.drawing
        low, high = self.bottom + 0.15, self.top - 0.15
        for left, right in self.drains:
            centre = (left + right) / 2
            drawing.box("Metal1", centre - 0.105, low, centre + 0.105, high, mirror=self.mirror)
            drawing.via_array("Via1", centre - 0.095, low + 0.05, centre + 0.095, high - 0.05, mirror=self.mirror)
        plate_left, plate_right = self.drains[0][0] - 0.15, self.drains[-1][1] + 0.15
        drawing.box("Metal2", plate_left, low, plate_right, top if top is not None else high, mirror=self.mirror)
        return plate_left, plate_right, low, high

    def gate_bar(self, reach_left=0.0, reach_right=0.0):
        drawing = self.drawing
        left, right = self.gates[0][0], self.gates[-1][1]
        drawing.box("GatPoly", left, self.top + GATE_POLY[0], right, self.top + GATE_POLY[1], mirror=self.mirror)
        drawing.via_array("Cont", left + 0.07, self.top + GATE_CONTACT[0], right - 0.07, self.top + GATE_CONTACT[1],
                          mirror=self.mirror)
        drawing.box("Metal1", left - reach_left, self.top + GATE_METAL[0], right + reach_right, self.top + GATE_METAL[1],
                    mirror=self.mirror)
        return self.top + GATE_METAL[0], self.top + GATE_METAL[1]


def cascode(drawing, lower, upper, x, y, mirror):
    """Two stacked transistors; the lower drain plate reaches the upper source bar."""
    bottom = Transistor(drawing, *lower, x, y, mirror)
    top = Transistor(drawing, *upper, x, y + bottom.finger_width + STACK_GAP, mirror)
    bottom.source_bar()
    low, high = top.source_bar()
    left, right, _, _ = bottom.drain_plate(top=high + 0.05)
    overlap_left = max(left, top.sources[0][0])
    overlap_right = min(right, top.sources[-1][1])
    drawing.via_array("Via1", overlap_left + 0.05, low + 0.105, overlap_right - 0.05, high - 0.105, mirror=mirror)
    top.drain_plate()
    return bottom, top


def resistor(drawing, width, length, x, y, mirror=False):
    """An rppd PCell with its body from y to y + length; returns the two contact pads."""
    x, y = snap(x), snap(y)
    variant = drawing.device("rppd", {"w": um(width), "l": um(length), "b": 0, "ps": "0.18u"}, x, y, mirror=mirror)
    pads = sorted((shape.dbbox() for shape in variant.each_shape(drawing.layer("Metal1"))), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise RuntimeError(f"rppd PCell gave {len(pads)} contact pads")
    return [pya_box.moved(x, y) for pya_box in pads]


def main():
    data = load_sizing(globals().get("sizing"))
    cell = data["gain_cell"]
    errors = axis_errors(cell)
    if errors:
        raise RuntimeError("the first stage cannot be mirror-symmetric about the axis: " + "; ".join(errors))
    drawing = Drawing("gain_cell")

    def size(device):
        return cell[f"{device}_w"], cell[f"{device}_l"], cell[f"{device}_ng"]

    # FIRST STAGE ON THE AXIS
    centre_width = _device_width(drawing, *size("m1"))
    m1, m2 = cascode(drawing, size("m1"), size("m2"), -centre_width / 2, 0.0, mirror=False)

    # SECOND STAGES, A ON THE LEFT
    # The columns widen for a load or damping resistor wider than its transistors.
    side_width = _device_width(drawing, *size("m3"))
    column_width = max(side_width, _resistor_width(drawing, cell["rg_w"], cell["rg_l"]))
    r1_half = _resistor_width(drawing, cell["r1_w"], cell["r1_l"]) / 2
    column_left = snap(min(m1.left, -r1_half) - COLUMN_GAP - column_width)
    side_right = snap(column_left + (column_width + side_width) / 2)
    side_left = side_right - side_width
    m3, m4 = cascode(drawing, size("m3"), size("m4"), side_left, 0.0, mirror=True)

    # M4 GATE DAMPING RESISTOR ABOVE M4
    rg_width = cell["rg_w"] * 1e6
    gate_low, gate_high = m4.gate_bar()
    rg_x = snap((m4.left + m4.right) / 2 - rg_width / 2)
    rg_y = snap(m4.top + 1.2)
    rg_pads = resistor(drawing, cell["rg_w"], cell["rg_l"], rg_x, rg_y, mirror=True)
    drawing.box("Metal1", rg_pads[0].left, gate_low + 0.1, rg_pads[0].right, rg_pads[0].top, mirror=True)
    lg_pad = rg_pads[1]

    # M3 GATE, BIAS RESISTOR AND THE ROUTE TO THE COUPLING CAPACITOR
    rb_width = cell["rb_w"] * 1e6
    stack_right = column_left - 0.6
    stack_left = stack_right - 0.6
    rb_right = stack_left - 0.8
    rb_left = snap(rb_right - rb_width)
    m3_low, m3_high = m3.gate_bar(reach_left=m3.gates[0][0] - rb_left)
    rb_y = snap((m3_low + m3_high) / 2 + 0.28)
    rb_pads = resistor(drawing, cell["rb_w"], cell["rb_l"], rb_left, rb_y, mirror=True)
    stack_bottom, stack_top = m3_low - 0.17, m3_high + 0.17
    drawing.stack("Metal1", "Metal3", stack_left, stack_bottom, stack_right, stack_top, mirror=True)

    # FIRST STAGE GATES AND LOAD
    g_low, g_high = m1.gate_bar()
    vc1_low, vc1_high = m2.gate_bar()
    r1_width = cell["r1_w"] * 1e6
    r1_pads = resistor(drawing, cell["r1_w"], cell["r1_l"], snap(-r1_width / 2), snap(m2.top + 1.6))

    # SUBSTRATE TIE ALONG THE BOTTOM
    tie_top = m1.bottom - SOURCE_BAR[1] - 0.4
    tie_bottom = tie_top - TIE_HEIGHT
    tie_left = rb_left - 1.0
    drawing.box("Activ", tie_left, tie_bottom, -tie_left, tie_top)
    drawing.box("pSD", tie_left - 0.03, tie_bottom - 0.03, -tie_left + 0.03, tie_top + 0.03)
    drawing.via_array("Cont", tie_left + 0.07, tie_bottom + 0.07, -tie_left - 0.07, tie_top - 0.07)
    drawing.box("Metal1", tie_left, tie_bottom, -tie_left, m1.bottom - SOURCE_BAR[0])

    for transistor in (m1, m2, m3, m4):
        reach = transistor.top - tie_top
        if reach > TIE_REACH:
            raise RuntimeError(f"an nmos reaches {reach:.2f} um from the substrate tie, "
                               f"more than {TIE_REACH:g} um")

    # BIAS BAR, RAISED OVER THE DRAIN PLATES WHEN RB IS SHORT
    vb3_pad = rb_pads[1]
    bar_bottom = max(vb3_pad.bottom, max(m2.top, m4.top) + BAR_OVER_DEVICES)
    bar_top = bar_bottom + vb3_pad.height()
    drawing.stack("Metal1", "Metal2", vb3_pad.left, vb3_pad.bottom, vb3_pad.right, vb3_pad.top, mirror=True)
    drawing.box("Metal2", vb3_pad.left, vb3_pad.bottom, vb3_pad.right, bar_top, mirror=True)
    drawing.box("Metal2", vb3_pad.left, bar_bottom, -vb3_pad.left, bar_top)

    # COUPLING CAPACITORS
    cap_width = cell["cc_w"] * 1e6
    devices_top = max(box.top for _, box in drawing.placed)
    cap_bottom = snap(max(bar_top + CAP_OVER_BIAS, devices_top + CAP_OVER_DEVICES))
    cap_x = -CAP_GAP - cap_width
    capacitor = drawing.device("cmim", {"w": um(cell["cc_w"]), "l": um(cell["cc_l"])}, cap_x, cap_bottom, mirror=True)
    top_plate = capacitor.dbbox_per_layer(drawing.layer("TopMetal1")).moved(cap_x, cap_bottom)
    ga_top = cap_bottom - 0.5
    drawing.box("Metal3", stack_left, stack_bottom, stack_right, ga_top, mirror=True)
    drawing.stack("Metal3", "Metal5", stack_left, ga_top - 0.8, stack_right, cap_bottom - 0.6, mirror=True)

    # Metal5 runs sideways to the bottom plate when the gate route lies outside a small capacitor.
    landing = min(max((stack_left + stack_right) / 2, cap_x + 1.0), cap_x + cap_width - 1.0)
    drawing.box("Metal5", min(stack_left, landing - 0.3), ga_top - 0.8, max(stack_right, landing + 0.3), cap_bottom,
                mirror=True)

    # INTERSTAGE NODE UP TO THE TOP PLATES
    plate_low, plate_high = m2.bottom + 0.15, m2.top - 0.15
    drawing.stack("Metal2", "TopMetal1", -1.0, plate_low + 0.5, 1.0, plate_high - 0.5)
    drawing.box("TopMetal1", top_plate.right - 1.0, plate_low + 0.5, -top_plate.right + 1.0, top_plate.top)

    # PORTS
    drawing.label("Metal1", "vss", 0.0, (tie_bottom + tie_top) / 2)
    drawing.label("Metal1", "g", 0.0, (g_low + g_high) / 2)
    drawing.label("Metal1", "vc1", 0.0, (vc1_low + vc1_high) / 2)
    drawing.label("Metal1", "ld1_1", 0.0, r1_pads[0].center().y)
    drawing.label("Metal1", "vdd1", 0.0, r1_pads[1].center().y)
    drawing.label("Metal2", "ld1_2", 0.0, (plate_low + plate_high) / 2 - 1.2)
    drawing.label("Metal2", "vb3", 0.0, (bar_bottom + bar_top) / 2)
    drawing.label("Metal1", "lg_a", lg_pad.center().x, lg_pad.center().y, mirror_text="lg_b")
    drawing.label("Metal2", "ld2_a", (m4.left + m4.right) / 2, (m4.bottom + m4.top) / 2, mirror_text="ld2_b")

    target = globals().get("output") or "build/gds/gain_cell.gds"
    drawing.write(target)


def _device_width(drawing, width, length, fingers):
    variant = drawing.layout.create_cell("nmos", "SG13_dev", {"w": um(width), "l": um(length), "ng": fingers})
    return variant.dbbox().width()


def _resistor_width(drawing, width, length):
    parameters = {"w": um(width), "l": um(length), "b": 0, "ps": "0.18u"}
    return drawing.layout.create_cell("rppd", "SG13_dev", parameters).dbbox().width()


main()
