"""The RF replica: fingers of the pair's own drawing under their cascode, over units of the degeneration's drawing."""

import dataclasses
from dataclasses import dataclass

from ..geometry import positive
from ..kit import check_kit
from ..netlist import Subcircuit, mosfet, resistor
from . import diffusion, pair, replica, stack

PORTS = ("VB", "LOCM", "VSS")

# the drain on local interconnect only across the diffusion, as the pair's drains are
DRAWING = dataclasses.replace(pair.DRAWING, li_only=frozenset({"DR"}))


@dataclass(frozen=True)
class Sizes:
    """finger_width and length are the pair's, unit_length the degeneration's unit, all in nm."""

    finger_width: int = 2500
    fingers: int = 2
    length: int = 150
    cascode_finger_width: int = 1250
    cascode_fingers: int = 2
    cascode_length: int = 150
    units: int = 2
    unit_length: int = 1225
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        replica.check_device("replica", self.finger_width, self.length)
        replica.check_device("cascode", self.cascode_finger_width, self.cascode_length)
        replica.check_even("replica fingers", self.fingers)
        replica.check_even("cascode fingers", self.cascode_fingers)
        positive("resistor units", self.units)
        replica.check_unit(self.unit_length)


def cell(sizes=Sizes(), name="rf_replica"):
    # the cascode above, its gate bar up; the replica below, its gate bar down beside its sources
    cascode = stack.Row("n", sizes.cascode_finger_width, sizes.cascode_length,
                        (stack.island("DR", "VB", "LOCM", sizes.cascode_fingers),), frozenset(), "up")
    device = stack.Row("n", sizes.finger_width, sizes.length, (stack.island("SR", "DR", "VB", sizes.fingers),),
                       frozenset({"DR"}), "down")
    channels = (
        (stack.Level(("LOCM",)),),
        (stack.Level(("VB",)), stack.Level(("DR",))),
        (stack.Level(("VB",)), stack.Level(("SR",))),
    )
    labels = {"VB": 0, "LOCM": 0, "VSS": "ring"}
    return stack.Cell(name, "n", (cascode, device), channels, {"VB": ("left", 0)}, "VSS", labels, DRAWING)


def heads(sizes):
    """Every unit from SR at its upper head to VSS at its lower head."""
    return {(index, upper): "SR" if upper else "VSS" for index in range(sizes.units) for upper in (True, False)}


def draw(sizes=Sizes(), name="rf_replica"):
    """The drawn cell and where its units lie."""
    drawn = stack.draw(cell(sizes, name))
    block = replica.under(drawn, sizes.units, sizes.unit_length, heads(sizes), "SR")
    return drawn, block


def layout(sizes=Sizes(), name="rf_replica"):
    return draw(sizes, name)[0].layout


def netlist(sizes=Sizes(), name="rf_replica"):
    circuit = Subcircuit(name, PORTS)
    found = stack.junctions(cell(sizes, name))
    circuit.devices.append(mosfet("M1", "nfet", "DR", "VB", "SR", "VSS", sizes.finger_width * sizes.fingers,
                                  sizes.length, sizes.fingers, diffusion.terminals(found, "DR", "VB", "SR")))
    # cascoded so that the replica's drain sits near X, as the pair's does
    circuit.devices.append(mosfet("M2", "nfet", "VB", "LOCM", "DR", "VSS",
                                  sizes.cascode_finger_width * sizes.cascode_fingers, sizes.cascode_length,
                                  sizes.cascode_fingers, diffusion.terminals(found, "VB", "LOCM", "DR")))
    for index in range(sizes.units):
        circuit.devices.append(resistor(f"R{index}", "SR", "VSS", "VSS", sizes.unit_length))
    return circuit
