"""A stack cell over a block of the degeneration's resistor units, each in a ring of its own, the rings joined on
metal 1."""

from dataclasses import dataclass

from ..geometry import GeometryError, positive
from ..rules import GRID, rule
from . import stack
from .degeneration import EDGE, GENERATOR, HEAD, HEAD_METAL, UNIT_SPACE, UNIT_WIDTH
from .guard_ring import ring

PITCH = UNIT_WIDTH + UNIT_SPACE
# the generator's least length (lmin in the kit's defaults)
LEAST_LENGTH = 500
# the generator centres a body on its own grid, so it draws lengths in steps of two grid steps
LENGTH_GRID = 2 * GRID
# metal 2 of a route, wide enough to enclose its via1
ROUTE = stack.VIA1 + 2 * stack.VIA1_END
RING_NET = "VSS"


def check_device(name, width, length):
    """A transistor's finger width and length in nm, on the grid and no smaller than the rules allow."""
    positive(f"{name} finger width", width)
    positive(f"{name} length", length)
    if width % GRID or width < rule("difftap.2"):
        raise GeometryError(f"{name} finger width {width} nm is off the grid or under {rule('difftap.2')} nm "
                            "(difftap.2)")
    if length % GRID or length < rule("poly.1a"):
        raise GeometryError(f"{name} length {length} nm is off the grid or under {rule('poly.1a')} nm (poly.1a)")


def check_even(name, count):
    positive(name, count)
    if count % 2:
        raise GeometryError(f"{count} {name} do not end on source strips at both ends of an island")


def check_unit(length):
    """A resistor unit's length in nm against the kit's generator."""
    positive("resistor length", length)
    if length % GRID or length < LEAST_LENGTH:
        raise GeometryError(f"resistor length {length} nm is off the grid or under the generator's least "
                            f"{LEAST_LENGTH} nm")


def drawn_length(length):
    return -(-length // LENGTH_GRID) * LENGTH_GRID


@dataclass(frozen=True)
class Block:
    """Where the units lie: the lower-left corner of the first unit's poly, and a unit's height, in nm."""

    x: int
    y: int
    height: int
    units: int

    @property
    def width(self):
        return self.units * PITCH - UNIT_SPACE

    def head(self, index, upper):
        """The metal 1 over a unit's upper or lower head."""
        x0, y0, x1, y1 = HEAD_METAL
        if upper:
            y0, y1 = self.height - y1, self.height - y0
        return self.x + index * PITCH + x0, self.y + y0, self.x + index * PITCH + x1, self.y + y1


def runs(heads, units):
    """Each side's runs of neighbouring heads on one net, as (upper, net, first, last)."""
    found = []
    for upper in (True, False):
        index = 0
        while index < units:
            net = heads[(index, upper)]
            last = index
            while last + 1 < units and heads[(last + 1, upper)] == net:
                last += 1
            found.append((upper, net, index, last))
            index = last + 1
    nets = [net for _, net, _, _ in found if net != RING_NET]
    repeated = sorted({net for net in nets if nets.count(net) > 1})
    if repeated:
        raise GeometryError(f"heads of {', '.join(repeated)} lie apart, so one metal 1 bar cannot join them")
    return found


def under(drawn, units, length, heads, entry):
    """Place `units` generator units of `length` nm under a drawn stack cell and join their heads.

    heads gives the net of each (unit, upper) head. Neighbouring heads of one net share a metal 1 bar, VSS heads
    run to the nearer side of their ring, and the entry net comes down on metal 2 from its lowest track in the cell.
    The two rings stay apart, so that each is one closed loop for the geometry check.
    """
    if set(heads) != {(index, upper) for index in range(units) for upper in (True, False)}:
        raise GeometryError(f"the heads of {units} units are not all given one net")
    found = runs(heads, units)
    layout = drawn.layout
    above = drawn.ring[0]
    side = above.height
    top = above.y0 - rule("difftap.3") - side
    height = drawn_length(length) + 2 * HEAD

    # the block centred under the cell, its poly EDGE inside a ring of its own
    inner_left, inner_right = above.x0 + side, above.x1 - side
    width = units * PITCH - UNIT_SPACE
    x = (inner_left + inner_right - width) // 2 // GRID * GRID
    block = Block(x, top - EDGE - height, height, units)
    layout.generate(GENERATOR, {"w": UNIT_WIDTH / 1000, "l": length / 1000, "m": 1, "nx": units, "guard": 0},
                    block.x, block.y)
    metal = ring(layout, "ptap", min(inner_left, x - EDGE), block.y - EDGE, max(inner_right, x + width + EDGE), top,
                 width=side)
    below = metal[1]
    layout.add("m1", max(above.x0, below.x0), below.y0, min(above.x1, below.x1), above.y1)

    for upper, net, first, last in found:
        x0, y0, _, y1 = block.head(first, upper)
        x1 = block.head(last, upper)[2]
        layout.add("m1", x0, y0, x1, y1)
        if net == RING_NET:
            nearer = metal[1] if upper else metal[0]
            layout.add("m1", x0, min(y0, nearer.y0), x1, max(y1, nearer.y1))
        elif net == entry:
            route(layout, drawn, entry, (x0, y0, x1, y1))
    if not any(net == entry for _, net, _, _ in found):
        raise GeometryError(f"no head of the units is on {entry}")
    return block


def route(layout, drawn, net, head):
    """Metal 2 from the lowest track of `net` down to a via1 in the middle of a head's metal 1."""
    tracks = drawn.tracks.get(net)
    if not tracks:
        raise GeometryError(f"the cell has no track of {net} to bring down to the units")
    track = min(tracks, key=lambda rect: rect.y0)
    x0, y0, x1, y1 = head
    cx = (x0 + x1) // 2 // GRID * GRID
    cy = (y0 + y1) // 2 // GRID * GRID
    half = ROUTE // 2
    # straight down where the track reaches over the head, else along the head's height to it
    down = min(max(cx, track.x0 + half), track.x1 - half)
    layout.add("m2", down - half, cy - half, down + half, track.y1)
    if down != cx:
        layout.add("m2", min(down, cx) - half, cy - half, max(down, cx) + half, cy + half)
    via = stack.VIA1 // 2
    layout.add("via1", cx - via, cy - via, cx + via, cy + via)
