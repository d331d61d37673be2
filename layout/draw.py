import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kunline import sizing  # noqa: E402

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# RULES
VIA_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
# Pitches use the array spacing of V*.b1 and Cnt.b1, so any array size is legal.
VIA_PITCH = {"Cont": 0.36, "Via1": 0.48, "Via2": 0.48, "Via3": 0.48, "Via4": 0.48, "TopVia1": 0.84}
# Enclosure on every side, at least the endcap value, so the direction never matters.
ENCLOSURE_BELOW = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.1}
ENCLOSURE_ABOVE = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.42}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}

GRID = 0.005
KIT_LIBRARY = "SG13_dev"


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def um(value):
    """Metres from the sizing to a PCell string in microns, on the 5 nm grid."""
    return f"{snap(value * 1e6):g}u"


class Drawing:
    """A cell drawn in microns, with its left half mirrored into the right about x = 0."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name(KIT_LIBRARY)
        if self.library is None:
            raise RuntimeError(f"KLayout has no library {KIT_LIBRARY}: the kit's PyCell library failed to load "
                               "(see the messages above) or KLAYOUT_PATH is not the kit's klayout folder")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.placed = []
        self.ties = []

    def layer(self, name):
        return self.index[name]

    # SHAPES
    def box(self, layer, left, bottom, right, top, mirror=False):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        self.cell.shapes(self.layer(layer)).insert(pya.DBox(left, bottom, right, top))
        if mirror:
            self.cell.shapes(self.layer(layer)).insert(pya.DBox(-right, bottom, -left, top))

    def label(self, metal, text, x, y, mirror_text=None, size=0.4):
        """Port label and pin box on a metal; mirror_text places the twin at -x."""
        for name, position in ((text, x), (mirror_text, -x)):
            if name is None:
                continue
            layer = self.layout.layer(*TEXT[metal])
            self.cell.shapes(layer).insert(pya.DText(name, pya.DTrans(pya.DVector(snap(position), snap(y)))))
            pin = self.layout.layer(*PIN[metal])
            half = max(MIN_WIDTH[metal], 0.2) / 2
            self.cell.shapes(pin).insert(pya.DBox(snap(position - half), snap(y - half),
                                                  snap(position + half), snap(y + half)))

    # DEVICES
    def device(self, pcell, parameters, x, y, mirror=False, flip=False):
        """Place a kit PCell with its origin at (x, y); flip turns it upside down about its origin."""
        variant = self.layout.create_cell(pcell, KIT_LIBRARY, parameters)
        if variant is None:
            raise RuntimeError(f"the kit library could not make {pcell} with {parameters}")
        rotation = pya.DTrans.M0 if flip else pya.DTrans.R0
        placements = [pya.DTrans(rotation, snap(x), snap(y))]
        if mirror:
            placements.append(pya.DTrans(pya.DTrans.R180 if flip else pya.DTrans.M90, -snap(x), snap(y)))
        for placement in placements:
            self._claim(pcell, variant.dbbox().transformed(placement))
            self.cell.insert(pya.DCellInstArray(variant.cell_index(), placement))
        return variant

    def _claim(self, pcell, box):
        """Devices must not overlap, so a size too large for its slot stops the drawing."""
        for other, taken in self.placed:
            overlap = box & taken
            if not overlap.empty() and overlap.width() > 0 and overlap.height() > 0:
                raise RuntimeError(f"{pcell} at {box} overlaps {other} at {taken}; the sizing does not fit this floor plan")
        self.placed.append((pcell, box))

    # VIAS
    def via_array(self, via, left, bottom, right, top, mirror=False):
        """Fill a rectangle with vias of one kind, centred, at the array pitch."""
        size, pitch = VIA_SIZE[via], VIA_PITCH[via]
        columns = max(1, int((right - left - size) / pitch + 1e-9) + 1)
        rows = max(1, int((top - bottom - size) / pitch + 1e-9) + 1)
        if right - left < size - 1e-9 or top - bottom < size - 1e-9:
            raise RuntimeError(f"{via} array does not fit in {right - left:.3f} x {top - bottom:.3f} um")
        # Snap the corner, not each edge, so every via keeps its exact size.
        start_x = snap((left + right) / 2 - ((columns - 1) * pitch + size) / 2)
        start_y = snap((bottom + top) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * pitch
                y = start_y + row * pitch
                self.box(via, x, y, x + size, y + size, mirror=mirror)

    def stack(self, low, high, left, bottom, right, top, mirror=False):
        """Vias and metal pads from metal `low` up to metal `high` over one rectangle."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            via = VIAS[level]
            below = ENCLOSURE_BELOW[via]
            above = ENCLOSURE_ABOVE[via]
            margin = max(below, above)
            self.via_array(via, left + margin, bottom + margin, right - margin, top - margin, mirror=mirror)
        for level in range(first, last + 1):
            self.box(METALS[level], left, bottom, right, top, mirror=mirror)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def axis_errors(cell):
    """Sizing values that keep a gain-cell device on the axis from being its own mirror image."""
    errors = []
    for device in ("m1", "m2"):
        fingers = cell[f"{device}_ng"]
        if fingers % 2:
            errors.append(f"{device}_ng is {fingers}, and an odd finger count ends in a source on one side "
                          "and a drain on the other")
    width = snap(cell["r1_w"] * 1e6)
    if abs(width / (2 * GRID) - round(width / (2 * GRID))) > 1e-6:
        errors.append(f"r1_w is {width:g} um, and R1 can only be centred on the {GRID * 1e3:g} nm grid "
                      f"with a width in steps of {2 * GRID * 1e3:g} nm")
    return errors


def load_sizing(path=None):
    """The sizing from `path`, or from design/sizing.json when none is given."""
    return sizing.load(path or sizing.DEFAULT_PATH)


# PASSIVE CELLS
TIE_REACH = 20.0    # LU.b distance, held for resistors and every P+ active in an NWell too


def rppd(drawing, width, length, x, y, mirror=False):
    """An rppd PCell from metres, body from y to y + length; returns its lower and upper contact pads."""
    x, y = snap(x), snap(y)
    variant = drawing.device("rppd", {"w": um(width), "l": um(length), "b": 0, "ps": "0.18u"}, x, y, mirror=mirror)
    pads = sorted((shape.dbbox() for shape in variant.each_shape(drawing.layer("Metal1"))), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise RuntimeError(f"rppd PCell gave {len(pads)} contact pads")
    return [pad.moved(x, y) for pad in pads]


def ptap(drawing, left, bottom, right, top, mirror=False):
    """A ptap1 PCell over the rectangle, tied to vss on Metal1; returns its active box."""
    width, height = snap(right - left), snap(top - bottom)
    drawing.device("ptap1", {"w": f"{width:g}u", "l": f"{height:g}u"}, left, bottom, mirror=mirror)
    box = pya.DBox(snap(left), snap(bottom), snap(left) + width, snap(bottom) + height)
    drawing.ties.append(box)
    if mirror:
        drawing.ties.append(pya.DBox(-box.right, box.bottom, -box.left, box.top))
    return box


def tie_errors(drawing, devices=("rppd", "nmos", "pmos")):
    """Devices on the substrate with some point farther than TIE_REACH from every tie."""
    errors = []
    for pcell, box in drawing.placed:
        if pcell not in devices:
            continue
        # The nearest tie may change across a device, so its whole area is sampled on a 0.5 um grid.
        columns = max(1, int(box.width() / 0.5))
        rows = max(1, int(box.height() / 0.5))
        points = [pya.DPoint(box.left + box.width() * i / columns, box.bottom + box.height() * j / rows)
                  for i in range(columns + 1) for j in range(rows + 1)]
        if not drawing.ties:
            errors.append(f"{pcell} at {box} has no substrate tie in the cell")
            continue
        reach = max(min(_distance(point, tie) for tie in drawing.ties) for point in points)
        if reach > TIE_REACH:
            errors.append(f"{pcell} at {box} is {reach:.2f} um from its nearest tie, more than {TIE_REACH:g} um")
    return errors


def _distance(point, box):
    dx = max(box.left - point.x, 0.0, point.x - box.right)
    dy = max(box.bottom - point.y, 0.0, point.y - box.top)
    return (dx * dx + dy * dy) ** 0.5
