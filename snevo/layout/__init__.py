"""Layout generators of the ESILRO core, and the shapes that they share.

Coordinates are integers in nm on the manufacturing grid, and gdstk gets them in um.
The layout check imports layers under KLayout's Python, which has no gdstk, so gdstk
is imported only where a shape is drawn.
"""

from . import layers

NM = 1000
GRID_NM = round(layers.GRID * NM)


class LayoutError(ValueError):
    """A sizing that the generators cannot draw."""


def words(names):
    """Names as a list in words: A, B and C."""
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def nm(um, what="value"):
    """A length in um as integer nm, which must lie on the grid."""
    value = round(um * NM)
    if abs(value - um * NM) > 1e-6 or value % GRID_NM:
        raise LayoutError(f"{what} = {um} um is not on the {layers.GRID} um grid")
    return value


def rule(um):
    """A rule value from layers as integer nm."""
    return nm(um, "rule")


def snap_down(value):
    return value // GRID_NM * GRID_NM


def snap_up(value):
    return -(-value // GRID_NM) * GRID_NM


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on layer from corners in nm."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    for value in (x0, y0, x1, y1):
        if value % GRID_NM:
            raise LayoutError(f"corner {value} nm on layer {layer} is off the grid")
    if x1 <= x0 or y1 <= y0:
        raise LayoutError(f"empty rectangle on layer {layer}: ({x0}, {y0}) to ({x1}, {y1}) nm")
    import gdstk

    cell.add(gdstk.rectangle((x0 / NM, y0 / NM), (x1 / NM, y1 / NM), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def _positions(start, stop, size, space):
    span = stop - start
    if span < size:
        return []
    pitch = size + space
    count = (span - size) // pitch + 1
    offset = snap_down((span - (count - 1) * pitch - size) // 2)
    return [start + offset + k * pitch for k in range(count)]


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """Square cuts of size at the least spacing, centred in a region; the count drawn."""
    xs = _positions(x0, x1, size, space)
    ys = _positions(y0, y1, size, space)
    for x in xs:
        for y in ys:
            box(cell, layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def label(cell, layer, text, x, y):
    """A port label on a drawn metal, in the text datatype."""
    import gdstk

    cell.add(gdstk.Label(text, (x / NM, y / NM), layer=layer[0], texttype=layers.TEXT_DATATYPE))
