"""The two cascoded pfet bleed sources into X and Y, interleaved in one n-well."""

from dataclasses import dataclass, replace

from ..geometry import GeometryError, positive
from ..netlist import Subcircuit, mosfet
from ..rules import GRID
from . import diffusion, stack

PORTS = ("VDD", "XP", "XN", "VBB", "VBC")
ROWS = 2

# the two levels of X apart, to keep XP and XN from coupling
X_SPACE = 1200

# the cascodes' drains on local interconnect only across the diffusion
DRAWING = stack.Drawing(li_only=frozenset({"XP", "XN"}))


@dataclass(frozen=True)
class Sizes:
    finger_width: int = 5000
    length: int = 1000
    fingers: int = 40
    cascode_finger_width: int = 1000
    cascode_length: int = 150

    def __post_init__(self):
        for name in ("finger_width", "length", "fingers", "cascode_finger_width", "cascode_length"):
            positive(name, getattr(self, name))
        # pairs of fingers on a shared drain, in ABBA order on each of two rows
        if self.fingers % (4 * ROWS):
            raise GeometryError(f"{self.fingers} fingers a side do not split into {ROWS} rows of ABBA pairs")
        for value in (self.finger_width, self.length, self.cascode_finger_width, self.cascode_length):
            if value % GRID:
                raise GeometryError(f"{value} nm is off the {GRID} nm grid")


def netlist(sizes=Sizes(), name="bleed", drawing=DRAWING):
    circuit = Subcircuit(name, PORTS)
    width = sizes.finger_width * sizes.fingers
    cascode = sizes.cascode_finger_width * sizes.fingers
    found = stack.junctions(cell(sizes, name, drawing))
    for side in ("P", "N"):
        circuit.devices.append(mosfet(f"M{side}", "pfet", f"C{side}", "VBB", "VDD", "VDD", width, sizes.length,
                                      sizes.fingers, diffusion.terminals(found, f"C{side}", "VBB", "VDD")))
        circuit.devices.append(mosfet(f"M{side}C", "pfet", f"X{side}", "VBC", f"C{side}", "VDD", cascode,
                                      sizes.cascode_length, sizes.fingers,
                                      diffusion.terminals(found, f"X{side}", "VBC", f"C{side}")))
    return circuit


def cell(sizes=Sizes(), name="bleed", drawing=DRAWING):
    # each row holds both sides, so a side's fingers a row give the pairs of a main row
    per_row = sizes.fingers // ROWS
    main = (sizes.finger_width, sizes.length)
    cascode = (sizes.cascode_finger_width, sizes.cascode_length)
    a = stack.island("CP", "XP", "VBC", per_row)
    b = stack.island("CN", "XN", "VBC", per_row)
    # ABBA on the upper row and BAAB on the lower, so both sides share a centroid in two dimensions
    upper = stack.Row("p", *main, (stack.interdigitated("VDD", ("CP", "CN"), ("VBB", "VBB"), per_row),),
                      frozenset({"VDD"}), "up")
    lower = stack.Row("p", *main, (stack.interdigitated("VDD", ("CN", "CP"), ("VBB", "VBB"), per_row),),
                      frozenset({"CP", "CN"}), "down")

    # the cascode rows sit under the middle of the main rows, the lower one moved by a strip
    first = stack.Row("p", *cascode, (a, b), frozenset({"CP", "CN"}), "up")
    centre = (stack.row_span(upper, drawing) - stack.row_span(first, drawing)) // 2 // GRID * GRID
    first = replace(first, offset=centre)
    second = stack.Row("p", *cascode, (b, a), frozenset({"XP", "XN"}), "down",
                       offset=centre + stack.pitch(first, drawing))

    channels = (
        (stack.Level(("VBB",)),),
        (stack.Level(("CP",)), stack.Level(("CN",)), stack.Level(("CP", "CN")), stack.Level(("VBC",))),
        (stack.Level(("XP", "XN")), stack.Level(("XN", "XP"), space=X_SPACE)),
        (stack.Level(("VBC",)), stack.Level(("CN",)), stack.Level(("CP",)), stack.Level(("CP",)),
         stack.Level(("CN",))),
        (stack.Level(("VBB",)),),
    )
    straps = {"VBB": ("left", 0), "CP": ("left", 1), "VBC": ("right", 0), "CN": ("right", 1)}
    labels = {"VDD": "ring", "XP": 0, "XN": 0, "VBB": 0, "VBC": 0}
    return stack.Cell(name, "p", (upper, first, second, lower), channels, straps, "VDD", labels, drawing,
                      {2: ("XP", "XN")})


def layout(sizes=Sizes(), name="bleed", drawing=DRAWING):
    return stack.draw(cell(sizes, name, drawing)).layout
