"""The LO replica: a quad finger pair as a diode on LOCM, over its resistor in series segments of the generator."""

from dataclasses import dataclass

from ..geometry import GeometryError, positive
from ..kit import check_kit
from ..netlist import Subcircuit, mosfet, resistor
from . import diffusion, replica, stack

PORTS = ("LOCM", "VSS")

# every segment's two heads count in the sizes table's resistor length
SEGMENTS = 4


@dataclass(frozen=True)
class Sizes:
    """resistor_length is the whole body in nm, which the segments share equally."""

    finger_width: int = 1250
    fingers: int = 2
    length: int = 150
    resistor_length: int = 47320
    segments: int = SEGMENTS
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        replica.check_device("replica", self.finger_width, self.length)
        replica.check_even("replica fingers", self.fingers)
        positive("resistor length", self.resistor_length)
        positive("segments", self.segments)
        if self.resistor_length % (self.segments * replica.LENGTH_GRID):
            raise GeometryError(f"{self.resistor_length} nm do not share into {self.segments} segments on the "
                                f"generator's {replica.LENGTH_GRID} nm")
        replica.check_unit(self.segment_length)

    @property
    def segment_length(self):
        return self.resistor_length // self.segments


def nets(sizes):
    """The string's nets from the source to VSS."""
    return ["VL"] + [f"VL{step}" for step in range(1, sizes.segments)] + ["VSS"]


def heads(sizes):
    """The string winds along the block, entering each segment at the head where the last one left."""
    found = {}
    string = nets(sizes)
    for index in range(sizes.segments):
        enters_above = index % 2 == 0
        found[(index, enters_above)] = string[index]
        found[(index, not enters_above)] = string[index + 1]
    return found


def cell(sizes=Sizes(), name="lo_replica"):
    # the drains up, the gate bar down, so the gate and the drain meet on the strap
    row = stack.Row("n", sizes.finger_width, sizes.length, (stack.island("VL", "LOCM", "LOCM", sizes.fingers),),
                    frozenset({"LOCM"}), "down")
    channels = ((stack.Level(("LOCM",)),), (stack.Level(("LOCM",)), stack.Level(("VL",))))
    return stack.Cell(name, "n", (row,), channels, {"LOCM": ("left", 0)}, "VSS", {"LOCM": 0, "VSS": "ring"})


def draw(sizes=Sizes(), name="lo_replica"):
    """The drawn cell and where its segments lie."""
    drawn = stack.draw(cell(sizes, name))
    block = replica.under(drawn, sizes.segments, sizes.segment_length, heads(sizes), "VL")
    return drawn, block


def layout(sizes=Sizes(), name="lo_replica"):
    return draw(sizes, name)[0].layout


def netlist(sizes=Sizes(), name="lo_replica"):
    circuit = Subcircuit(name, PORTS)
    found = stack.junctions(cell(sizes, name))
    circuit.devices.append(mosfet("M1", "nfet", "LOCM", "LOCM", "VL", "VSS", sizes.finger_width * sizes.fingers,
                                  sizes.length, sizes.fingers, diffusion.terminals(found, "LOCM", "LOCM", "VL")))
    # netgen adds series lengths, so only the schematic shows the heads of every segment
    string = nets(sizes)
    for index in range(sizes.segments):
        circuit.devices.append(resistor(f"R{index + 1}", string[index], string[index + 1], "VSS",
                                        sizes.segment_length))
    return circuit
