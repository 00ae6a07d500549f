"""The RF coupling: a block of MIM units a side, top plates on the gate and bottom plates on the RF input."""

from dataclasses import dataclass

from ..geometry import GeometryError, Layout, positive
from ..kit import check_kit
from ..netlist import Subcircuit, capacitor
from .passives import mim_side, place_mim, plate_size, reach

# plate to plate inside a block, and block to block
UNIT_GAP = 1200
BLOCK_GAP = 2000
COLUMNS = 2

PORTS = ("RFP", "RFN", "GP", "GN")
# each side's RF pin and gate, and the side of its block that carries the pin's label; the top plates are on the
# gates, so the bottom plate's substrate capacitance sits on the driven pin
SIDES = (("RFP", "GP", "left"), ("RFN", "GN", "right"))


@dataclass(frozen=True)
class Sizes:
    """side is each unit's capm2 side; a side's units are drawn in two columns."""

    side: int = 15665
    units: int = 4
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        mim_side("side", self.side)
        positive("units", self.units)
        if self.units % COLUMNS:
            raise GeometryError(f"{self.units} units do not fill {COLUMNS} columns")

    @property
    def rows(self):
        return self.units // COLUMNS


def block_width(sizes):
    return 2 * reach(sizes.side) + UNIT_GAP


def block(cell, sizes, x, pin, gate, label_side):
    """One side's units with their strips outwards, one metal 4 under them all and one metal 5 over their tops."""
    size = plate_size(sizes.side)
    units = []
    for row in range(sizes.rows):
        y = row * (size + UNIT_GAP)
        units.append(place_mim(cell, sizes.side, x + reach(sizes.side) - size, y, "left"))
        units.append(place_mim(cell, sizes.side, x + reach(sizes.side) + UNIT_GAP, y, "right"))

    left, right = units[0], units[-1]
    cell.add("m4", left.bottom[0], 0, right.bottom[2], right.bottom[3])
    cell.label(gate, cell.add("m5", left.top[0], left.top[1], right.top[2], right.top[3]))

    # the rows' strips meet as one strip on each side of the block
    strips = [cell.add("m5", unit.strip[0], left.strip[1], unit.strip[2], right.strip[3]) for unit in (left, right)]
    cell.label(pin, strips[0] if label_side == "left" else strips[1])


def layout(sizes=Sizes(), name="coupling"):
    cell = Layout(name)
    for index, (pin, gate, label_side) in enumerate(SIDES):
        block(cell, sizes, index * (block_width(sizes) + BLOCK_GAP), pin, gate, label_side)
    return cell


def netlist(sizes=Sizes(), name="coupling"):
    circuit = Subcircuit(name, PORTS)
    for pin, gate, _ in SIDES:
        for index in range(sizes.units):
            circuit.devices.append(capacitor(f"C{pin[-1]}{index}", gate, pin, sizes.side, sizes.side))
    return circuit
