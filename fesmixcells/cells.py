"""Every cell that the library builds, with its layout and its schematic netlist."""

from .netlist import Subcircuit
from .primitives import guard_ring, ulpd


def ring_ptap_netlist():
    return Subcircuit("ring_ptap", ("VSS",))


CELLS = {
    "ulpd": (ulpd.layout, ulpd.netlist),
    "ring_ptap": (guard_ring.ring_cell, ring_ptap_netlist),
}
