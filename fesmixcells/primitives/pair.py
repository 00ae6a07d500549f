"""The pseudo-differential RF pair: two nfets in crossed rows of diffusion islands, A|B above B|A."""

from dataclasses import dataclass

from ..geometry import GeometryError, positive
from ..netlist import Subcircuit, mosfet
from ..rules import GRID, rule
from . import diffusion, stack

PORTS = ("XP", "XN", "GP", "GN", "SP", "SN", "VSS")
ROWS = 2

# source tracks carry the pair current to the degeneration, so they are wide, plated and landed by via arrays
SOURCE_TRACK = 2000
SOURCE_CUTS = 5
SOURCE_STRAP = 4000
# SN's jog of the source crossing is doubled in metal 1 and SP's metal 3 bridge is narrower, so that the two sides
# pass about equal resistance there
SOURCE_JOG = 3000
SOURCE_BRIDGE = 1400
# the X tracks stand near the rows and their two levels far apart, which leaves less on X than the usual channel.
# The dummy pads of the upper row reach past the upper track, at island ends where no X lands.
X_TRACK = 280
X_SPACE = 1800
X_PAD = 300
# gate tracks apart from the source plates beside them
TOP_SPACE = 1000
GATE_SPACE = 800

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
    # each island of the lower row stands under one of the upper row's, so that both devices share a centroid on
    # the axis about which the mirror maps P onto N
    bottom = stack.Row("n", sizes.finger_width, sizes.length, (b, a), frozenset({"XP", "XN"}), "down")

    side = stack.span(top, a, drawing)
    axis = (side + stack.ISLAND_GAP // 2) // GRID * GRID
    # SP's first landing under the lower row's right island bounds the source crossing
    landing = side + stack.ISLAND_GAP + stack.CONTACT_END + stack.CUT // 2 - stack.WIDE // 2 - stack.VIA1_END
    source_centre = (landing - SOURCE_JOG // 2 - rule("m2.2")) // GRID * GRID

    plated = dict(plate=True, cuts=SOURCE_CUTS)
    channels = (
        (stack.Level(("SP", "SN"), SOURCE_TRACK, **plated), stack.Level(("GP", "GN"), space=TOP_SPACE)),
        (stack.Level(("XP", "XN"), X_TRACK), stack.Level(("XN", "XP"), X_TRACK, X_SPACE)),
        # landings on the upper gate and source levels, the lower ones to the straps and pins
        (stack.Level(("GN", "GP"), strapped=frozenset()), stack.Level(("GP", "GN")),
         stack.Level(("SN", "SP"), SOURCE_TRACK, GATE_SPACE, strapped=frozenset(), **plated),
         stack.Level(("SP", "SN"), SOURCE_TRACK, stack.M3_SPACING, plate=True)),
    )
    crossings = {1: ("XP", "XN"),
                 2: (stack.Crossing("GP", "GN", centre=axis),
                     stack.Crossing("SN", "SP", upper=2, centre=source_centre, jog=SOURCE_JOG, bridge=SOURCE_BRIDGE,
                                    under=True))}
    straps = {"SP": ("left", 0, SOURCE_STRAP), "GP": ("left", 1), "SN": ("right", 0, SOURCE_STRAP),
              "GN": ("right", 1)}
    # SN's pin is the mirror image of SP's, though the crossing gives SN the longer plate
    labels = {"XP": 0, "XN": 0, "GP": "strap", "GN": "strap", "SP": ("plate", 2, 3), "SN": ("mirror", "SP"),
              "VSS": "ring"}
    return stack.Cell(name, "n", (top, bottom), channels, straps, "VSS", labels, drawing, crossings,
                      {1: (X_PAD, X_PAD)})


def layout(sizes=Sizes(), name="pair", drawing=DRAWING):
    return stack.draw(cell(sizes, name, drawing)).layout
