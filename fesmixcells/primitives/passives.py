"""The MIM generator's shapes, which the gate bias, coupling and decoupling cells share."""

from dataclasses import dataclass

from ..geometry import GeometryError, positive, snap
from ..rules import GRID

MIM = "sky130_fd_pr__cap_mim_m3_2"
# the generator's least and greatest side, in nm
MIM_SIDES = (2000, 30000)

# the generator's shapes about its capm2 square, in nm, as read back from its GDS: a metal 4 plate around the
# square, a metal 5 top plate inside that plate, and beside the plate a metal 5 strip on via4 down to metal 4
PLATE_SURROUND = 400
TOP_INSET = 480
STRIP_GAP = 1200
STRIP_WIDTH = 1600
STRIP_OVERHANG = 5
BOTTOM_REACH = 2690
# the strip's side of the plate and the orientation that puts it there
STRIP_SIDES = {"right": 0, "left": 180}


def mim_side(name, side):
    positive(name, side)
    low, high = MIM_SIDES
    if side % GRID or not low <= side <= high:
        raise GeometryError(f"{name} {side} nm is off the grid or outside the MIM generator's {low} to {high} nm")
    return side


def drawn_side(side):
    """The capm2 side that the generator draws.

    The generator centres the square on its origin, so a side of an odd number of grid steps grows by one step.
    """
    return 2 * snap(side // 2)


def plate_size(side):
    return drawn_side(side) + 2 * PLATE_SURROUND


def reach(side):
    """Width of a placed MIM from its plate's far edge to its strip's outer edge."""
    return plate_size(side) + STRIP_GAP + STRIP_WIDTH


@dataclass(frozen=True)
class Unit:
    """A placed MIM's shapes in the cell, as boxes in nm."""

    plate: tuple
    top: tuple
    strip: tuple
    bottom: tuple


def place_mim(layout, side, x, y, strip="right"):
    """Place one MIM of `side` nm with its metal 4 plate's lower-left corner at x, y."""
    if strip not in STRIP_SIDES:
        raise GeometryError(f"a MIM's strip goes {' or '.join(STRIP_SIDES)}, not {strip!r}")
    layout.generate(MIM, {"w": side / 1000, "l": side / 1000}, x, y, STRIP_SIDES[strip])
    size = plate_size(side)
    plate = (x, y, x + size, y + size)
    top = (x + TOP_INSET, y + TOP_INSET, x + size - TOP_INSET, y + size - TOP_INSET)
    if strip == "right":
        strip_box = (x + size + STRIP_GAP, y - STRIP_OVERHANG, x + size + STRIP_GAP + STRIP_WIDTH,
                     y + size + STRIP_OVERHANG)
        bottom = (x, y, x + size + BOTTOM_REACH, y + size)
    else:
        strip_box = (x - STRIP_GAP - STRIP_WIDTH, y - STRIP_OVERHANG, x - STRIP_GAP, y + size + STRIP_OVERHANG)
        bottom = (x - BOTTOM_REACH, y, x + size, y + size)
    return Unit(plate, top, strip_box, bottom)

