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
# a dummy's poly contact from n-diffusion (licon.14) and p-diffusion (licon.9 with psdm.5a)
PC_GAP = {"n": 200, "p": 235}
# the gate bar of a row with dummies keeps poly.2 from the dummies' ends (poly.8 below the diffusion)
DUMMY_GAP = rule("poly.8") + rule("poly.2")


@dataclass
class Row:
    layout: Layout
    source: object
    drain: object
    gate: object
    diffusion: object


def ends():
    return max(rule("poly.7"), rule("licon.11") + rule("licon.1") + rule("licon.5c"))


def nets(fingers, dummies=False):
    """Nets of a row's strips and gates: S and D alternate from a source strip, and every finger is on G.

    With dummies, a dummy finger at each end is shorted to the strip outside it, which is on the net of the
    strip inside it, so a row of an odd number of fingers has one dummy on S and the other on D.
    """
    strips = tuple("S" if j % 2 == 0 else "D" for j in range(fingers + 1))
    gates = ("G",) * fingers
    if dummies:
        strips = strips[:1] + strips + strips[-1:]
        gates = strips[:1] + gates + strips[-1:]
    return strips, gates


def junctions(finger_width, fingers, dummies=False):
    """ad, as, pd and ps of a row's device in um2 and um, with its sources on the even strips inside any dummies."""
    strips, gates = nets(fingers, dummies)
    found = diffusion.split(strips, gates, finger_width, ends(), 2 * rule("licon.11") + rule("licon.1"))
    return diffusion.terminals(found, "D", "G", "S")


def row(kind, finger_width, length, fingers, name="row", dummies=False):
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
    strips, gates = nets(fingers, dummies)
    count = len(gates)
    span = 2 * end + count * length + (count - 1) * inner
    w = finger_width
    gate_x = [end + i * pitch for i in range(count)]
    strip_x = [end - to_gate - cut + j * pitch for j in range(count + 1)]

    diffusion = layout.add(diff, 0, 0, span, w)

    # gate fingers on a bar below the diffusion
    bar_top = -DUMMY_GAP if dummies else -GAP
    bar_bottom = bar_top - cut - 2 * rule("licon.8")
    bar_x0, bar_x1 = 0, span
    active = range(1, count - 1) if dummies else range(count)
    if dummies:
        bar_x0, bar_x1 = gate_x[1], gate_x[-2] + length
        short = max(0, cut + 2 * rule("licon.8a") - (bar_x1 - bar_x0))
        grow = -(-short // (2 * GRID)) * GRID
        bar_x0, bar_x1 = bar_x0 - grow, bar_x1 + grow
    for i in active:
        x = gate_x[i]
        layout.add("poly", x, bar_top, x + length, w + rule("poly.8"))
    layout.add("poly", bar_x0, bar_bottom, bar_x1, bar_top)
    pc_y0, pc_y1 = bar_bottom + rule("licon.8"), bar_top - rule("licon.8")

    # gate pad past the last stripe, large enough to land a via1
    pad_x0 = span + 120
    pad_y0 = (pc_y0 + pc_y1) // 2 - PAD // 2
    layout.add("li", bar_x0, pc_y0, pad_x0 + 60 + cut, pc_y1)
    layout.add("pc", bar_x0 + rule("licon.8a"), pc_y0, bar_x1 - rule("licon.8a"), pc_y1)
    layout.add("mcon", pad_x0 + 60, pc_y0, pad_x0 + 60 + cut, pc_y1)
    gate = layout.add("m1", pad_x0, pad_y0, pad_x0 + PAD, pad_y0 + PAD)

    # dummies up to their pads above the diffusion, each tied to its outer strip by local interconnect
    enclose = rule("licon.5c")
    li_top = {}
    if dummies:
        pc0 = w + PC_GAP[kind]
        half = cut // 2 + rule("licon.8")
        for i, j in ((0, 0), (count - 1, count)):
            x = gate_x[i]
            layout.add("poly", x, -rule("poly.8"), x + length, pc0)
            centre = x + length // 2 // GRID * GRID
            layout.add("poly", centre - half, pc0 - rule("licon.8a"), centre + half, pc0 + cut + rule("licon.8a"))
            layout.add("pc", centre - cut // 2, pc0, centre + cut // 2, pc0 + cut)
            reach = cut // 2 + rule("li.5")
            layout.add("li", min(strip_x[j], centre - reach), pc0, max(strip_x[j] + cut, centre + reach), pc0 + cut)
            li_top[j] = pc0 + cut

    # source and drain stripes
    bus_bottom = pad_y0 - GAP - BUS
    sources, drains = [], []
    for j, x0 in enumerate(strip_x):
        x1 = x0 + cut
        layout.add("li", x0, enclose - rule("li.5"), x1, li_top.get(j, w - enclose + rule("li.5")))
        layout.add(contact, x0, enclose, x1, w - enclose)
        layout.add("mcon", x0, enclose, x1, w - enclose)
        m0, m1 = x0 - rule("m1.4"), x1 + rule("m1.4")
        if strips[j] == "S":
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
