"""A row of gate fingers on one diffusion, sources down to one bus and drains up to another."""

from dataclasses import dataclass

from ..geometry import GeometryError, Layout, positive
from ..rules import GRID, rule
from . import diffusion

DIFFUSION = {"n": ("ndiff", "ndc"), "p": ("pdiff", "pdc")}

BUS = 400
PAD = 400
GAP = 300
# a bus must land a via1 with its wider enclosure (via.5a) even over a single stripe
BUS_SPAN = 500


@dataclass
class Row:
    layout: Layout
    source: object
    drain: object
    gate: object
    diffusion: object


def ends():
    return max(rule("poly.7"), rule("licon.11") + rule("licon.1") + rule("licon.5c"))


def junctions(finger_width, fingers):
    """ad, as, pd and ps of a row's device in um2 and um, with its sources on the even strips."""
    strips = tuple("S" if j % 2 == 0 else "D" for j in range(fingers + 1))
    found = diffusion.split(strips, ("G",) * fingers, finger_width, ends(), 2 * rule("licon.11") + rule("licon.1"))
    return diffusion.terminals(found, "D", "G", "S")


def row(kind, finger_width, length, fingers, name="row"):
    if kind not in DIFFUSION:
        raise GeometryError(f"unknown device kind {kind!r}")
    positive("finger width", finger_width)
    positive("length", length)
    positive("fingers", fingers)
    if finger_width < rule("difftap.2"):
        raise GeometryError(f"finger width {finger_width} nm is under {rule('difftap.2')} nm (difftap.2)")
    if length < rule("poly.1a"):
        raise GeometryError(f"length {length} nm is under {rule('poly.1a')} nm (poly.1a)")
    for value in (finger_width, length):
        if value % GRID:
            raise GeometryError(f"{value} nm is off the {GRID} nm grid")

    diff, contact = DIFFUSION[kind]
    layout = Layout(name)
    cut = rule("licon.1")
    to_gate = rule("licon.11")
    inner = 2 * to_gate + cut
    end = ends()
    pitch = length + inner
    span = 2 * end + fingers * length + (fingers - 1) * inner
    w = finger_width

    diffusion = layout.add(diff, 0, 0, span, w)

    # gate fingers on a bar below the diffusion
    bar_top = -GAP
    bar_bottom = bar_top - cut - 2 * rule("licon.8")
    for i in range(fingers):
        x = end + i * pitch
        layout.add("poly", x, bar_top, x + length, w + rule("poly.8"))
    layout.add("poly", 0, bar_bottom, span, bar_top)
    pc_y0, pc_y1 = bar_bottom + rule("licon.8"), bar_top - rule("licon.8")

    # gate pad past the last stripe, large enough to land a via1
    pad_x0 = span + 120
    pad_y0 = (pc_y0 + pc_y1) // 2 - PAD // 2
    layout.add("li", 0, pc_y0, pad_x0 + 60 + cut, pc_y1)
    layout.add("pc", rule("licon.8a"), pc_y0, span - rule("licon.8a"), pc_y1)
    layout.add("mcon", pad_x0 + 60, pc_y0, pad_x0 + 60 + cut, pc_y1)
    gate = layout.add("m1", pad_x0, pad_y0, pad_x0 + PAD, pad_y0 + PAD)

    # source and drain stripes
    bus_bottom = pad_y0 - GAP - BUS
    sources, drains = [], []
    enclose = rule("licon.5c")
    for j in range(fingers + 1):
        x0 = end - to_gate - cut + j * pitch
        x1 = x0 + cut
        layout.add("li", x0, enclose - rule("li.5"), x1, w - enclose + rule("li.5"))
        layout.add(contact, x0, enclose, x1, w - enclose)
        layout.add("mcon", x0, enclose, x1, w - enclose)
        m0, m1 = x0 - rule("m1.4"), x1 + rule("m1.4")
        if j % 2 == 0:
            layout.add("m1", m0, bus_bottom, m1, w)
            sources.append((m0, m1))
        else:
            layout.add("m1", m0, 0, m1, w + GAP + BUS)
            drains.append((m0, m1))

    source = bus(layout, sources, bus_bottom, bus_bottom + BUS)
    drain = bus(layout, drains, w + GAP, w + GAP + BUS) if drains else None
    return Row(layout, source, drain, gate, diffusion)


def bus(layout, stripes, y0, y1):
    x0, x1 = stripes[0][0], stripes[-1][1]
    short = max(0, BUS_SPAN - (x1 - x0))
    grow = -(-short // (2 * GRID)) * GRID
    return layout.add("m1", x0 - grow, y0, x1 + grow, y1)
