"""The p+ tap ring on VSS, a closed ring of tap stripes with inner stripes between the rows and stages."""

from . import box, cuts, rule
from . import layers as L

# A stripe holds one licon with the tap's end enclosure on both sides
STRIPE = rule(L.LICON_SIZE) + 2 * rule(L.TAP_PAST_LICON_END)


def _stripe(cell, x0, y0, x1, y1):
    sdm = rule(L.SDM_PAST_DIFF)
    box(cell, L.TAP, x0, y0, x1, y1)
    box(cell, L.PSDM, x0 - sdm, y0 - sdm, x1 + sdm, y1 + sdm)
    box(cell, L.LI, x0, y0, x1, y1)
    box(cell, L.MET1, x0, y0, x1, y1)


def draw(cell, columns, rows):
    """Vertical stripes with left edges at columns, horizontal ones with bottom edges at rows.

    The first and last of each close the ring. Contacts run the whole length of the
    vertical stripes and stop short of them on the horizontal ones.
    """
    columns, rows = sorted(columns), sorted(rows)
    left, right = columns[0], columns[-1] + STRIPE
    bottom, top = rows[0], rows[-1] + STRIPE
    licon, mcon = rule(L.LICON_SIZE), rule(L.MCON_SIZE)
    end = rule(L.TAP_PAST_LICON_END)

    # VERTICAL STRIPES
    for x in columns:
        _stripe(cell, x, bottom, x + STRIPE, top)
        cuts(cell, L.LICON, licon, rule(L.LICON_SPACE), x + end, bottom + end, x + STRIPE - end, top - end)
        cuts(cell, L.MCON, mcon, rule(L.MCON_SPACE), x + end, bottom + end, x + STRIPE - end, top - end)

    # HORIZONTAL STRIPES
    for y in rows:
        _stripe(cell, left, y, right, y + STRIPE)
        for x0, x1 in zip(columns, columns[1:]):
            cuts(cell, L.LICON, licon, rule(L.LICON_SPACE),
                 x0 + STRIPE + rule(L.LICON_SPACE), y + end, x1 - rule(L.LICON_SPACE), y + STRIPE - end)
            cuts(cell, L.MCON, mcon, rule(L.MCON_SPACE),
                 x0 + STRIPE + rule(L.MCON_SPACE), y + end, x1 - rule(L.MCON_SPACE), y + STRIPE - end)
    return left, bottom, right, top
