"""A gate's bank of MIM units, capm top plates on the gate through via3 and met4 over one met3 bottom plate."""

from . import LayoutError, box, cuts, rule
from . import layers as L

SPACE = rule(L.CAPM_SPACE)


def extent(units, width, length, columns):
    """Width and height of a bank of units in columns; zero for an empty bank."""
    if units == 0:
        return 0, 0
    rows = -(-units // columns)
    return columns * width + (columns - 1) * SPACE, rows * length + (rows - 1) * SPACE


def draw(cell, units, width, length, columns, x1, y0):
    """Units in columns from the top left, with the bank's right edge at x1 and bottom at y0.

    Draws capm, via3 and the met4 over the bank, and the met3 plate with its enclosure;
    returns the capm bounding box, or None for an empty bank.
    """
    if units == 0:
        return None
    if min(width, length) < rule(L.CAPM_WIDTH):
        raise LayoutError(f"MIM unit {width} x {length} nm is below the {L.CAPM_WIDTH} um capm width")
    bank_width, bank_height = extent(units, width, length, columns)
    x0 = x1 - bank_width
    y1 = y0 + bank_height
    via3 = rule(L.VIA3_SIZE)
    inset = rule(L.CAPM_PAST_VIA3)
    for k in range(units):
        ux = x0 + (k % columns) * (width + SPACE)
        uy = y1 - (k // columns + 1) * length - (k // columns) * SPACE
        box(cell, L.CAPM, ux, uy, ux + width, uy + length)
        cuts(cell, L.VIA3, via3, rule(L.VIA3_SPACE), ux + inset, uy + inset, ux + width - inset, uy + length - inset)
    plate = rule(L.MET3_PAST_CAPM)
    box(cell, L.MET3, x0 - plate, y0 - plate, x1 + plate, y1 + plate)
    box(cell, L.MET4, x0, y0, x1, y1)
    return x0, y0, x1, y1
