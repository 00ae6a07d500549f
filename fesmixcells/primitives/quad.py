"""The switching quad: four nfets in two rows, crossed so that each LO phase has a common centroid."""

from dataclasses import dataclass

from ..geometry import GeometryError, positive
from ..netlist import Subcircuit, mosfet
from ..rules import GRID
from . import diffusion, stack

PORTS = ("IFP", "IFN", "LOP", "LON", "XP", "XN", "VSS")

# name, drain, gate, source; each row shares its IF drain between two devices
DEVICES = (("M1", "IFP", "LOP", "XP"), ("M2", "IFN", "LON", "XP"),
           ("M3", "IFN", "LOP", "XN"), ("M4", "IFP", "LON", "XN"))

DRAWING = stack.Drawing()

# the LO crossing stands between two gate stubs a strip's pitch apart, so its jog is narrow
LO_JOG = 200
# IFN's track apart from the two LO levels above it, so that each LO net couples to IFN as to IFP
IFN_SPACE = 1000
# the X track near both rows, whose dummy pads reach 0.45 um into the channel
X_PAD = 450


@dataclass(frozen=True)
class Sizes:
    finger_width: int = 4000
    fingers: int = 4
    length: int = 150

    def __post_init__(self):
        for name in ("finger_width", "fingers", "length"):
            positive(name, getattr(self, name))
        if self.fingers % 2:
            raise GeometryError(f"{self.fingers} fingers a device do not end on drain strips on both sides")
        if self.finger_width % GRID or self.length % GRID:
            raise GeometryError("the quad's finger width and length must lie on the grid")


def netlist(sizes=Sizes(), name="quad", drawing=DRAWING):
    circuit = Subcircuit(name, PORTS)
    width = sizes.finger_width * sizes.fingers
    found = stack.junctions(cell(sizes, name, drawing))
    for device, drain, gate, source in DEVICES:
        circuit.devices.append(mosfet(device, "nfet", drain, gate, source, "VSS", width, sizes.length, sizes.fingers,
                                      diffusion.terminals(found, drain, gate, source)))
    return circuit


def shared(drain, left, right, fingers):
    """Two devices on one diffusion that share their drain, with their sources inside."""
    (left_source, left_gate), (right_source, right_gate) = left, right
    strips = [drain, drain]
    for source in (left_source, right_source):
        strips += [source if i % 2 == 0 else drain for i in range(fingers)]
    strips.append(drain)
    gates = (drain,) + (left_gate,) * fingers + (right_gate,) * fingers + (drain,)
    return stack.Island(tuple(strips), gates)


def cell(sizes=Sizes(), name="quad", drawing=DRAWING):
    # M1 and M4 above, M2 and M3 below: LOP on M1 and M3, LON on M4 and M2
    upper = shared("IFP", ("XP", "LOP"), ("XN", "LON"), sizes.fingers)
    lower = shared("IFN", ("XP", "LON"), ("XN", "LOP"), sizes.fingers)
    top = stack.Row("n", sizes.finger_width, sizes.length, (upper,), frozenset({"IFP"}), "up")
    bottom = stack.Row("n", sizes.finger_width, sizes.length, (lower,), frozenset({"XP", "XN"}), "down")
    axis = stack.row_span(top, drawing) // 2 // GRID * GRID
    channels = (
        (stack.Level(("IFP",)), stack.Level(("LOP", "LON"))),
        (stack.Level(("XP", "XN")),),
        # the lower row's gates land on the upper level and cross to their straps on the lower, so that the
        # channel is the mirror image of itself with LOP and LON exchanged
        (stack.Level(("LON", "LOP"), strapped=frozenset()), stack.Level(("LOP", "LON")),
         stack.Level(("IFN",), space=IFN_SPACE)),
    )
    crossings = {2: stack.Crossing("LON", "LOP", centre=axis, jog=LO_JOG)}
    straps = {"LOP": ("left", 0), "LON": ("right", 0)}
    labels = {"IFP": 0, "IFN": 0, "LOP": "strap", "LON": "strap", "XP": 0, "XN": 0, "VSS": "ring"}
    return stack.Cell(name, "n", (top, bottom), channels, straps, "VSS", labels, drawing, crossings,
                      {1: (X_PAD, X_PAD)})


def layout(sizes=Sizes(), name="quad", drawing=DRAWING):
    return stack.draw(cell(sizes, name, drawing)).layout
