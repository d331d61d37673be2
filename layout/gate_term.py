import math
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import GRID, KIT_LIBRARY, Drawing, load_sizing, snap, um  # noqa: E402

# GEOMETRY (um)
SOURCE_BAR = (0.5, 0.9)       # beyond the active area, from its edge
# Two rows of gate contacts, so the feedback path into the gates stays short of resistance
GATE_POLY = (0.18, 0.84)
GATE_METAL = (0.20, 0.82)
GATE_CONTACT = (0.25, 0.77)
STACK_GAP = 2.0               # from MF's active top to MN's active bottom
SPLIT_GAP = 0.8               # between the two halves of MP at the axis
TIE_GAP = 0.4                 # from a source bar to its tie
TIE_HEIGHT = 1.0
STRAP_HEIGHT = 2.4
RF_CLEARANCE = 0.3            # from the rppd implant to the gate poly and the NWell
TI_COLUMN = 2.0               # width of each ti column beside the inverter
TI_OFFSET = 0.9               # from the to plate to each ti column
CAP_OVER_STRAP = 3.0          # from the VDD strap to the first capacitor
CAP_GAP = 2.0                 # between the MIM edges of neighbouring capacitors
BRIDGE = 10.0                 # width of the plate bridges between capacitors
IN_STACK = (2.0, 3.0)         # least width and height of the TopMetal1 to Metal1 stack of `in`
IN_OVER_CAP = 1.4             # from the last MIM edge to that stack
EDGE_MARGIN = 1.0             # from the widest transistor to the side edges
TIE_REACH = 20.0              # LU.b of the kit's deck, held for the NWell tie too
RPPD_PAD = 0.43               # contact head of the rppd PCell beyond its body
RPPD_IMPLANT = 0.61           # pSD of the rppd PCell beyond its body
NWELL_OVERHANG = 0.31         # NWell of the pmos PCell beyond its active area
NWELL = (31, 0)


class Transistor:
    """A MOS PCell centred on the axis, or two halves mirrored about it.

    The source bar and the gate bar lie below and above the active area, and the other way
    round when the device is flipped. An odd finger count ends in a source on one side and a
    drain on the other, so such a device is drawn whole and breaks the mirror symmetry.
    """

    def __init__(self, drawing, kind, width, length, fingers, bottom, flip=False, split=False, name=""):
        self.drawing, self.flip = drawing, flip
        split = split and fingers % 2 == 0
        pieces = 2 if split else 1
        finger_width = width * 1e6 / fingers
        if abs(finger_width / 0.01 - round(finger_width / 0.01)) > 1e-6:
            raise RuntimeError(f"{name}_w over {name}_ng gives fingers of {finger_width:g} um, "
                               "which is no multiple of 10 nm")
        self.finger_width = snap(finger_width)
        parameters = {"w": um(width / pieces), "l": um(length), "ng": fingers // pieces}
        probe = drawing.layout.create_cell(kind, KIT_LIBRARY, parameters)
        active = probe.dbbox_per_layer(drawing.layer("Activ"))
        if split:
            x = snap(-SPLIT_GAP / 2 - active.right)
        else:
            x = snap(-(active.left + active.right) / 2)
            if abs(2 * x + active.left + active.right) > GRID / 2:
                raise RuntimeError(f"{name} is {active.width():g} um wide and cannot be centred on the "
                                   f"{GRID * 1e3:g} nm grid")
        self.bottom = snap(bottom)
        self.top = snap(bottom + self.finger_width)
        origin = self.top if flip else self.bottom
        self.variant = drawing.device(kind, parameters, x, origin, mirror=split, flip=flip)

        # Strips and gates in the PCell's own order, then on both sides of the axis
        metal = _pieces(self.variant, drawing.layer("Metal1"))
        poly = _pieces(self.variant, drawing.layer("GatPoly"))
        if len(metal) != fingers // pieces + 1 or len(poly) != fingers // pieces:
            raise RuntimeError(f"{kind} PCell gave {len(metal)} strips and {len(poly)} gates "
                               f"for {fingers // pieces} fingers")
        self.sources, self.drains, self.gates = [], [], []
        copies = [(x, 1)] + ([(-x, -1)] if split else [])
        for shift, sign in copies:
            place = [tuple(sorted((shift + sign * left, shift + sign * right))) for left, right in metal]
            self.sources += place[0::2]
            self.drains += place[1::2]
            self.gates += [tuple(sorted((shift + sign * left, shift + sign * right))) for left, right in poly]
        for group in (self.sources, self.drains, self.gates):
            group.sort()
        outline = self.variant.dbbox()
        self.left = min(x + outline.left, -(x + outline.left)) if split else x + outline.left
        self.right = -self.left
        self.active = (min(self.sources[0][0], self.drains[0][0]) - 0.07, self.bottom,
                       max(self.sources[-1][1], self.drains[-1][1]) + 0.07, self.top)

    def _outward(self, near, far):
        """A band from `near` to `far` um beyond the source side of the active area."""
        if self.flip:
            return self.top + near, self.top + far
        return self.bottom - far, self.bottom - near

    def _inward(self, near, far):
        """A band on the gate side."""
        if self.flip:
            return self.bottom - far, self.bottom - near
        return self.top + near, self.top + far

    def source_bar(self):
        drawing = self.drawing
        low, high = self._outward(*SOURCE_BAR)
        edge = self.top - 0.1 if self.flip else self.bottom + 0.1
        for left, right in self.sources:
            drawing.box("Metal1", left, min(edge, low), right, max(edge, high))
        drawing.box("Metal1", self.sources[0][0], low, self.sources[-1][1], high)
        return low, high

    def drain_plate(self, low=None, high=None):
        """Via1 on every drain strip and a Metal2 plate over them, stretched to `low` and `high`."""
        drawing = self.drawing
        inner_low, inner_high = self.bottom + 0.15, self.top - 0.15
        for left, right in self.drains:
            centre = (left + right) / 2
            drawing.box("Metal1", centre - 0.105, inner_low, centre + 0.105, inner_high)
            drawing.via_array("Via1", centre - 0.095, inner_low + 0.05, centre + 0.095, inner_high - 0.05)
        plate_left, plate_right = self.drains[0][0] - 0.15, self.drains[-1][1] + 0.15
        drawing.box("Metal2", plate_left, inner_low if low is None else low,
                    plate_right, inner_high if high is None else high)
        return plate_left, plate_right

    def gate_bar(self, reach=0.0):
        """Poly across every gate, contacted, and a Metal1 bar out to +-`reach` or the outer gates."""
        drawing = self.drawing
        left, right = self.gates[0][0], self.gates[-1][1]
        poly_low, poly_high = self._inward(*GATE_POLY)
        contact_low, contact_high = self._inward(*GATE_CONTACT)
        metal_low, metal_high = self._inward(*GATE_METAL)
        drawing.box("GatPoly", left, poly_low, right, poly_high)
        for gate_left, gate_right in _runs(self.gates):
            drawing.via_array("Cont", gate_left + 0.07, contact_low, gate_right - 0.07, contact_high)
        drawing.box("Metal1", min(left, -reach), metal_low, max(right, reach), metal_high)
        return metal_low, metal_high


def _pieces(variant, layer):
    """Merged shapes of one layer of a PCell as (left, right), in x order."""
    region = pya.Region(variant.begin_shapes_rec(layer))
    region.merge()
    boxes = sorted((polygon.bbox().to_dtype(variant.layout().dbu) for polygon in region.each()),
                   key=lambda box: box.left)
    return [(box.left, box.right) for box in boxes]


def _runs(gates):
    """Gates grouped into runs without a gap wider than a finger pitch, so no contact lands between halves."""
    runs = [list(gates[0])]
    for left, right in gates[1:]:
        if left - runs[-1][1] > 1.0:
            runs.append([left, right])
        else:
            runs[-1][1] = right
    return runs


def resistor(drawing, width, length, bottom):
    """An rppd PCell centred on the axis with its body from `bottom` up; returns its two pads."""
    width_um = snap(width * 1e6)
    x = snap(-width_um / 2)
    if abs(2 * x + width_um) > GRID / 2:
        raise RuntimeError(f"an rppd of {width_um:g} um cannot be centred on the {GRID * 1e3:g} nm grid")
    variant = drawing.device("rppd", {"w": um(width), "l": um(length), "b": 0, "ps": "0.18u"}, x, snap(bottom))
    pads = sorted((shape.dbbox() for shape in variant.each_shape(drawing.layer("Metal1"))), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise RuntimeError(f"rppd PCell gave {len(pads)} contact pads")
    outline = variant.dbbox().moved(x, snap(bottom))
    return [pad.moved(x, snap(bottom)) for pad in pads], outline


def _pmos_half(drawing, cell):
    """Half the width of MP as drawn, from a probe of the PCell."""
    fingers = cell["mp_ng"]
    pieces = 2 if fingers % 2 == 0 else 1
    parameters = {"w": um(cell["mp_w"] / pieces), "l": um(cell["m_l"]), "ng": fingers // pieces}
    box = drawing.layout.create_cell("pmos", KIT_LIBRARY, parameters).dbbox()
    return box.width() + SPLIT_GAP / 2 if pieces == 2 else box.width() / 2


def tie(drawing, kind, half_width, bottom):
    """A kit tie (ptap1 or ntap1) of TIE_HEIGHT, centred on the axis."""
    width = snap(2 * half_width)
    drawing.device(kind, {"w": f"{width:g}u", "l": f"{TIE_HEIGHT:g}u"}, -width / 2, bottom)
    return (-width / 2, bottom, width / 2, bottom + TIE_HEIGHT)


def reach(active, tie_box):
    """Farthest distance from any point of an active rectangle to a tie rectangle."""
    left, bottom, right, top = active
    tie_left, tie_bottom, tie_right, tie_top = tie_box
    worst = 0.0
    for x in (left, right):
        for y in (bottom, top):
            dx = max(tie_left - x, 0.0, x - tie_right)
            dy = max(tie_bottom - y, 0.0, y - tie_top)
            worst = max(worst, math.hypot(dx, dy))
    return worst


def main():
    data = load_sizing(globals().get("sizing"))
    if "gate_term" not in data:
        raise RuntimeError("the sizing has no gate_term section")
    cell = data["gate_term"]
    drawing = Drawing("gate_term")
    nwell = drawing.layout.layer(*NWELL)

    cap_width = snap(cell["cc_w"] * 1e6)
    cap_height = snap(cell["cc_l"] * 1e6)

    # CAPACITOR COLUMNS
    # An even count of four or more stands in two mirrored columns, any other count in one column
    # on the axis. There a square of an odd number of grid steps sits half a step right of the axis.
    count = int(cell["cc_m"])
    paired = count % 2 == 0 and count >= 4
    cap_x = snap(-CAP_GAP / 2 - cap_width) if paired else snap(-cap_width / 2)
    rows = count // 2 if paired else count

    # FOOTER AND NMOS, STACKED ON THE AXIS
    mf = Transistor(drawing, "nmos", cell["mf_w"], cell["mf_l"], cell["mf_ng"], 0.0, name="mf")
    mn = Transistor(drawing, "nmos", cell["mn_w"], cell["m_l"], cell["mn_ng"], mf.top + STACK_GAP, name="mn")
    mf_source_low, _ = mf.source_bar()
    mn_source_low, mn_source_high = mn.source_bar()
    mf.drain_plate(high=mn_source_high + 0.05)
    overlap_left = max(mf.drains[0][0] - 0.15, mn.sources[0][0])
    overlap_right = min(mf.drains[-1][1] + 0.15, mn.sources[-1][1])
    drawing.via_array("Via1", overlap_left + 0.05, mn_source_low + 0.105, overlap_right - 0.05,
                      mn_source_high - 0.105)

    # EN BAR TO BOTH SIDE EDGES
    # The cell is as wide as the capacitors, or as the widest transistor when that is wider.
    cap_half = snap(max(-cap_x, cap_x + cap_width) + 0.6)
    pmos_half = _pmos_half(drawing, cell)
    half = snap(max(cap_half, mf.right + EDGE_MARGIN, -mf.left + EDGE_MARGIN, pmos_half + EDGE_MARGIN))
    en_low, en_high = mf.gate_bar()
    drawing.box("Metal1", -half, en_low, half, en_high)

    # VSS STRAP ALONG THE BOTTOM EDGE ON METAL1 TO METAL3, TO BOTH SIDE EDGES, SUBSTRATE TIE UNDER IT
    strap_top = mf_source_low - TIE_GAP
    strap_bottom = strap_top - STRAP_HEIGHT
    ptap = tie(drawing, "ptap1", half - 0.5, strap_bottom + (STRAP_HEIGHT - TIE_HEIGHT) / 2)
    drawing.stack("Metal1", "Metal3", -half, strap_bottom, half, strap_top)
    drawing.box("Metal1", mf.sources[0][0], strap_top - 0.1, mf.sources[-1][1], mf_source_low + 0.1)
    vss_y = (strap_bottom + strap_top) / 2

    # FEEDBACK RESISTOR BETWEEN THE TWO GATE BARS
    rf_bottom = snap(mn.top + GATE_POLY[1] + RF_CLEARANCE + RPPD_IMPLANT)
    rf_pads, rf_outline = resistor(drawing, cell["rf_w"], cell["rf_l"], rf_bottom)

    # PMOS IN TWO MIRRORED HALVES, FLIPPED SO ITS GATE BAR FACES THE NMOS
    mp_bottom = snap(rf_outline.top + RF_CLEARANCE + GATE_POLY[1] + NWELL_OVERHANG)
    mp = Transistor(drawing, "pmos", cell["mp_w"], cell["m_l"], cell["mp_ng"], mp_bottom, flip=True,
                    split=True, name="mp")

    # TO: BOTH DRAIN PLATES AND THE RF TOP PAD ON METAL2
    to_left, to_right = mn.drain_plate(high=mp.bottom + 0.15)
    mp.drain_plate()
    top_pad = rf_pads[1]
    drawing.via_array("Via1", top_pad.left + 0.05, top_pad.bottom + 0.05, top_pad.right - 0.05, top_pad.top - 0.05)
    if top_pad.left < to_left or top_pad.right > to_right:
        drawing.box("Metal2", top_pad.left, top_pad.bottom, top_pad.right, mp.bottom + 0.15)

    # TI: BOTH GATE BARS AND THE RF BOTTOM PAD, JOINED IN TWO COLUMNS BESIDE THE TO PLATE
    column_inner = snap(max(-to_left, to_right, rf_outline.right) + TI_OFFSET)
    column_outer = column_inner + TI_COLUMN
    mn_gate_low, mn_gate_high = mn.gate_bar(reach=column_outer)
    mp_gate_low, mp_gate_high = mp.gate_bar(reach=column_outer)
    drawing.box("Metal1", rf_pads[0].left, mn_gate_low, rf_pads[0].right, rf_pads[0].top)
    for left, right in ((-column_outer, -column_inner), (column_inner, column_outer)):
        drawing.stack("Metal1", "Metal4", left, mn_gate_low, right, mp_gate_high)

    # VDD STRAP ACROSS THE CELL ABOVE THE PMOS ON METAL1 TO METAL3, TO BOTH SIDE EDGES, NWELL TIE UNDER IT
    mp_source_low, mp_source_high = mp.source_bar()
    vdd_bottom = mp_source_low
    vdd_top = vdd_bottom + STRAP_HEIGHT + TIE_GAP
    ntap = tie(drawing, "ntap1", mp.right - 0.5, mp_source_high + TIE_GAP)
    drawing.stack("Metal1", "Metal3", -half, vdd_bottom, half, vdd_top)
    well_half = max(mp.right, ntap[2] + 0.24)
    drawing.cell.shapes(nwell).insert(pya.DBox(-well_half, mp.bottom - NWELL_OVERHANG, well_half, ntap[3] + 0.24))
    vdd_y = (vdd_bottom + vdd_top) / 2

    # TIE DISTANCES
    for name, device, tie_box in (("mf", mf, ptap), ("mn", mn, ptap), ("mp", mp, ntap)):
        distance = reach(device.active, tie_box)
        if distance > TIE_REACH:
            raise RuntimeError(f"{name} reaches {distance:.2f} um from its tie, more than {TIE_REACH:g} um")

    # COUPLING CAPACITORS ABOVE THE INVERTER
    cap_bottoms = [snap(vdd_top + CAP_OVER_STRAP + index * (cap_height + CAP_GAP)) for index in range(rows)]
    plates = []
    for bottom in cap_bottoms:
        variant = drawing.device("cmim", {"w": um(cell["cc_w"]), "l": um(cell["cc_l"])}, cap_x, bottom, mirror=paired)
        plates.append(variant.dbbox_per_layer(drawing.layer("TopMetal1")).moved(cap_x, bottom))

    # Bottom plates merge on Metal5 across every gap, top plates meet through TopMetal1 bridges.
    for lower, upper in zip(cap_bottoms, cap_bottoms[1:]):
        drawing.box("Metal5", -cap_half, lower + cap_height, cap_half, upper)
    centre = snap(cap_x + cap_width / 2) if paired else 0.0
    for lower, upper in zip(plates, plates[1:]):
        drawing.box("TopMetal1", centre - BRIDGE / 2, lower.top - 1.0, centre + BRIDGE / 2, upper.bottom + 1.0,
                    mirror=paired)
    if paired:
        drawing.box("Metal5", -CAP_GAP / 2, cap_bottoms[0], CAP_GAP / 2, cap_bottoms[-1] + cap_height)
        for plate in plates:
            middle = (plate.bottom + plate.top) / 2
            drawing.box("TopMetal1", plate.right - 1.0, middle - BRIDGE / 2, -plate.right + 1.0, middle + BRIDGE / 2)

    # TI UP TO THE BOTTOM PLATES ON METAL4, WITH A METAL5 TAB BELOW THE FIRST CAPACITOR
    tab_bottom = vdd_top + 0.5
    tab_top = cap_bottoms[0] - 0.6
    drawing.box("Metal5", -column_outer, tab_bottom, column_outer, cap_bottoms[0])
    for left, right in ((-column_outer, -column_inner), (column_inner, column_outer)):
        drawing.box("Metal4", left, mp_gate_low, right, tab_top)
        drawing.via_array("Via4", left + 0.05, tab_bottom + 0.05, right - 0.05, tab_top - 0.05)

    # IN: TOP PLATES DOWN TO THE SHUNT RESISTOR ABOVE THE LAST CAPACITOR
    last_top = cap_bottoms[-1] + cap_height
    stack_bottom = snap(last_top + IN_OVER_CAP)
    stack_top = stack_bottom + IN_STACK[1]
    stack_half = snap(max(IN_STACK[0], cell["rsh_w"] * 1e6) / 2)
    drawing.stack("Metal1", "TopMetal1", -stack_half, stack_bottom, stack_half, stack_top)
    # The link starts 2 um into the plates, so that its corners keep TM1.a from the gap between two columns.
    link_half = max(stack_half, -plates[-1].right + 1.0) if paired else stack_half
    drawing.box("TopMetal1", -link_half, plates[-1].top - 2.0, link_half, stack_top)
    rsh_pads, _ = resistor(drawing, cell["rsh_w"], cell["rsh_l"], stack_top + RPPD_PAD - 0.2)
    drawing.box("Metal1", rsh_pads[0].left, stack_top - 0.2, rsh_pads[0].right, rsh_pads[0].top)

    # PORTS
    drawing.label("Metal3", "vss", 0.0, vss_y)
    drawing.label("Metal3", "vdd", 0.0, vdd_y)
    drawing.label("Metal1", "en", 0.0, (en_low + en_high) / 2)
    drawing.label("TopMetal1", "in", 0.0, (stack_bottom + stack_top) / 2)
    drawing.label("Metal1", "gl", 0.0, rsh_pads[1].center().y)

    target = globals().get("output") or "build/gds/gate_term.gds"
    drawing.write(target)


main()
