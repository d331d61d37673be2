import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import Drawing, GRID, load_sizing, ptap, rppd, snap, tie_errors  # noqa: E402

# GEOMETRY (um)
SIDE_COLUMNS = (2, 3, 4)  # square columns on each side of the axis column, tried in turn
GAP = 1.6             # between neighbouring squares; TopMetal1 plates keep 1.64 um apart at this gap
BRIDGE_INTO = 1.0     # how far a TopMetal1 bridge reaches into each top plate
COLLECTOR_INTO = 2.0  # how far a strap or collector reaches into the top plates beside the band
COLLECTOR_MARGIN = 1.0  # from a group boundary to the end of its collector
VSS_STRAP = 3.0       # Metal5 along the bottom edge
STACK = 2.0           # Metal1 to TopMetal1 pad at each resistor contact
STACK_TO_PAD = 0.5    # keeps the two stacks of one resistor 1.64 um apart on TopMetal1
PLANE_SPACE = 1.0     # from a stack's Metal5 to the vss plane
PIECE_MAX = 30.0      # widest resistor piece, so every point stays within reach of a tie
TIE_WIDTH = 1.0
TIE_SPACE = 1.0       # from a tie column to the resistor pieces beside it
EDGE_TIE = 0.3        # from the outer tie column to the cell edge
HEAD = 0.43           # outer edge of an rppd contact pad beyond the body


class Square:
    def __init__(self, group, row, column):
        self.group, self.row, self.column = group, row, column


def square_sides(cell):
    """Drawn side of each array, in steps of two grid points so that a square on the axis is centred on it."""
    sides = {}
    for group in ("cdec", "cdamp", "cfilt"):
        width, length = cell[f"{group}_w"] * 1e6, cell[f"{group}_l"] * 1e6
        if abs(width - length) > GRID:
            raise RuntimeError(f"{group}_w ({width:g} um) and {group}_l ({length:g} um) differ; "
                               "the array is drawn in squares")
        step = 2 * GRID
        sides[group] = snap(round(width / step) * step)
    return sides


def fill_above(count, columns):
    """CDEC rows above the band: full rows from the band up, the last row centred."""
    squares, row = [], 0
    while count > 0:
        if count >= 2 * columns + 1:
            taken = list(range(-columns, columns + 1))
        elif count % 2:
            taken = list(range(-(count // 2), count // 2 + 1))
        else:
            taken = [c for c in range(-(count // 2), count // 2 + 1) if c != 0]
        squares += [Square("cdec", row, column) for column in taken]
        count -= len(taken)
        row += 1
    return squares


def fill_below(cfilt, cdamp, columns):
    """CFILT and CDAMP rows below the band, row 0 beside it.

    CFILT grows down the axis from row 0, with a pair beside each axis square after the first, so
    that CDAMP keeps the rest of row 0 for RDAMP. CDAMP fills the free slots row by row from the
    axis outwards, and takes an axis slot only while its remaining count is odd. A square on the axis
    is shared by both halves, so either half still holds exactly half of each array.
    """
    taken = {}
    units = [(0, 0)] + [unit for row in range(1, cfilt + 1) for unit in ((row, 0), (row, 1))]
    remaining = cfilt
    for row, column in units:
        size = 1 if column == 0 else 2
        if size <= remaining and column <= columns:
            taken[(row, column)] = taken[(row, -column)] = "cfilt"
            remaining -= size
    if remaining:
        raise RuntimeError(f"cfilt_m is {cfilt}, and the axis column has no room for its last square")
    remaining, row = cdamp, 0
    while remaining > 0:
        if remaining % 2 and (row, 0) not in taken:
            taken[(row, 0)] = "cdamp"
            remaining -= 1
        pairs = [column for column in range(1, columns + 1) if (row, column) not in taken][:remaining // 2]
        # A lone odd square left for the next row would touch no other CDAMP square, so the
        # outermost pair moves down with it.
        if remaining - 2 * len(pairs) == 1 and len(pairs) > 1:
            pairs.pop()
        for column in pairs:
            taken[(row, column)] = taken[(row, -column)] = "cdamp"
            remaining -= 2
        row += 1
        if row > cdamp + cfilt:
            raise RuntimeError(f"cdamp_m is {cdamp}, and its odd square finds no free axis slot")
    rows = max(row, max(key[0] for key in taken) + 1)
    return [Square(group, row, column) for (row, column), group in sorted(taken.items())], rows


def connected(squares, group):
    """Whether every square of a group below the band reaches its collector through its own neighbours."""
    cells = {(square.row, square.column) for square in squares if square.group == group}
    start = [cell for cell in cells if cell[0] == 0]
    seen, todo = set(start), list(start)
    while todo:
        row, column = todo.pop()
        for neighbour in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
            if neighbour in cells and neighbour not in seen:
                seen.add(neighbour)
                todo.append(neighbour)
    return seen == cells


def pieces(width, name):
    """Equal parallel pieces of a resistor half, each at most PIECE_MAX wide and on the grid."""
    count = max(1, math.ceil(width / PIECE_MAX - 1e-9))
    while count <= 64:
        piece = width / count
        if abs(piece / GRID - round(piece / GRID)) < 1e-6:
            return count, snap(piece)
        count += 1
    raise RuntimeError(f"{name} gives no split into pieces of at most {PIECE_MAX:g} um on the {GRID * 1e3:g} nm grid")


class Plan:
    """Squares, resistor pieces and tie columns for one count of columns."""

    def __init__(self, cell, sides, pitch, columns):
        self.columns = columns
        self.edge = snap((columns + 0.5) * pitch)
        self.above = fill_above(cell["cdec_m"], columns)
        self.below, self.below_rows = fill_below(cell["cfilt_m"], cell["cdamp_m"], columns)
        for group in ("cfilt", "cdamp"):
            if not connected(self.below, group):
                raise RuntimeError(f"{group}_m is {cell[group + '_m']}, and some of its squares touch neither "
                                   "another square of the array nor the band")
        band_row = {square.column: square.group for square in self.below if square.row == 0}
        reach = max([abs(column) for column, group in band_row.items() if group == "cfilt"], default=0)
        if any(group != "cfilt" for column, group in band_row.items() if abs(column) <= reach):
            raise RuntimeError(f"cdamp_m is {cell['cdamp_m']}, and a CDAMP square lands among the CFILT squares "
                               "beside the band")
        if not any(group == "cdamp" for group in band_row.values()):
            raise RuntimeError(f"cfilt_m is {cell['cfilt_m']}, and no CDAMP square is left beside the band "
                               "for RDAMP")
        self.filter_end = snap((reach + 0.5) * pitch - COLLECTOR_MARGIN)
        self.damp_start = snap((reach + 0.5) * pitch + COLLECTOR_MARGIN)
        self.above_rows = max(square.row for square in self.above) + 1

        # Positions are distances from the axis on the left half; the right half is their mirror image.
        filter_count, filter_width = pieces(cell["rfilt_w"] * 1e6 / 2, "rfilt_w")
        damp_count, damp_width = pieces(cell["rdamp_w"] * 1e6 / 2, "rdamp_w")
        self.ties = [0.0]
        self.pieces = []
        position = TIE_WIDTH / 2 + TIE_SPACE
        for _ in range(filter_count):
            self.pieces.append(("rfilt", position, filter_width))
            position += filter_width + TIE_SPACE
            self.ties.append(position + TIE_WIDTH / 2)
            position += TIE_WIDTH + TIE_SPACE
        if self.pieces[-1][1] + filter_width > self.filter_end:
            raise RuntimeError(f"rfilt_w is {cell['rfilt_w'] * 1e6:g} um, and its pieces reach past the CFILT "
                               f"squares beside the band ({self.filter_end:g} um from the axis)")
        position = self.edge - EDGE_TIE - TIE_WIDTH
        self.ties.append(position + TIE_WIDTH / 2)
        for _ in range(damp_count):
            position -= TIE_SPACE + damp_width
            self.pieces.append(("rdamp", position, damp_width))
            position -= TIE_SPACE + TIE_WIDTH
            self.ties.append(position + TIE_WIDTH / 2)
        if position < self.damp_start:
            raise RuntimeError(f"rdamp_w is {cell['rdamp_w'] * 1e6:g} um, and its pieces reach past the CDAMP "
                               f"squares beside the band ({self.damp_start:g} um from the axis)")

    def area(self, pitch, band):
        return 2 * self.edge * (VSS_STRAP + (self.below_rows + self.above_rows) * pitch + band)


def main():
    data = load_sizing(globals().get("sizing"))
    cell = data["supply"]
    sides = square_sides(cell)
    pitch = snap(math.ceil(max(sides.values()) / (2 * GRID) - 1e-9) * 2 * GRID + GAP)
    drawing = Drawing("supply")

    # BAND OF RESISTORS, HEIGHTS ABOVE ITS BOTTOM EDGE
    length_max = max(cell["rdamp_l"], cell["rfilt_l"]) * 1e6
    lower_offset = PLANE_SPACE
    body_offset = lower_offset + STACK + STACK_TO_PAD + HEAD
    upper_offset = body_offset + length_max + HEAD + STACK_TO_PAD
    band = snap(upper_offset + STACK + PLANE_SPACE)

    # FLOOR PLAN WITH THE LEAST AREA
    plans, refusals = [], []
    for columns in SIDE_COLUMNS:
        try:
            plans.append(Plan(cell, sides, pitch, columns))
        except RuntimeError as error:
            refusals.append(f"with {2 * columns + 1} columns, {error}")
    if not plans:
        raise RuntimeError("the sizing fits no floor plan of the supply: " + "; ".join(refusals))
    plan = min(plans, key=lambda candidate: candidate.area(pitch, band))
    above, below, edge = plan.above, plan.below, plan.edge

    band_bottom = snap(VSS_STRAP + plan.below_rows * pitch)
    lower_stack = (snap(band_bottom + lower_offset), snap(band_bottom + lower_offset + STACK))
    body = snap(band_bottom + body_offset)
    upper_stack = (snap(band_bottom + upper_offset), snap(band_bottom + upper_offset + STACK))
    band_top = snap(band_bottom + band)

    def below_centre(row):
        return snap(band_bottom - (row + 0.5) * pitch)

    def above_centre(row):
        return snap(band_top + (row + 0.5) * pitch)

    # SQUARES, VSS PLANE AND TOPMETAL1 BRIDGES
    # Every bottom plate is vss, so the Metal5 of each slot joins its neighbours into one plane.
    half = snap(pitch / 2)
    for squares, centre in ((above, above_centre), (below, below_centre)):
        for square in squares:
            if square.column > 0:
                continue
            side = sides[square.group]
            x, y = square.column * pitch, centre(square.row)
            mirror = square.column < 0
            parameters = {"w": f"{side:g}u", "l": f"{side:g}u"}
            drawing.device("cmim", parameters, snap(x - side / 2), snap(y - side / 2), mirror=mirror)
            drawing.box("Metal5", x - half, y - half, x + half, y + half, mirror=mirror)
        lookup = {(square.row, square.column): square.group for square in squares}
        for (row, column), group in lookup.items():
            if column > 0:
                continue
            side = sides[group]
            x, y = column * pitch, centre(row)
            bridge = snap(side / 4)
            if column < 0 and lookup.get((row, column + 1)) == group:
                drawing.box("TopMetal1", x + side / 2 - BRIDGE_INTO, y - bridge, x + pitch - side / 2 + BRIDGE_INTO,
                            y + bridge, mirror=True)
            neighbour = (row + 1, column)
            if lookup.get(neighbour) == group:
                other = centre(row + 1)
                low, high = sorted((y, other))
                drawing.box("TopMetal1", x - bridge, low + side / 2 - BRIDGE_INTO, x + bridge,
                            high - side / 2 + BRIDGE_INTO, mirror=column < 0)

    # VSS STRAP ALONG THE BOTTOM EDGE
    drawing.box("Metal5", -edge, 0.0, edge, VSS_STRAP)

    # RESISTOR PIECES, RFILT NEAR THE AXIS AND RDAMP OUTSIDE, WITH A TIE COLUMN BETWEEN NEIGHBOURS
    for group, distance, width in plan.pieces:
        left, right = snap(-distance - width), snap(-distance)
        lower, upper = rppd(drawing, width * 1e-6, cell[f"{group}_l"], left, body, mirror=True)
        drawing.stack("Metal1", "TopMetal1", left, lower_stack[0], right, lower_stack[1], mirror=True)
        drawing.box("Metal1", lower.left, lower_stack[1], lower.right, lower.top, mirror=True)
        drawing.stack("Metal1", "TopMetal1", left, upper_stack[0], right, upper_stack[1], mirror=True)
        drawing.box("Metal1", upper.left, upper.bottom, upper.right, upper_stack[0], mirror=True)

    # TIE COLUMNS, JOINING THE VSS PLANES ABOVE AND BELOW THE BAND ON METAL5
    tie_bottom, tie_top = snap(body - HEAD), snap(body + length_max + HEAD)
    for centre in plan.ties:
        left, right = snap(-centre - TIE_WIDTH / 2), snap(-centre + TIE_WIDTH / 2)
        mirror = centre > 0
        ptap(drawing, left, tie_bottom, right, tie_top, mirror=mirror)
        drawing.stack("Metal1", "Metal5", left, tie_bottom, right, tie_top, mirror=mirror)
        drawing.box("Metal5", left, band_bottom - PLANE_SPACE, right, band_top + PLANE_SPACE, mirror=mirror)

    # COLLECTORS UNDER THE BAND, VDD1 ACROSS THE AXIS AND DAMP ON EACH SIDE
    filter_plate = snap(band_bottom - (pitch - sides["cfilt"]) / 2 - COLLECTOR_INTO)
    damp_plate = snap(band_bottom - (pitch - sides["cdamp"]) / 2 - COLLECTOR_INTO)
    drawing.box("TopMetal1", -plan.filter_end, filter_plate, plan.filter_end, lower_stack[1])
    drawing.box("TopMetal1", -edge, damp_plate, -plan.damp_start, lower_stack[1], mirror=True)

    # VDD STRAP OVER THE BAND, INTO THE CDEC PLATES ABOVE
    strap_top = snap(band_top + (pitch - sides["cdec"]) / 2 + COLLECTOR_INTO)
    drawing.box("TopMetal1", -edge, upper_stack[0], edge, strap_top)

    errors = tie_errors(drawing)
    if errors:
        raise RuntimeError("; ".join(errors))

    # PORTS
    # vss on Metal5 along the bottom edge, vdd on TopMetal1 to both side edges, vdd1 on TopMetal1 across the axis
    drawing.label("Metal5", "vss", 0.0, VSS_STRAP / 2)
    drawing.label("TopMetal1", "vdd", 0.0, (upper_stack[0] + strap_top) / 2)
    drawing.label("TopMetal1", "vdd1", 0.0, (filter_plate + lower_stack[1]) / 2)

    target = globals().get("output") or "build/gds/supply.gds"
    drawing.write(target)


main()
