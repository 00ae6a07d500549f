"""The bleed reference, cascoded as the bleeds are, and the cascode gate's diode, in one n-well."""

from dataclasses import dataclass

from ..kit import check_kit
from ..netlist import Subcircuit, mosfet
from . import diffusion, replica, stack

PORTS = ("VDD", "VBB", "VBC")


@dataclass(frozen=True)
class Sizes:
    """The reference's fingers and its cascode's are the bleed's; the diode is one finger. Sizes in nm."""

    finger_width: int = 5000
    length: int = 1000
    fingers: int = 2
    cascode_finger_width: int = 1000
    cascode_length: int = 150
    diode_width: int = 1000
    diode_length: int = 1000
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        replica.check_device("reference", self.finger_width, self.length)
        replica.check_device("cascode", self.cascode_finger_width, self.cascode_length)
        replica.check_device("diode", self.diode_width, self.diode_length)
        replica.check_even("reference fingers", self.fingers)


def diode():
    """One finger on VBC. It shares its gate bar with a finger shorted on VBC, because a bar reaches its track only
    through a stub between two of its fingers; netgen drops the shorted finger as it drops the end dummies."""
    return stack.Island(("VDD", "VDD", "VBC", "VBC", "VBC"), ("VDD", "VBC", "VBC", "VBC"))


def cell(sizes=Sizes(), name="bias"):
    reference = stack.Row("p", sizes.finger_width, sizes.length,
                          (stack.island("VDD", "CR", "VBB", sizes.fingers),), frozenset({"VDD"}), "up")
    cascode = stack.Row("p", sizes.cascode_finger_width, sizes.cascode_length,
                        (stack.island("CR", "VBB", "VBC", sizes.fingers),), frozenset({"CR"}), "up")
    bias = stack.Row("p", sizes.diode_width, sizes.diode_length, (diode(),), frozenset({"VBC"}), "down")
    channels = (
        (stack.Level(("VBB",)),),
        (stack.Level(("CR",)), stack.Level(("VBC",))),
        (stack.Level(("VBB",)), stack.Level(("VBC",))),
        (stack.Level(("VBC",)),),
    )
    straps = {"VBB": ("left", 0), "VBC": ("right", 0)}
    labels = {"VDD": "ring", "VBB": 0, "VBC": 0}
    return stack.Cell(name, "p", (reference, cascode, bias), channels, straps, "VDD", labels)


def layout(sizes=Sizes(), name="bias"):
    return stack.draw(cell(sizes, name)).layout


def netlist(sizes=Sizes(), name="bias"):
    circuit = Subcircuit(name, PORTS)
    found = stack.junctions(cell(sizes, name))
    # cascode gate, low enough for both bleed devices to stay saturated
    circuit.devices.append(mosfet("MPC", "pfet", "VBC", "VBC", "VDD", "VDD", sizes.diode_width, sizes.diode_length, 1,
                                  diffusion.terminals(found, "VBC", "VBC", "VDD")))
    circuit.devices.append(mosfet("MBR", "pfet", "CR", "VBB", "VDD", "VDD", sizes.finger_width * sizes.fingers,
                                  sizes.length, sizes.fingers, diffusion.terminals(found, "CR", "VBB", "VDD")))
    circuit.devices.append(mosfet("MBRC", "pfet", "VBB", "VBC", "CR", "VDD",
                                  sizes.cascode_finger_width * sizes.fingers, sizes.cascode_length, sizes.fingers,
                                  diffusion.terminals(found, "VBB", "VBC", "CR")))
    return circuit
