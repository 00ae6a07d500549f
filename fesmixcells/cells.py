"""Every cell that the library builds, with its layout and its schematic netlist."""

from . import sizes
from .mixer import bleed_sizes, load_sizes, mirror_nfet_sizes, mirror_pfet_sizes, pair_sizes, quad_sizes
from .mixer import coupling_sizes, decoupling_sizes, gate_bias_sizes
from .mixer import degeneration_sizes
from .mixer import bias_sizes, lo_replica_sizes, rf_replica_sizes, trim_nfet_sizes, trim_pfet_sizes
from .netlist import Subcircuit
from .primitives import array, bleed, guard_ring, mirror, pair, quad, ulpd
from .primitives import degeneration
from .primitives import bias, lo_replica, rf_replica
from .primitives import coupling, decoupling, gate_bias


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
    "degeneration": from_table(degeneration, degeneration_sizes),
    "gate_bias": from_table(gate_bias, gate_bias_sizes),
    "coupling": from_table(coupling, coupling_sizes),
    "decoupling": from_table(decoupling, decoupling_sizes),
    "rf_replica": from_table(rf_replica, rf_replica_sizes),
    "lo_replica": from_table(lo_replica, lo_replica_sizes),
    "trim_nfet": from_table(mirror, trim_nfet_sizes, "trim_nfet"),
    "trim_pfet": from_table(mirror, trim_pfet_sizes, "trim_pfet"),
    "bias": from_table(bias, bias_sizes),
}
