"""Every cell that the library builds, with its layout and its schematic netlist."""

from . import sizes
from .mixer import bleed_sizes, load_sizes, mirror_nfet_sizes, mirror_pfet_sizes, pair_sizes, quad_sizes
from .netlist import Subcircuit
from .primitives import array, bleed, guard_ring, mirror, pair, quad, ulpd


def ring_ptap_netlist():
    return Subcircuit("ring_ptap", ("VSS",))


def from_table(module, read_sizes, name=None):
    """The layout and netlist writers of a primitive at the sizes that the mixer uses."""
    named = {} if name is None else {"name": name}
    return (lambda: module.layout(read_sizes(sizes.read()), **named),
            lambda: module.netlist(read_sizes(sizes.read()), **named))


CELLS = {
    "ulpd": from_table(ulpd, load_sizes),
    "ring_ptap": (guard_ring.ring_cell, ring_ptap_netlist),
    "pair": from_table(pair, pair_sizes),
    "quad": from_table(quad, quad_sizes),
    "bleed": from_table(bleed, bleed_sizes),
    "mirror_nfet": from_table(mirror, mirror_nfet_sizes, "mirror_nfet"),
    "mirror_pfet": from_table(mirror, mirror_pfet_sizes, "mirror_pfet"),
    "unit_array": (array.layout, array.netlist),
}
