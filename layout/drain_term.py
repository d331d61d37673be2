import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import Drawing, GRID, load_sizing, ptap, rppd, snap, tie_errors  # noqa: E402

# GEOMETRY (um)
AXIS_GAP = 2.0        # between the two resistor bodies
EDGE = 1.0            # from each resistor body to the cell edge
STRAP = 2.5           # vdd along the top edge and vss along the bottom edge, Metal1 to Metal5
TIE_HEIGHT = 1.0
PAD_SPACE = 0.6       # from a contact pad to the strap beside it
PORT_HEIGHT = 1.5
HEAD = 0.43           # outer edge of an rppd contact pad beyond the body


def main():
    data = load_sizing(globals().get("sizing"))
    cell = data["drain_term"]
    width = snap(cell["rd_w"] * 1e6)
    if abs(width / (2 * GRID) - round(width / (2 * GRID))) > 1e-6:
        raise RuntimeError(f"rd_w is {width:g} um, and the pair can only be mirrored on the {GRID * 1e3:g} nm grid "
                           f"with a width in steps of {2 * GRID * 1e3:g} nm")
    drawing = Drawing("drain_term")
    edge = snap(AXIS_GAP / 2 + width + EDGE)

    # VSS STRAP AND SUBSTRATE TIE ALONG THE BOTTOM EDGE, METAL1 TO METAL5
    ptap(drawing, -edge, 0.0, edge, TIE_HEIGHT)
    drawing.stack("Metal1", "Metal5", -edge, 0.0, edge, STRAP)

    # RDA ON THE LEFT, RDB ITS MIRROR IMAGE
    # The lower pad is the port (at, bt), the upper pad goes to vdd.
    body = snap(STRAP + PAD_SPACE + HEAD)
    lower, upper = rppd(drawing, cell["rd_w"], cell["rd_l"], -AXIS_GAP / 2 - width, body, mirror=True)

    # PORTS AT AND BT OUT TO THE SIDE EDGES
    # Metal2 runs over the end of the body, wider than the contact row, to carry the drain line's current.
    drawing.stack("Metal1", "Metal2", lower.left, lower.bottom, lower.right, lower.top, mirror=True)
    drawing.box("Metal2", -edge, lower.bottom, lower.right, lower.bottom + PORT_HEIGHT, mirror=True)

    # VDD STRAP ALONG THE TOP EDGE, METAL1 TO METAL5
    strap_bottom = snap(upper.top + PAD_SPACE)
    drawing.stack("Metal1", "Metal5", -edge, strap_bottom, edge, strap_bottom + STRAP)
    drawing.box("Metal1", upper.left, upper.bottom, upper.right, strap_bottom, mirror=True)

    errors = tie_errors(drawing)
    if errors:
        raise RuntimeError("; ".join(errors))

    # PORTS
    drawing.label("Metal5", "vss", 0.0, STRAP / 2)
    drawing.label("Metal5", "vdd", 0.0, strap_bottom + STRAP / 2)
    drawing.label("Metal2", "at", (-edge + lower.right) / 2, lower.bottom + PORT_HEIGHT / 2, mirror_text="bt")

    target = globals().get("output") or "build/gds/drain_term.gds"
    drawing.write(target)


main()
