import klayout.db as db

from kunline.mirror import LABEL_DATATYPE, LayoutError, read

# LAYERS
ACTIV, GATPOLY, PSD, NWELL, POLYRES = (1, 0), (5, 0), (14, 0), (31, 0), (128, 0)
PIN_DATATYPE = 2
DRAWING_DATATYPE = 0
TIE_REACH = 20.0    # um, LU.b
SAMPLE = 0.5        # um between the points sampled on each body


def _region(layout, cell, key, flat=True):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index)) if flat else db.Region(cell.shapes(index))
    region.merge()
    return region


def tie_reach(path, cell_name):
    """Each substrate body (rppd body, N+ active) with its farthest distance in um to a pSD tie, worst first.

    A tie is P+ active outside every NWell that no poly crosses. A cell with bodies and no tie fails.
    """
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    activ = _region(layout, cell, ACTIV)
    poly = _region(layout, cell, GATPOLY)
    nwell = _region(layout, cell, NWELL)
    psd = _region(layout, cell, PSD)
    ties = ((activ & psd) - nwell).select_not_interacting(poly)
    bodies = list(_region(layout, cell, POLYRES).each())
    bodies += list(((activ - psd) - nwell).each())
    if not bodies:
        return []
    tie_boxes = [polygon.bbox() for polygon in ties.each()]
    if not tie_boxes:
        raise LayoutError(f"cell {cell_name} of {path} has substrate devices and no substrate tie")
    result = [_farthest(polygon, tie_boxes, dbu) for polygon in bodies]
    return sorted(result, key=lambda item: -item[1])


def nwell_tie_reach(path, cell_name):
    """Each P+ active in an NWell with its farthest distance in um to an N+ tie of the same NWell, worst first.

    The kit's deck does not check it; TIE_REACH is held here as for LU.b. An NWell with P+ active and no
    tie fails.
    """
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    result = []
    for well in _region(layout, cell, NWELL).each():
        inside = db.Region(well)
        bodies = list(((activ & psd) & inside).each())
        if not bodies:
            continue
        tie_boxes = [polygon.bbox() for polygon in ((activ - psd) & inside).each()]
        if not tie_boxes:
            box = well.bbox().to_dtype(dbu)
            raise LayoutError(f"cell {cell_name} of {path} has P+ active in the NWell at {box} and no tie in it")
        for polygon in bodies:
            result.append(_farthest(polygon, tie_boxes, dbu))
    return sorted(result, key=lambda item: -item[1])


def _farthest(polygon, tie_boxes, dbu):
    box = polygon.bbox()
    width, height = box.width() * dbu, box.height() * dbu
    columns, rows = max(1, int(width / SAMPLE)), max(1, int(height / SAMPLE))
    worst = 0.0
    for i in range(columns + 1):
        for j in range(rows + 1):
            x = box.left * dbu + width * i / columns
            y = box.bottom * dbu + height * j / rows
            if not polygon.inside(db.Point(round(x / dbu), round(y / dbu))):
                continue
            worst = max(worst, min(_distance(x, y, tie, dbu) for tie in tie_boxes))
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu), worst


def unpinned_labels(path, cell_name):
    """Labels of the top cell that do not sit on a pin box and on drawn metal of their own layer."""
    layout, cell = read(path, cell_name)
    problems = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_DATATYPE:
            continue
        pins = _region(layout, cell, (info.layer, PIN_DATATYPE), flat=False)
        metal = _region(layout, cell, (info.layer, DRAWING_DATATYPE))
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            name = shape.text.string
            if (spot & pins).is_empty():
                problems.append(f"{name} on layer {info.layer} has no pin box")
            elif (spot & metal).is_empty():
                problems.append(f"{name} on layer {info.layer} is not on drawn metal")
    return problems


def _distance(x, y, box, dbu):
    dx = max(box.left * dbu - x, 0.0, x - box.right * dbu)
    dy = max(box.bottom * dbu - y, 0.0, y - box.top * dbu)
    return (dx * dx + dy * dy) ** 0.5
