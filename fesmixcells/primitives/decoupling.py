"""The bias decoupling: one MIM on each bias net, in a row, the units on one rail over one metal 4."""

from dataclasses import dataclass

from ..geometry import Layout
from ..kit import check_kit
from ..netlist import Subcircuit, capacitor
from .passives import STRIP_GAP, mim_side, place_mim

# a unit's strip to the next plate on the same rail, and the last strip of one rail to the first plate of the next
UNIT_GAP = STRIP_GAP
RAIL_GAP = 2000

PORTS = ("VDD", "VSS", "VB", "VBB", "VBC", "LOCM")


@dataclass(frozen=True)
class Sizes:
    """Each side is a unit's capm2 side in nm."""

    rf_bias: int = 20000
    bleed_bias: int = 20000
    cascode_bias: int = 10000
    lo: int = 20000
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        for name, _, _, side in self.devices:
            mim_side(f"side of {name}", side)

    @property
    def devices(self):
        """Name, top plate, bottom plate and side of each unit."""
        return (("CB", "VB", "VSS", self.rf_bias), ("CBB", "VBB", "VDD", self.bleed_bias),
                ("CBC", "VBC", "VSS", self.cascode_bias), ("CLO", "LOCM", "VSS", self.lo))


def rails(sizes):
    """The units grouped by bottom plate, in the order the rails first appear."""
    groups = {}
    for device in sizes.devices:
        groups.setdefault(device[2], []).append(device)
    return groups


def layout(sizes=Sizes(), name="decoupling"):
    cell = Layout(name)
    x = 0
    for rail, devices in rails(sizes).items():
        units = []
        for _, top, _, side in devices:
            unit = place_mim(cell, side, x, 0, "right")
            cell.label(top, cell.add("m5", *unit.top))
            units.append(unit)
            x = unit.strip[2] + UNIT_GAP

        cell.add("m4", units[0].bottom[0], 0, units[-1].bottom[2], max(unit.bottom[3] for unit in units))
        cell.label(rail, cell.add("m5", *units[0].strip))
        x += RAIL_GAP - UNIT_GAP
    return cell


def netlist(sizes=Sizes(), name="decoupling"):
    circuit = Subcircuit(name, PORTS)
    for device, top, bottom, side in sizes.devices:
        circuit.devices.append(capacitor(device, top, bottom, side, side))
    return circuit
