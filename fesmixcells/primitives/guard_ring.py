"""A closed ring of substrate or well taps with local interconnect and metal 1 over it."""

from ..geometry import GeometryError, Layout, positive
from ..rules import rule

TAPS = {"ptap": "psc", "ntap": "nsc"}

WIDTH = 290
# contact strips stop short of the corners so that cuts keep licon.7 and their spacing
CORNER = 140


def sides(x0, y0, x1, y1, width):
    """Four rectangles of a ring of `width` outside the box."""
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]


def ring(layout, tap, x0, y0, x1, y1, width=WIDTH):
    """Draw a ring around the inner box; returns the metal 1 sides (bottom, top, left, right)."""
    if tap not in TAPS:
        raise GeometryError(f"unknown tap {tap!r}; a ring is ptap or ntap")
    positive("ring width", width)
    least = rule("licon.1") + 2 * rule("licon.5c")
    if width < least:
        raise GeometryError(f"ring width {width} nm is under {least} nm (licon.1 and licon.5c)")
    if x1 - x0 < 2 * CORNER + rule("licon.1") or y1 - y0 < 2 * CORNER + rule("licon.1"):
        raise GeometryError(f"ring box {x1 - x0} by {y1 - y0} nm is too small for contacts")

    cut = rule("licon.1")
    inset = (width - cut) // 2
    metal = []
    for sx0, sy0, sx1, sy1 in sides(x0, y0, x1, y1, width):
        layout.add(tap, sx0, sy0, sx1, sy1)
        metal.append(layout.add("m1", sx0, sy0, sx1, sy1))
    for sx0, sy0, sx1, sy1 in sides(x0 - inset, y0 - inset, x1 + inset, y1 + inset, cut):
        layout.add("li", sx0, sy0, sx1, sy1)

    strips = [
        (x0 + CORNER, y0 - inset - cut, x1 - CORNER, y0 - inset),
        (x0 + CORNER, y1 + inset, x1 - CORNER, y1 + inset + cut),
        (x0 - inset - cut, y0 + CORNER, x0 - inset, y1 - CORNER),
        (x1 + inset, y0 + CORNER, x1 + inset + cut, y1 - CORNER),
    ]
    for box in strips:
        layout.add(TAPS[tap], *box)
        layout.add("mcon", *box)
    return metal


def ring_cell(name="ring_ptap", tap="ptap", inner=(0, 0, 5000, 5000), net="VSS"):
    layout = Layout(name)
    metal = ring(layout, tap, *inner)
    layout.label(net, metal[0])
    return layout
