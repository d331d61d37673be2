import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Pin and text purposes, and the kit's annotation layer, carry no mask data.
IGNORED_DATATYPES = {2, 25}
IGNORED_LAYERS = {(63, 0)}
LABEL_DATATYPE = 25


class LayoutError(ValueError):
    pass


@dataclass
class Asymmetry:
    layers: dict = field(default_factory=dict)       # (layer, datatype) -> area in um^2 that has no mirror image
    labels: list = field(default_factory=list)       # labels whose twin is missing

    @property
    def clean(self):
        return not self.layers and not self.labels


def twin_name(name):
    """The name a label must carry at its mirror position: _a and _b swap, others keep their name."""
    match = re.fullmatch(r"(.*_)([ab])(\d*)", name)
    if not match:
        return name
    return match.group(1) + ("b" if match.group(2) == "a" else "a") + match.group(3)


def read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"layout {path} cannot be read: {error}") from None
    if not layout.has_cell(cell_name):
        raise LayoutError(f"layout {path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def asymmetry(path, cell_name, axis_x=0.0, twins=None):
    """Compare every mask layer of a cell with its mirror image about the vertical line x = axis_x.

    twins names label pairs that twin_name does not know, such as {"at": "bt", "bt": "at"}.
    """
    layout, cell = read(path, cell_name)
    transform = db.Trans(db.Trans.M90, round(2 * axis_x / layout.dbu), 0)
    result = Asymmetry()
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if info.datatype == LABEL_DATATYPE:
            for shape in cell.begin_shapes_rec(index).each():
                if shape.shape().is_text():
                    position = shape.trans() * shape.shape().text.trans.disp
                    labels.append((info.layer, shape.shape().text.string, position.x * layout.dbu, position.y * layout.dbu))
        if info.datatype in IGNORED_DATATYPES or key in IGNORED_LAYERS:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        difference = region ^ region.transformed(transform)
        area = difference.area() * layout.dbu ** 2
        if area > 0:
            result.layers[key] = area
    for layer, name, x, y in labels:
        wanted = (twins or {}).get(name) or twin_name(name)
        found = any(other_layer == layer and other == wanted
                    and abs(other_x - (2 * axis_x - x)) < 1e-3 and abs(other_y - y) < 1e-3
                    for other_layer, other, other_x, other_y in labels)
        if not found:
            result.labels.append(f"{name} at ({x:.3f}, {y:.3f}) on layer {layer} has no {wanted} at its mirror position")
    return result


def labels(path, cell_name):
    """Port names labelled on metal in the top cell."""
    layout, cell = read(path, cell_name)
    names = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                names.add(shape.text.string)
    return names
