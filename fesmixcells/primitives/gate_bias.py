"""The gate bias: a string of resistor segments from VB to each gate, in one array of the kit's generator."""

from dataclasses import dataclass

from ..geometry import GeometryError, Layout, positive
from ..kit import check_kit
from ..netlist import Subcircuit, resistor
from ..rules import GRID
from . import guard_ring
from .degeneration import GENERATOR, HEAD, HEAD_METAL, UNIT_SPACE, UNIT_WIDTH

LEAST_LENGTH = 500
# the generator centres each body on its origin, so a length of an odd number of grid steps grows by one step
LENGTH_GRID = 2 * GRID
# every segment's two heads count in the sizes table's length
SEGMENTS = 8

# the generator's array as the degeneration probed it: segment pitch, poly beyond the body at each end, and the
# metal 1 pad on each head from the lower-left corner of a segment's poly
RESISTOR, WIDTH = GENERATOR, UNIT_WIDTH
PITCH = UNIT_WIDTH + UNIT_SPACE
END = HEAD
PAD = HEAD_METAL
# resistor poly to the ring's inner edge
CLEARANCE = 1000

PORTS = ("VB", "GP", "GN", "VSS")


@dataclass(frozen=True)
class Sizes:
    """length is each string's whole body in nm, which its segments share equally; the sizes table counts the
    heads of every segment in it."""

    length: int = 338160
    segments: int = SEGMENTS
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        positive("length", self.length)
        positive("segments", self.segments)
        if self.length % (self.segments * LENGTH_GRID):
            raise GeometryError(f"{self.length} nm do not share into {self.segments} segments on the generator's "
                                f"{LENGTH_GRID} nm")
        if self.segment_length < LEAST_LENGTH:
            raise GeometryError(f"{self.segments} segments of {self.length} nm are {self.segment_length} nm each, "
                                f"under the generator's {LEAST_LENGTH} nm")

    @property
    def segment_length(self):
        return self.length // self.segments


def steps(segments):
    """Each string's segments from VB outwards, as array indices: the P string goes left, the N string right."""
    return {"P": [segments - 1 - step for step in range(segments)], "N": [segments + step for step in range(segments)]}


def pad(index, top, height):
    x0, y0, x1, y1 = PAD
    if top:
        y0, y1 = height - y1, height - y0
    return (index * PITCH + x0, y0, index * PITCH + x1, y1)


def joined(first, second, top, height):
    """A metal 1 strap over two neighbouring segments' pads."""
    a, b = sorted((first, second))
    return pad(a, top, height)[:2] + pad(b, top, height)[2:]


def layout(sizes=Sizes(), name="gate_bias"):
    cell = Layout(name)
    count = 2 * sizes.segments
    height = sizes.segment_length + 2 * END
    cell.generate(RESISTOR, {"w": WIDTH / 1000, "l": sizes.segment_length / 1000, "nx": count, "guard": 0}, 0, 0)

    # VB enters both strings at the top of the two middle segments
    order = steps(sizes.segments)
    cell.label("VB", cell.add("m1", *joined(order["P"][0], order["N"][0], True, height)))

    # the strings wind outwards, leaving each segment at the end opposite the one they entered
    for side, indices in order.items():
        for step, index in enumerate(indices):
            top = step % 2 == 1
            if step + 1 < len(indices):
                cell.add("m1", *joined(index, indices[step + 1], top, height))
            else:
                cell.label(f"G{side}", cell.add("m1", *pad(index, top, height)))

    right = (count - 1) * PITCH + WIDTH
    metal = guard_ring.ring(cell, "ptap", -CLEARANCE, -CLEARANCE, right + CLEARANCE, height + CLEARANCE)
    cell.label("VSS", metal[0])
    return cell


def netlist(sizes=Sizes(), name="gate_bias"):
    circuit = Subcircuit(name, PORTS)
    for side in ("P", "N"):
        nets = ["VB"] + [f"{side}{step}" for step in range(1, sizes.segments)] + [f"G{side}"]
        for step in range(sizes.segments):
            circuit.devices.append(resistor(f"R{side}{step + 1}", nets[step], nets[step + 1], "VSS",
                                            sizes.segment_length))
    return circuit
