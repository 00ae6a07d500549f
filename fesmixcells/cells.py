"""Every cell that the library builds, with its layout and its schematic netlist."""

from . import sizes
from .mixer import load_sizes
from .netlist import Subcircuit
from .primitives import guard_ring, ulpd


def ring_ptap_netlist():
    return Subcircuit("ring_ptap", ("VSS",))


def ulpd_layout():
    return ulpd.layout(load_sizes(sizes.read()))


def ulpd_netlist():
    return ulpd.netlist(load_sizes(sizes.read()))


# the primitives at the sizes that the mixer uses
CELLS = {
    "ulpd": (ulpd_layout, ulpd_netlist),
    "ring_ptap": (guard_ring.ring_cell, ring_ptap_netlist),
}
