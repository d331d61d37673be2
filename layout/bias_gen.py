import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pya  # noqa: E402

from draw import Drawing, load_sizing, snap, um  # noqa: E402

# GEOMETRY (um)
PIECE_GAP = 0.7               # between neighbouring device outlines in a row
GROUP_GAP = 2.0
GATE_PAD = 0.45               # from a piece's active edge to its gate contact
GATE_POLY = (0.18, 0.48)      # above the active area
GATE_METAL = (0.20, 0.46)
GATE_CONTACT = (0.25, 0.41)
RAIL = (-1.8, -0.5)           # Metal1 rail below the row's active bottom
TIE = (-1.8, -1.0)            # tie diffusion inside the rail
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
WIDE_TRACK = 1.6              # the top channel's tracks of the capacitor nets and vss
CHANNEL_MARGIN = 0.6
ROW_GAP = 2.6                 # from a channel's top track to the next row's active bottom
SPINE_WIDTH = 1.2
SPINE_PITCH = 2.0
STRAP_WIDTH = 3.0             # vdd and vss on Metal4, from the bottom edge to the top edge
STRAP_GAP = 1.5
CAP_GAP = 1.0                 # between the Metal5 plates of neighbouring units, for TM1.b between their top plates
CAP_ROW_GAP = 6.0
TAB = 2.4                     # side of the via landing below each capacitor
DROP_WIDTH = 1.0
DROP_CLEARANCE = 3.2          # between the centres of two capacitor drops
TIE_REACH = 20.0              # LU.b for N+ in PWell, held alike for P+ in NWell

RAILS = {"nmos": "vss", "pmos": "vdd"}


@dataclass
class Piece:
    """One PCell: a MOS with a net on each diffusion strip and one gate net, or a resistor."""
    name: str
    kind: str
    finger_width: float       # metres
    length: float             # metres
    strips: list
    gate: str = None
    sizing: str = None        # the prefix of its values in the sizing, for messages

    @property
    def fingers(self):
        return len(self.strips) - 1


def transistor(name, kind, width, length, fingers, drain, gate, source, prefix=None):
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Piece(name, kind, width / fingers, length, strips, gate, prefix or name.lower())


def dummy(kind, finger_width, length):
    rail = RAILS[kind]
    return Piece("dummy", kind, finger_width, length, [rail, rail], rail)


def resistor(name, width, length, first, second):
    return Piece(name, "rppd", width, length, [first, second], sizing=name.lower())


# FLOOR PLAN
def device(cell, prefix):
    return cell[f"{prefix}_w"], cell[f"{prefix}_l"], cell[f"{prefix}_ng"]


def centroid_pair(cell, kind, unit_name, ratio_name, unit_nets, ratio_nets, unit_prefix, ratio_prefix):
    """The unit device's fingers in the centre of the ratio device's, with a dummy at each end."""
    unit_width, unit_length, unit_fingers = device(cell, unit_prefix)
    ratio_width, ratio_length, ratio_fingers = device(cell, ratio_prefix)
    ratio_finger = ratio_width / ratio_fingers
    left = ratio_fingers // 2
    right = ratio_fingers - left
    if left == 0:
        raise RuntimeError(f"{ratio_name} has {ratio_fingers} finger, and a common centroid needs one on each side "
                           f"of {unit_name}")
    return [dummy(kind, ratio_finger, ratio_length),
            transistor(ratio_name, kind, ratio_finger * left, ratio_length, left, *ratio_nets, prefix=ratio_prefix),
            transistor(unit_name, kind, unit_width, unit_length, unit_fingers, *unit_nets, prefix=unit_prefix),
            transistor(ratio_name, kind, ratio_finger * right, ratio_length, right, *ratio_nets, prefix=ratio_prefix),
            dummy(kind, ratio_finger, ratio_length)]


def mirror_order(outputs, centre):
    """Names of the two-finger units of the PMOS mirror, mirror-symmetric about the middle.

    outputs maps a device name to its even unit count; the centre devices sit in the middle and
    each of the others is spread evenly along both halves."""
    def spread(names):
        slots = []
        for order, name in enumerate(names):
            count = outputs[name] // 2
            slots += [((index + 0.5) / count, order, name) for index in range(count)]
        return [name for _, _, name in sorted(slots)]

    odd = [name for name, units in outputs.items() if units % 2]
    if odd:
        raise RuntimeError(f"odd unit counts for {', '.join(odd)}; the mirror halves take even counts")
    half = spread([name for name in outputs if name in centre]) + spread([name for name in outputs
                                                                          if name not in centre])
    return half[::-1] + half


def pmos_array(cell):
    """The PMOS mirror as one diffusion of two-finger units sharing gate pg and source vdd.

    A device whose finger count is no multiple of four keeps its odd fingers out of the array as
    single-finger pieces, one at each end where they pair up, so that the array stays symmetric."""
    drains = {"mpb": "pg", "mpa": "nref", "mp1": "gl", "mp3": "vb3", "mpc1": "vc1", "mpc2": "vc2", "mpdet": "y"}
    finger_widths = {round(cell[f"{name}_w"] / cell[f"{name}_ng"] * 1e9) for name in drains}
    lengths = {round(cell[f"{name}_l"] * 1e9) for name in drains}
    if len(finger_widths) != 1 or len(lengths) != 1:
        raise RuntimeError("the PMOS mirror devices mpb, mpa, mp1, mp3, mpc1, mpc2 and mpdet must share one finger "
                           f"width and length; the sizing gives widths {sorted(finger_widths)} nm and lengths "
                           f"{sorted(lengths)} nm")
    finger_width = finger_widths.pop() * 1e-9
    length = lengths.pop() * 1e-9

    units, left, right, odd = {}, [], [], []
    for name, net in drains.items():
        fingers = cell[f"{name}_ng"]
        units[name] = fingers // 4 * 2
        if fingers % 4 >= 2:
            left.append(name)
            right.append(name)
        if fingers % 2:
            odd.append(name)
    left += odd[0::2]
    right += odd[1::2]
    names = mirror_order({name: count for name, count in units.items() if count}, centre={"mpb", "mpa"})
    strips = ["vdd"]
    for name in names:
        strips += [drains[name], "vdd"]

    def single(name, flip):
        if name is None:
            return dummy("pmos", finger_width, length)
        nets = [drains[name], "vdd"] if flip else ["vdd", drains[name]]
        return Piece(name.upper(), "pmos", finger_width, length, nets, "pg", name)

    if len(left) > len(right):
        right.append(None)
    pieces = [dummy("pmos", finger_width, length)]
    pieces += [single(name, flip=False) for name in left]
    pieces.append(Piece("mirror", "pmos", finger_width, length, strips, "pg", "mpb"))
    pieces += [single(name, flip=True) for name in right[::-1]]
    pieces.append(dummy("pmos", finger_width, length))
    return pieces


def floor_plan(cell):
    """Rows from the bottom up, each a kind and a list of groups of pieces."""
    def mos(name, drain, gate, source, kind="nmos", prefix=None):
        prefix = prefix or name.lower()
        return transistor(name, kind, *device(cell, prefix), drain, gate, source, prefix)

    reference = centroid_pair(cell, "nmos", "MA", "MB", ("na", "nref", "vss"), ("nbd", "nref", "nb"), "ma", "mb")
    cascodes = centroid_pair(cell, "nmos", "MAC", "MBC", ("nref", "vc1", "na"), ("pg", "vc1", "nbd"), "mac", "mb")
    replicas_low = [mos("M1R", "r1m", "gl", "vss"), mos("M3R", "r3m", "vb3", "vss", prefix="m3r")]
    replicas_high = [mos("M2R", "gl", "vc1", "r1m", prefix="m1r"), mos("M4R", "vb3", "vc2", "r3m", prefix="m3r")]
    resistors = [resistor("RREF", cell["rref_w"], cell["rref_l"], "nb", "vss"),
                 resistor("RC1", cell["rc1_w"], cell["rc1_l"], "c1s", "vss"),
                 resistor("RC2", cell["rc2_w"], cell["rc2_l"], "c2s", "vss")]
    diodes = [mos("MC1", "vc1", "vc1", "c1s", prefix="mc"), mos("MC2", "vc2", "vc2", "c2s", prefix="mc")]
    switches = [mos("MSD", "x", "vc1", "c1s"), mos("MSI", "pg", "x", "c1s"), mos("MSX", "x", "pd", "vss", prefix="mnd"),
                mos("MIN", "en", "pd", "vss"), mos("MND", "nref", "pd", "vss"), mos("MNG", "gl", "pd", "vss"),
                mos("MNB", "vb3", "pd", "vss"), mos("MNC1", "vc1", "pd", "vss", prefix="mnb"),
                mos("MNC2", "vc2", "pd", "vss", prefix="mnb"), mos("MYD", "y", "pd", "vss", prefix="mnd"),
                mos("MDET", "y", "gl", "vss", prefix="mc"), mos("MBN", "b", "y", "vss")]
    logic = [mos("MSU", "x", "pd", "vdd", "pmos"), mos("MIP", "en", "pd", "vdd", "pmos"),
             mos("MPD", "pg", "en", "vdd", "pmos"), mos("MBP", "b", "y", "vdd", "pmos"),
             mos("MBST", "gl", "b", "vdd", "pmos")]
    return [
        ("nmos", [reference, replicas_low, resistors]),
        ("nmos", [cascodes, replicas_high, diodes, switches]),
        ("pmos", [logic, pmos_array(cell)]),
    ]


def capacitors(cell):
    units = []
    for name, net in (("cgl", "gl"), ("cb3", "vb3"), ("cc1", "vc1"), ("cc2", "vc2")):
        if abs(cell[f"{name}_w"] - cell[f"{name}_l"]) > 1e-12:
            raise RuntimeError(f"{name}_w and {name}_l differ, and the capacitor rows take square units")
        units += [(name.upper(), net, cell[f"{name}_w"], cell[f"{name}_l"])] * cell[f"{name}_m"]
    return units


# DRAWING
class Rows:
    def __init__(self, drawing):
        self.drawing = drawing
        self.channels = []        # per row: (x, net, bottom of the Metal2 riser)
        self.rails = []           # (net, bottom, top)
        self.actives = []         # (kind, box)

    # PIECES
    def place(self, piece, x, base, pins):
        """Draw a piece right of x with its active bottom at base; returns its right edge and top."""
        if piece.kind == "rppd":
            return self._resistor(piece, x, base, pins)
        drawing = self.drawing
        height = snap(piece.finger_width * 1e6)
        if height < 0.3:
            raise RuntimeError(f"{piece.sizing}_w gives {piece.name} fingers of {height:g} um, narrower than the "
                               "0.3 um that a strip's Via1 needs")
        parameters = {"w": um(piece.finger_width * piece.fingers), "l": um(piece.length), "ng": piece.fingers}
        probe = drawing.layout.create_cell(piece.kind, "SG13_dev", parameters)
        if probe is None:
            raise RuntimeError(f"the kit library could not make {piece.kind} with {parameters}")
        outline = probe.dbbox()
        origin = x + PIECE_GAP + GATE_PAD + 0.2 + max(0.0, -outline.left)
        variant = drawing.device(piece.kind, parameters, origin, base)
        metal = drawing.layer("Metal1")
        strips = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in variant.each_shape(metal)})
        gates = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                        for s in variant.each_shape(drawing.layer("GatPoly"))})
        if len(strips) != piece.fingers + 1 or len(gates) != piece.fingers:
            raise RuntimeError(f"{piece.kind} PCell gave {len(strips)} strips and {len(gates)} gates for "
                               f"{piece.fingers} fingers of {piece.name}")
        top = base + height
        active = variant.dbbox_per_layer(drawing.layer("Activ")).moved(origin, base)
        self.actives.append((piece.kind, active))
        rail = RAILS[piece.kind]

        # SOURCE AND DRAIN STRIPS
        for (left, right), net in zip(strips, piece.strips):
            left, right = origin + left, origin + right
            centre = (left + right) / 2
            if net == rail:
                drawing.box("Metal1", left, base + RAIL[1] - 0.05, right, base + 0.1)
                continue
            drawing.box("Metal1", centre - 0.105, base, centre + 0.105, top)
            reach = max(0.0, min(0.2, (height - 0.19) / 2))
            drawing.via_array("Via1", centre - 0.095, base + reach, centre + 0.095, top - reach)
            pins.append((centre, net, base + reach - 0.05))

        # GATE
        # A Metal1 strap over the whole poly bar, contacted along it, so a long array does not charge
        # its gates through poly from the pad at one end.
        gate_x = active.left - GATE_PAD
        low, high = top + GATE_POLY[0], top + GATE_POLY[1]
        right = origin + gates[-1][1]
        drawing.box("GatPoly", gate_x - 0.15, low, right, high)
        drawing.via_array("Cont", gate_x - 0.08, top + GATE_CONTACT[0], right - 0.07, top + GATE_CONTACT[1])
        drawing.box("Metal1", gate_x - 0.18, top + GATE_METAL[0], right, top + GATE_METAL[1])
        drawing.box("Metal1", gate_x - 0.18, low - 0.03, gate_x + 0.18, high + 0.03)
        drawing.box("Via1", gate_x - 0.095, low + 0.055, gate_x + 0.095, low + 0.245)
        pins.append((gate_x, piece.gate, low - 0.03))
        return max(variant.dbbox().moved(origin, base).right, active.right), high + 0.03

    def _resistor(self, piece, x, base, pins):
        drawing = self.drawing
        parameters = {"w": um(piece.finger_width), "l": um(piece.length), "b": 0, "ps": "0.18u"}
        variant = drawing.layout.create_cell("rppd", "SG13_dev", parameters)
        if variant is None:
            raise RuntimeError(f"the kit library could not make rppd with {parameters}")
        # Turned a quarter so that the body runs along the row.
        outline = variant.dbbox().transformed(pya.DTrans(pya.DTrans.R90, 0, 0))
        origin_x = x - outline.left + PIECE_GAP
        origin_y = base - outline.bottom
        placement = pya.DTrans(pya.DTrans.R90, snap(origin_x), snap(origin_y))
        drawing._claim("rppd", variant.dbbox().transformed(placement))
        drawing.cell.insert(pya.DCellInstArray(variant.cell_index(), placement))
        pads = sorted((shape.dbbox().transformed(placement) for shape in variant.each_shape(drawing.layer("Metal1"))),
                      key=lambda box: box.left)
        if len(pads) != 2:
            raise RuntimeError(f"rppd PCell gave {len(pads)} contact pads for {piece.name}")
        for pad, net in zip(pads, piece.strips):
            centre = pad.center().x
            if net == RAILS["nmos"]:
                drawing.box("Metal1", pad.left, base + RAIL[1] - 0.05, pad.right, pad.bottom + 0.1)
                continue
            drawing.via_array("Via1", centre - 0.095, pad.bottom + 0.1, centre + 0.095, pad.top - 0.1)
            pins.append((centre, net, pad.bottom + 0.05))
        right = variant.dbbox().transformed(placement).right
        return right, variant.dbbox().transformed(placement).top

    # ROWS
    def row(self, kind, groups, base):
        pins = []
        x = 0.0
        top = base
        first_active = len(self.actives)
        for group in groups:
            for piece in group:
                x, piece_top = self.place(piece, x, base, pins)
                top = max(top, piece_top)
            x += GROUP_GAP
        actives = [box for _, box in self.actives[first_active:]]
        left = min(box.left for box in actives) - 1.0
        right = max(box.right for box in actives) + 1.0
        self.tie(kind, base, left, right)

        # The tie spans every active area of the row, so the far edge of each sets its reach.
        for box in actives:
            reach = box.top - (base + TIE[1])
            if reach > TIE_REACH:
                well = "substrate" if kind == "nmos" else "NWell"
                raise RuntimeError(f"a {kind} active area at {box} reaches {reach:.2f} um from its {well} tie, "
                                   f"more than {TIE_REACH:g} um")
        self.channels.append(pins)
        return left, right, top, actives

    def tie(self, kind, base, left, right):
        drawing = self.drawing
        low, high = base + TIE[0], base + TIE[1]
        drawing.box("Activ", left, low, right, high)
        if kind == "nmos":
            drawing.box("pSD", left - 0.03, low - 0.03, right + 0.03, high + 0.03)
        drawing.via_array("Cont", left + 0.07, low + 0.07, right - 0.07, high - 0.07)
        self.rails.append((RAILS[kind], base + RAIL[0], base + RAIL[1]))


def main():
    data = load_sizing(globals().get("sizing"))
    cell = data["bias_gen"]
    drawing = Drawing("bias_gen")
    layout = Rows(drawing)

    # DEVICE ROWS
    # Each row keeps its tie and rail below it and a routing channel above it. Every pin of a row
    # rises on Metal2 to a Metal3 track of its net in the channel.
    plan = floor_plan(cell)
    cap_nets = {net for _, net, _, _ in capacitors(cell)} | {"vss"}
    base = 0.0
    rows = []
    for index, (kind, groups) in enumerate(plan):
        left, right, top, actives = layout.row(kind, groups, base)
        nets = {net for _, net, _ in layout.channels[-1]}
        if index == len(plan) - 1:
            nets |= cap_nets
        # The mirror outputs and the capacitors' vss drops meet along the top channel, so those tracks are wide.
        widths = {net: WIDE_TRACK if index == len(plan) - 1 and net in cap_nets else TRACK_WIDTH for net in nets}
        tracks = {}
        y = top + CHANNEL_MARGIN
        for net in sorted(nets):
            tracks[net] = y + TRACK_SPACE / 2 + widths[net] / 2
            y += widths[net] + TRACK_SPACE
        rows.append({"kind": kind, "base": base, "left": left, "right": right, "top": top, "tracks": tracks,
                     "widths": widths, "actives": actives})
        base = y + ROW_GAP

    # SUPPLY STRAPS
    # vdd and vss run the full height on Metal4 from the bottom edge to the top edge, a pair at each
    # side with vss outermost, and every rail reaches the straps of its net at both ends.
    ports = ["vdd", "vss", "pd", "en", "gl", "vb3", "vc1", "vc2"]
    devices_left = min(row["left"] for row in rows)
    devices_right = max(row["right"] for row in rows)
    straps = {"vdd": [], "vss": []}
    edge = devices_left - STRAP_GAP
    for net in ("vdd", "vss"):
        straps[net].append((edge - STRAP_WIDTH, edge))
        edge -= STRAP_WIDTH + STRAP_GAP
    cell_left = edge + STRAP_GAP - 1.0
    edge = devices_right + STRAP_GAP
    for net in ("vdd", "vss"):
        straps[net].append((edge, edge + STRAP_WIDTH))
        edge += STRAP_WIDTH + STRAP_GAP
    cell_right = edge - STRAP_GAP + 1.0

    # CAPACITORS OVER THE DEVICES
    # The units are packed in rows over the whole cell, each net's units side by side in one shelf,
    # largest first. Each unit drops its bottom plate (Metal5) on Metal4 to the vss track of the top
    # channel. Drops keep clear of each other and of the straps, so a drop may pass under other units,
    # and the wiring under the units stays on Metal1 to Metal4.
    top_row = rows[-1]
    cell_bottom = rows[0]["base"] + RAIL[0]
    limit = cell_right - cell_left
    band_left = straps["vdd"][-1][0] - 1.0
    groups = {}
    for name, net, width, length in capacitors(cell):
        groups.setdefault(net, []).append((name, net, width, length))
    shelves = []
    for net, units in sorted(groups.items(), key=lambda item: -item[1][0][2]):
        name, _, width, _ = units[0]
        side = snap(width * 1e6)
        if side + 1.2 > limit:
            raise RuntimeError(f"{name.lower()}_w is {side:g} um, wider than the {limit:.1f} um of the cell")
        span = len(units) * (CAP_GAP + side + 1.2)

        # A unit must start far enough left of the right-hand straps to keep room for its two drops.
        def fits(used):
            return (used + span <= limit
                    and cell_left + used + span - side - 1.2 + 2 * DROP_CLEARANCE + TAB <= band_left)

        if not fits(-CAP_GAP):
            raise RuntimeError(f"{name.lower()}_m = {len(units)} squares of {side:g} um do not fit one shelf "
                               f"of the {limit:.1f} um cell")
        shelf = next((shelf for shelf in shelves if fits(shelf["used"])), None)
        if shelf is None:
            shelf = {"used": -CAP_GAP, "height": 0.0, "units": []}
            shelves.append(shelf)
        for unit in units:
            shelf["units"].append((*unit, shelf["used"] + CAP_GAP, side))
            shelf["used"] += CAP_GAP + side + 1.2
        shelf["height"] = max(shelf["height"], side)
    placed = []
    y = cell_bottom + 1.2 + TAB + 0.6
    for shelf in shelves:
        for name, net, width, length, x, side in shelf["units"]:
            variant = drawing.layout.create_cell("cmim", "SG13_dev", {"w": um(width), "l": um(length)})
            if variant is None:
                raise RuntimeError(f"the kit library could not make cmim for {name}")
            drawing.cell.insert(pya.DCellInstArray(variant.cell_index(),
                                                   pya.DTrans(snap(cell_left + x + 0.6), snap(y))))
            placed.append((name, net, snap(cell_left + x + 0.6), snap(y), side))
        y += shelf["height"] + CAP_ROW_GAP

    # PLATES
    # Neighbouring units in a shelf share their vss bottom plate on Metal5 across the gap, and units of
    # one net also their top plate on TopMetal1, so each array and each shelf's vss act as one plate.
    for first, second in zip(placed, placed[1:]):
        if first[3] != second[3]:
            continue
        height = min(first[4], second[4])
        drawing.box("Metal5", first[2] + first[4], first[3] - 0.6, second[2], first[3] + height + 0.6)
        if first[1] == second[1]:
            drawing.box("TopMetal1", first[2] + first[4] - 1.0, first[3] + 0.5, second[2] + 1.0,
                        first[3] + height - 0.5)

    # The lowest shelf's vss plate lands on every vss strap that it covers, beside the vss port.
    lowest = [unit for unit in placed if unit[3] == placed[0][3]]
    for low, high in straps["vss"]:
        covered = [(max(low, left), min(high, left + side)) for _, _, left, _, side in lowest
                   if min(high, left + side) - max(low, left) >= 1.0]
        for left, right in covered:
            bottom = lowest[0][3]
            drawing.box("Metal5", left, cell_bottom, right, bottom)
            drawing.via_array("Via4", left + 0.05, cell_bottom + 0.05, right - 0.05, bottom - 0.9)

    taken = [(low - 1.0, high + 1.0) for low, high in straps["vdd"] + straps["vss"]]
    drops = []

    def free(position):
        return all(position + DROP_CLEARANCE / 2 <= low or position - DROP_CLEARANCE / 2 >= high
                   for low, high in taken)

    def pad_band(bottom):
        return bottom - 0.6 - 0.6 - TAB, bottom - 0.6 - 0.6

    for name, net, left, bottom, side in placed:
        position = left + TAB / 2 + 0.5
        while position < left + side - TAB / 2 - 0.5 and not free(position):
            position += 0.5
        if not free(position):
            raise RuntimeError(f"no room under {name} at x = {left:.1f} to {left + side:.1f} um for the drop "
                               "of its Metal5 plate")
        taken.append((position - DROP_CLEARANCE / 2, position + DROP_CLEARANCE / 2))
        pad_low, pad_high = pad_band(bottom)
        # A drop above another shelf also joins the two shelves' vss plates on Metal5.
        below = [lower for lower in placed if lower[3] < bottom and lower[2] <= position - TAB / 2
                 and position + TAB / 2 <= lower[2] + lower[4]]
        reach = max((lower[3] + lower[4] for lower in below), default=pad_low)
        drawing.box("Metal5", position - TAB / 2, min(reach, pad_low), position + TAB / 2, bottom)
        drawing.stack("Metal4", "Metal5", position - TAB / 2, pad_low, position + TAB / 2, pad_high)
        drops.append((position, "vss", pad_low, pad_high))

    # SPINES
    # A net that leaves its channel, or a port, gets a Metal4 spine near the middle of its pins,
    # so that the currents of the mirror outputs and the replicas take short tracks.
    counts = {}
    for row in rows:
        for net in row["tracks"]:
            counts[net] = counts.get(net, 0) + 1
    spined = sorted(net for net in counts if net not in straps and (counts[net] > 1 or net in ports))
    blocked = []              # (centre, half width, bottom, top) of every vertical Metal4 shape
    for x, net, pad_low, pad_high in drops:
        track = top_row["tracks"][net]
        blocked.append((x, DROP_WIDTH / 2, min(track - WIDE_TRACK, pad_low), max(track + WIDE_TRACK, pad_high)))
        blocked.append((x, TAB / 2, pad_low, pad_high))
    spines = {}
    for net in spined:
        ends = [(row["tracks"][net], row["widths"][net] / 2) for row in rows if net in row["tracks"]]
        low, high = min(y - half for y, half in ends) - 0.5, max(y + half for y, half in ends) + 0.5
        xs = sorted(x for pins in layout.channels for x, pin_net, _ in pins if pin_net == net)
        middle = xs[len(xs) // 2] if xs else devices_left
        candidates = sorted((abs(step * 0.1), middle + step * 0.1) for step in range(-3000, 3001))
        for _, x in candidates:
            if (devices_left <= x <= devices_right
                    and all(abs(x - centre) >= SPINE_PITCH for centre in spines.values())
                    and all(abs(x - centre) >= half + SPINE_WIDTH / 2 + 0.4 or bottom > high or top < low
                            for centre, half, bottom, top in blocked)):
                break
        else:
            raise RuntimeError(f"no room for the spine of {net}")
        spines[net] = snap(x)
    for net, centre in spines.items():
        ends = [(row["tracks"][net], row["widths"][net] / 2) for row in rows if net in row["tracks"]]
        blocked.append((centre, SPINE_WIDTH / 2, min(y - half for y, half in ends),
                        max(y + half for y, half in ends)))
    spines = {net: (centre - SPINE_WIDTH / 2, centre + SPINE_WIDTH / 2) for net, centre in spines.items()}

    # TAPS AND SENSE LINES
    # Each capacitor net's port sits on a TopMetal1 tap of its array, stacked down to Metal4 below the
    # unit nearest the net's spine. A Metal4 sense line runs from the tap to the net's lowest track, which
    # holds the gate where the replica or the diode senses its own voltage. No bias current flows in the
    # sense line, so the port reads the sensed voltage while the array hangs on the port through
    # TopMetal1 alone.
    taps = {}
    for net in groups:
        units = [unit for unit in placed if unit[1] == net]
        track = min(row["tracks"][net] for row in rows if net in row["tracks"])
        half = min(row["widths"][net] for row in rows if row["tracks"].get(net) == track) / 2
        target = sum(spines[net]) / 2
        options = []
        for name, _, left, bottom, side in units:
            pad_low, pad_high = pad_band(bottom)
            low, high = min(track - half, pad_low), max(track + half, pad_high)
            first, last = left + TAB / 2 + 0.5, left + side - TAB / 2 - 0.5
            for step in range(int((last - first) / 0.1) + 1):
                x = snap(first + step * 0.1)
                options.append((abs(x - target), x, name, bottom, low, high))
        for _, x, name, bottom, low, high in sorted(options):
            if free(x) and all(abs(x - centre) >= max(half_width, TAB / 2) + TAB / 2 + 0.4 or lowest > high
                               or highest < low for centre, half_width, lowest, highest in blocked):
                break
        else:
            raise RuntimeError(f"no room for the tap and sense line of {net} under its units")
        taken.append((x - DROP_CLEARANCE / 2, x + DROP_CLEARANCE / 2))
        blocked.append((x, TAB / 2, low, high))
        pad_low, pad_high = pad_band(bottom)
        drawing.box("TopMetal1", x - TAB / 2, pad_low, x + TAB / 2, bottom + 1.0)
        drawing.stack("Metal4", "TopMetal1", x - TAB / 2, pad_low, x + TAB / 2, pad_high)
        drawing.box("Metal4", x - DROP_WIDTH / 2, low, x + DROP_WIDTH / 2, high)
        taps[net] = (x, (pad_low + pad_high) / 2, track)

    # TRACKS, STUBS AND DROPS
    def nearest_strap(net, xs):
        centre = sum(xs) / len(xs)
        return min(straps[net], key=lambda strap: abs((strap[0] + strap[1]) / 2 - centre))

    for index, row in enumerate(rows):
        pins = layout.channels[index]
        for net, track in row["tracks"].items():
            xs = [x for x, pin_net, _ in pins if pin_net == net]
            if index == len(rows) - 1:
                xs += [x + side * DROP_WIDTH / 2 for x, drop_net, _, _ in drops if drop_net == net for side in (-1, 1)]
            half = row["widths"][net] / 2
            if net in taps and taps[net][2] == track:
                x = taps[net][0]
                xs += [x - DROP_WIDTH / 2, x + DROP_WIDTH / 2]
                drawing.via_array("Via3", x - DROP_WIDTH / 2 + 0.05, track - half + 0.05, x + DROP_WIDTH / 2 - 0.05,
                                  track + half - 0.05)
            landing = spines.get(net)
            if net in straps:
                landing = nearest_strap(net, xs)
            if landing:
                xs += list(landing)
            drawing.box("Metal3", min(xs) - 0.2, track - half, max(xs) + 0.2, track + half)
            if landing:
                drawing.via_array("Via3", landing[0] + 0.05, track - half + 0.05, landing[1] - 0.05,
                                  track + half - 0.05)
        for x, net, y_from in pins:
            track = row["tracks"][net]
            drawing.box("Metal2", x - 0.1, y_from, x + 0.1, track + 0.15)
            drawing.box("Via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
    for x, net, pad_low, pad_high in drops:
        track, half = top_row["tracks"][net], top_row["widths"][net] / 2
        drawing.box("Metal4", x - DROP_WIDTH / 2, min(track - half, pad_low), x + DROP_WIDTH / 2,
                    max(track + half, pad_high))
        drawing.via_array("Via3", x - DROP_WIDTH / 2 + 0.05, track - half + 0.05, x + DROP_WIDTH / 2 - 0.05,
                          track + half - 0.05)
    for net, (low, high) in spines.items():
        ends = [(row["tracks"][net], row["widths"][net] / 2) for row in rows if net in row["tracks"]]
        drawing.box("Metal4", low, min(y - half for y, half in ends), high, max(y + half for y, half in ends))

    # RAILS
    # Metal1 to Metal3 along the whole row, up to Metal4 at each strap of the net.
    for net, low, high in layout.rails:
        left, right = straps[net][0][0], straps[net][-1][1]
        drawing.stack("Metal1", "Metal3", left, low, right, high)
        for strap_low, strap_high in straps[net]:
            drawing.stack("Metal3", "Metal4", strap_low, low, strap_high, high)

    # WELLS
    for row in rows:
        if row["kind"] == "pmos":
            boxes = row["actives"]
            drawing.box("NWell", row["left"] - 0.31, row["base"] + TIE[0] - 0.31, row["right"] + 0.31,
                        max(box.top for box in boxes) + 0.31)

    # SUPPLY STRAPS AND PORTS
    outline = drawing.cell.dbbox()
    for net in straps:
        for low, high in straps[net]:
            drawing.box("Metal4", low, outline.bottom, high, outline.top)
    for net in ports:
        if net in straps:
            low, high = straps[net][0]
            drawing.label("Metal4", net, (low + high) / 2, outline.bottom + 1.0)
        elif net in taps:
            x, y, _ = taps[net]
            drawing.label("TopMetal1", net, x, y)
        else:
            low, high = spines[net]
            ys = [row["tracks"][net] for row in rows if net in row["tracks"]]
            drawing.label("Metal4", net, (low + high) / 2, min(ys))

    target = globals().get("output") or "build/gds/bias_gen.gds"
    drawing.write(target)


if __name__ == "__main__":
    main()
