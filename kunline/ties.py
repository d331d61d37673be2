from dataclasses import dataclass

import klayout.db as db

from .mirror import read

# LAYERS
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# The kit's deck holds N+ active in PWell to 20 um of a pSD tie (LU.b); P+ active in an NWell is held
# to the same distance from an NWell tie, which the deck does not check.
REACH = 20.0


@dataclass
class Unreached:
    kind: str                 # "N+ in PWell" or "P+ in NWell"
    box: tuple                # (left, bottom, right, top) in um
    outside: float            # area in um^2 beyond the reach of every tie


def unreached(path, cell_name, reach=REACH):
    """Active areas of a cell with any part farther than `reach` from every tie of their well."""
    layout, cell = read(path, cell_name)

    def region(layer):
        index = layout.find_layer(*layer)
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    activ, implant, nwell = region(ACTIV), region(PSD), region(NWELL)
    n_type = activ - implant
    p_type = activ & implant
    groups = [("N+ in PWell", n_type - nwell, p_type - nwell), ("P+ in NWell", p_type & nwell, n_type & nwell)]
    distance = round(reach / layout.dbu)
    found = []
    for kind, devices, ties in groups:
        covered = ties.sized(distance)
        for polygon in devices.each():
            beyond = db.Region(polygon) - covered
            if not beyond.is_empty():
                box = polygon.bbox().to_dtype(layout.dbu)
                found.append(Unreached(kind, (box.left, box.bottom, box.right, box.top),
                                       beyond.area() * layout.dbu ** 2))
    return found
