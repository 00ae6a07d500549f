"""The pseudo-differential RF pair: two nfets in crossed rows of diffusion islands, A|B above B|A."""

from dataclasses import dataclass

from ..geometry import GeometryError, positive
from ..netlist import Subcircuit, mosfet
from ..rules import GRID
from . import diffusion, stack

PORTS = ("XP", "XN", "GP", "GN", "SP", "SN", "VSS")
ROWS = 2

# source tracks carry the pair current to the degeneration, so they are wide
SOURCE_TRACK = 1000
# the two levels of X apart, to keep XP and XN from coupling
X_SPACE = 1200

# drains on local interconnect only across the diffusion, sources under metal 1
DRAWING = stack.Drawing(li_only=frozenset({"XP", "XN"}))


@dataclass(frozen=True)
class Sizes:
    finger_width: int = 2500
    fingers: int = 56
    length: int = 150

    def __post_init__(self):
        for name in ("finger_width", "fingers", "length"):
            positive(name, getattr(self, name))
        if self.fingers % (2 * ROWS):
            raise GeometryError(f"{self.fingers} fingers do not split into {ROWS} rows of islands "
                                "that end on source strips")
        if self.finger_width % GRID or self.length % GRID:
            raise GeometryError("the pair's finger width and length must lie on the grid")


def netlist(sizes=Sizes(), name="pair", drawing=DRAWING):
    circuit = Subcircuit(name, PORTS)
    width = sizes.finger_width * sizes.fingers
    found = stack.junctions(cell(sizes, name, drawing))
    for device, drain, gate, source in (("M1", "XP", "GP", "SP"), ("M2", "XN", "GN", "SN")):
        circuit.devices.append(mosfet(device, "nfet", drain, gate, source, "VSS", width, sizes.length, sizes.fingers,
                                      diffusion.terminals(found, drain, gate, source)))
    return circuit


def cell(sizes=Sizes(), name="pair", drawing=DRAWING):
    half = sizes.fingers // ROWS
    a = stack.island("SP", "XP", "GP", half)
    b = stack.island("SN", "XN", "GN", half)
    top = stack.Row("n", sizes.finger_width, sizes.length, (a, b), frozenset({"SP", "SN"}), "up")
    # the lower row moves by one strip, so that its drains pass between the upper row's in the channel
    bottom = stack.Row("n", sizes.finger_width, sizes.length, (b, a), frozenset({"XP", "XN"}), "down",
                       offset=stack.pitch(top, drawing))
    channels = (
        (stack.Level(("SP", "SN"), SOURCE_TRACK), stack.Level(("GP", "GN"))),
        (stack.Level(("XP", "XN")), stack.Level(("XN", "XP"), space=X_SPACE)),
        (stack.Level(("GN",)), stack.Level(("GP",)), stack.Level(("SN",), SOURCE_TRACK),
         stack.Level(("SP",), SOURCE_TRACK)),
    )
    straps = {"SP": ("left", 0), "GP": ("left", 1), "SN": ("right", 0), "GN": ("right", 1)}
    labels = {"XP": 0, "XN": 0, "GP": 0, "GN": 0, "SP": 0, "SN": 0, "VSS": "ring"}
    return stack.Cell(name, "n", (top, bottom), channels, straps, "VSS", labels, drawing, {1: ("XP", "XN")})


def layout(sizes=Sizes(), name="pair", drawing=DRAWING):
    return stack.draw(cell(sizes, name, drawing)).layout
