"""The mixer's cells, written from the sizes table, and how the mixer joins them."""

from . import sizes
from .primitives import bias as bias_primitive, bleed as bleed_primitive, mirror as mirror_primitive
from .primitives import pair as pair_primitive
from .primitives import lo_replica as lo_replica_primitive, rf_replica as rf_replica_primitive
from .primitives import quad as quad_primitive, ulpd
from .primitives import degeneration as degeneration_primitive
from .primitives import coupling as coupling_primitive, decoupling as decoupling_primitive
from .primitives import gate_bias as gate_bias_primitive
from .sizes import nm

PORTS = ("VDD", "VSS", "IREF", "RFP", "RFN", "LOP", "LON", "LOCM", "ITRIM", "IFP", "IFN")


def pair_sizes(table):
    section = table["pair"]
    return pair_primitive.Sizes(nm(section["finger_width_um"]), section["fingers"], nm(section["length_um"]))


def pair(table):
    return pair_primitive.netlist(pair_sizes(table), name="mixer_pair")


def quad_sizes(table):
    section = table["quad"]
    return quad_primitive.Sizes(nm(section["finger_width_um"]), section["fingers"], nm(section["length_um"]))


def quad(table):
    return quad_primitive.netlist(quad_sizes(table), name="mixer_quad")


def load_sizes(table):
    section = table["ulpd"]
    return ulpd.Sizes(nm(section["nfet_width_um"]), section["nfet_fingers"], nm(section["pfet_width_um"]),
                      section["pfet_fingers"], nm(section["length_um"]))


def load(table):
    return ulpd.netlist(load_sizes(table), name="mixer_ulpd")


def bleed_sizes(table):
    section = table["bleed"]
    return bleed_primitive.Sizes(nm(section["finger_width_um"]), nm(section["length_um"]), section["fingers"],
                                 nm(section["cascode_finger_width_um"]), nm(section["cascode_length_um"]))


def bleed(table):
    return bleed_primitive.netlist(bleed_sizes(table), name="mixer_bleed")


def degeneration_sizes(table):
    section = table["degeneration"]
    return degeneration_primitive.Sizes(section["units"], nm(section["unit_length_um"]))


def degeneration(table):
    return degeneration_primitive.netlist(degeneration_sizes(table), name="mixer_degeneration")


def gate_bias_sizes(table):
    return gate_bias_primitive.Sizes(nm(table["gate_bias"]["length_um"]))


def gate_bias(table):
    return gate_bias_primitive.netlist(gate_bias_sizes(table), name="mixer_gate_bias")


def coupling_sizes(table):
    return coupling_primitive.Sizes(nm(table["coupling"]["side_um"]), table["coupling"]["units"])


def coupling(table):
    return coupling_primitive.netlist(coupling_sizes(table), name="mixer_coupling")


def rf_replica_sizes(table):
    """The replica's fingers take the pair's finger width and length, and its units the degeneration's length."""
    section = table["rf_replica"]
    return rf_replica_primitive.Sizes(nm(table["pair"]["finger_width_um"]), section["fingers"],
                                      nm(table["pair"]["length_um"]), nm(section["cascode_finger_width_um"]),
                                      section["cascode_fingers"], nm(table["quad"]["length_um"]),
                                      section["resistor_units"], nm(table["degeneration"]["unit_length_um"]))


def rf_replica(table):
    return rf_replica_primitive.netlist(rf_replica_sizes(table), name="mixer_rf_replica")


def lo_replica_sizes(table):
    section = table["lo_replica"]
    return lo_replica_primitive.Sizes(nm(section["finger_width_um"]), section["fingers"],
                                      nm(table["quad"]["length_um"]), nm(section["resistor_length_um"]))


def lo_replica(table):
    return lo_replica_primitive.netlist(lo_replica_sizes(table), name="mixer_lo_replica")


def mirror_nfet_sizes(table):
    """The nfet bank from IREF: the pfet bank's reference, the bleed reference and the cascode gate."""
    section = table["mirror"]
    return mirror_primitive.Sizes("n", nm(section["finger_width_um"]), nm(section["length_um"]),
                                  ("MREF", "IREF", section["reference_fingers"]),
                                  (("MN1", "VBP", section["pfet_bias_fingers"]),
                                   ("MN2", "VBB", section["bleed_bias_fingers"]),
                                   ("MN3", "VBC", section["cascode_bias_fingers"])))


def mirror_pfet_sizes(table):
    """The pfet bank from VBP into the RF and LO replicas."""
    section = table["mirror"]
    return mirror_primitive.Sizes("p", nm(section["finger_width_um"]), nm(section["length_um"]),
                                  ("MPREF", "VBP", section["pfet_reference_fingers"]),
                                  (("MPRF", "VB", section["rf_replica_fingers"]),
                                   ("MPLO", "LOCM", section["lo_replica_fingers"])))


def mirror_nfet(table):
    return mirror_primitive.netlist(mirror_nfet_sizes(table), name="mixer_mirror_nfet")


def mirror_pfet(table):
    return mirror_primitive.netlist(mirror_pfet_sizes(table), name="mixer_mirror_pfet")


def bias_sizes(table):
    """The bleed reference and its cascode at the bleed's fingers, and the cascode gate's diode."""
    bleed_section, diode = table["bleed"], table["cascode_bias"]
    return bias_primitive.Sizes(nm(bleed_section["finger_width_um"]), nm(bleed_section["length_um"]),
                                bleed_section["reference_fingers"], nm(bleed_section["cascode_finger_width_um"]),
                                nm(bleed_section["cascode_length_um"]), nm(diode["width_um"]), nm(diode["length_um"]))


def bias(table):
    return bias_primitive.netlist(bias_sizes(table), name="mixer_bias")


def trim_nfet_sizes(table):
    """The ITRIM diode and its copy into VT."""
    section, mirror_section = table["trim"], table["mirror"]
    return mirror_primitive.Sizes("n", nm(mirror_section["finger_width_um"]), nm(mirror_section["length_um"]),
                                  ("MIN", "ITRIM", section["input_fingers"]),
                                  (("MOUT", "VT", section["output_fingers"]),))


def trim_pfet_sizes(table):
    """The VT diode and its return into the bleed reference on VBB."""
    section, mirror_section = table["trim"], table["mirror"]
    return mirror_primitive.Sizes("p", nm(mirror_section["finger_width_um"]), nm(mirror_section["length_um"]),
                                  ("MP", "VT", section["mirror_fingers"]),
                                  (("MRET", "VBB", section["return_fingers"]),))


def trim_nfet(table):
    return mirror_primitive.netlist(trim_nfet_sizes(table), name="mixer_trim_nfet")


def trim_pfet(table):
    return mirror_primitive.netlist(trim_pfet_sizes(table), name="mixer_trim_pfet")


def decoupling_sizes(table):
    section = table["decoupling"]
    return decoupling_primitive.Sizes(nm(section["rf_bias_um"]), nm(section["bleed_bias_um"]),
                                      nm(section["cascode_bias_um"]), nm(section["lo_um"]))


def decoupling(table):
    return decoupling_primitive.netlist(decoupling_sizes(table), name="mixer_decoupling")


WRITERS = (pair, quad, load, bleed, degeneration, gate_bias, coupling, rf_replica, lo_replica, mirror_nfet, mirror_pfet,
           bias, trim_nfet, trim_pfet, decoupling)

# instance, cell, nets in the cell's port order
INSTANCES = (
    ("xpair", "mixer_pair", ("XP", "XN", "GP", "GN", "SP", "SN", "VSS")),
    ("xquad", "mixer_quad", ("IFP", "IFN", "LOP", "LON", "XP", "XN", "VSS")),
    ("xloadp", "mixer_ulpd", ("VDD", "IFP", "VSS")),
    ("xloadn", "mixer_ulpd", ("VDD", "IFN", "VSS")),
    ("xbleed", "mixer_bleed", ("VDD", "XP", "XN", "VBB", "VBC")),
    ("xdegeneration", "mixer_degeneration", ("SP", "SN", "VSS")),
    ("xgate_bias", "mixer_gate_bias", ("VB", "GP", "GN", "VSS")),
    ("xcoupling", "mixer_coupling", ("RFP", "RFN", "GP", "GN")),
    ("xrf_replica", "mixer_rf_replica", ("VB", "LOCM", "VSS")),
    ("xlo_replica", "mixer_lo_replica", ("LOCM", "VSS")),
    ("xmirror_nfet", "mixer_mirror_nfet", ("VSS", "IREF", "VBP", "VBB", "VBC")),
    ("xmirror_pfet", "mixer_mirror_pfet", ("VDD", "VBP", "VB", "LOCM")),
    ("xbias", "mixer_bias", ("VDD", "VBB", "VBC")),
    ("xtrim_nfet", "mixer_trim_nfet", ("VSS", "ITRIM", "VT")),
    ("xtrim_pfet", "mixer_trim_pfet", ("VDD", "VT", "VBB")),
    ("xdecoupling", "mixer_decoupling", ("VDD", "VSS", "VB", "VBB", "VBC", "LOCM")),
)


# cells drawn as rows ahead of the top layout: the library cell, its drawer and its sizes from the table
DRAWN = {"mixer_pair": ("pair", pair_primitive, pair_sizes), "mixer_quad": ("quad", quad_primitive, quad_sizes),
         "mixer_bleed": ("bleed", bleed_primitive, bleed_sizes), "mixer_ulpd": ("ulpd", ulpd, load_sizes),
         "mixer_rf_replica": ("rf_replica", rf_replica_primitive, rf_replica_sizes),
         "mixer_lo_replica": ("lo_replica", lo_replica_primitive, lo_replica_sizes),
         "mixer_bias": ("bias", bias_primitive, bias_sizes),
         "mixer_mirror_nfet": ("mirror_nfet", mirror_primitive, mirror_nfet_sizes),
         "mixer_mirror_pfet": ("mirror_pfet", mirror_primitive, mirror_pfet_sizes),
         "mixer_trim_nfet": ("trim_nfet", mirror_primitive, trim_nfet_sizes),
         "mixer_trim_pfet": ("trim_pfet", mirror_primitive, trim_pfet_sizes),
         "mixer_degeneration": ("degeneration", degeneration_primitive, degeneration_sizes),
         "mixer_gate_bias": ("gate_bias", gate_bias_primitive, gate_bias_sizes),
         "mixer_coupling": ("coupling", coupling_primitive, coupling_sizes),
         "mixer_decoupling": ("decoupling", decoupling_primitive, decoupling_sizes)}
# the nets of the floorplan's routes
ROUTES = ("XP", "XN", "IFP", "IFN", "GP", "GN")


def cells(table=None):
    """Every cell of the mixer by name."""
    table = sizes.read() if table is None else table
    return {cell.name: cell for cell in (writer(table) for writer in WRITERS)}


def allowance_lines(allowances):
    """A capacitor to VSS for each route of the floorplan; a route missing, unknown or negative is refused."""
    missing = [net for net in ROUTES if net not in allowances]
    unknown = [net for net in allowances if net not in ROUTES]
    if missing or unknown:
        raise sizes.SizesError(f"route allowances missing for {' '.join(missing) or 'no net'}, "
                               f"unknown for {' '.join(unknown) or 'no net'}")
    lines = []
    for net in ROUTES:
        value = allowances[net]
        if not isinstance(value, (int, float)) or not value >= 0:
            raise sizes.SizesError(f"the route allowance of {net} is {value!r}, not a capacitance of 0 F or more")
        lines.append(f"Croute_{net} {net} VSS {value:.6g}")
    return lines


def netlist(table=None, replaced=None, allowances=None):
    """The mixer with every cell it uses, as one SPICE text.

    replaced gives a drawn cell's extracted subcircuit text in place of its own, and allowances a capacitance
    in F for each route of the floorplan; both are for the sizing on the drawn rows, never for sign-off.
    """
    found = {name: cell.spice() for name, cell in cells(table).items()}
    ports = {name: cell.ports for name, cell in cells(table).items()}
    for name, text in (replaced or {}).items():
        if name not in DRAWN:
            raise sizes.SizesError(f"{name} is not a drawn cell of the mixer")
        head = next((line.split() for line in text.splitlines() if line.lower().startswith(".subckt")), None)
        if head is None or head[1] != name or tuple(head[2:]) != tuple(ports[name]):
            raise sizes.SizesError(f"the netlist given for {name} does not open with .subckt {name} "
                                   f"{' '.join(ports[name])}")
        found[name] = text
    top = [f".subckt mixer {' '.join(PORTS)}"]
    for instance, cell, nets in INSTANCES:
        if len(nets) != len(ports[cell]):
            raise sizes.SizesError(f"{instance} gives {len(nets)} nets to the {len(ports[cell])} ports of {cell}")
        top.append(f"{instance} {' '.join(nets)} {cell}")
    if allowances is not None:
        top += allowance_lines(allowances)
    top.append(".ends mixer")
    return "".join(found.values()) + "\n".join(top) + "\n"
