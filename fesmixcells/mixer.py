"""The mixer's cells, written from the sizes table, and how the mixer joins them."""

from . import sizes
from .netlist import Subcircuit, capacitor, mosfet, resistor
from .primitives import bleed as bleed_primitive, mirror as mirror_primitive, mos as row, pair as pair_primitive
from .primitives import quad as quad_primitive, ulpd
from .sizes import nm

PORTS = ("VDD", "VSS", "IREF", "RFP", "RFN", "LOP", "LON", "LOCM", "ITRIM", "IFP", "IFN")


def fingers(table, section, count, width_key="finger_width_um", length_key="length_um"):
    """Width and length in nm of a device of `count` fingers of a section's finger."""
    return nm(table[section][width_key]) * count, nm(table[section][length_key])


def row_device(name, kind, drain, gate, source, body, width, length, count):
    """A device of a cell not drawn yet, with the junctions that the library's row drawer gives it."""
    return mosfet(name, kind, drain, gate, source, body, width, length, count,
                  row.junctions(width // count, count))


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


def degeneration(table):
    cell = Subcircuit("mixer_degeneration", ("SP", "SN", "VSS"))
    length = nm(table["degeneration"]["unit_length_um"])
    for side in ("P", "N"):
        for index in range(table["degeneration"]["units"]):
            cell.devices.append(resistor(f"R{side}{index}", f"S{side}", "VSS", "VSS", length))
    return cell


def gate_bias(table):
    cell = Subcircuit("mixer_gate_bias", ("VB", "GP", "GN", "VSS"))
    length = nm(table["gate_bias"]["length_um"])
    cell.devices.append(resistor("RP", "VB", "GP", "VSS", length))
    cell.devices.append(resistor("RN", "VB", "GN", "VSS", length))
    return cell


def coupling(table):
    cell = Subcircuit("mixer_coupling", ("RFP", "RFN", "GP", "GN"))
    side = nm(table["coupling"]["side_um"])
    # top plates on the gates, so the bottom plate's substrate capacitance sits on the driven pin
    for pin, gate in (("RFP", "GP"), ("RFN", "GN")):
        for index in range(table["coupling"]["units"]):
            cell.devices.append(capacitor(f"C{pin[-1]}{index}", gate, pin, side, side))
    return cell


def rf_replica(table):
    cell = Subcircuit("mixer_rf_replica", ("VB", "LOCM", "VSS"))
    count = table["rf_replica"]["fingers"]
    width, length = fingers(table, "pair", count)
    cascode_count = table["rf_replica"]["cascode_fingers"]
    cascode_width = nm(table["rf_replica"]["cascode_finger_width_um"]) * cascode_count
    # cascoded so that the replica's drain sits near X, as the pair's does
    cell.devices.append(row_device("M1", "nfet", "DR", "VB", "SR", "VSS", width, length, count))
    cell.devices.append(row_device("M2", "nfet", "VB", "LOCM", "DR", "VSS", cascode_width, nm(table["quad"]["length_um"]),
                               cascode_count))
    unit = nm(table["degeneration"]["unit_length_um"])
    for index in range(table["rf_replica"]["resistor_units"]):
        cell.devices.append(resistor(f"R{index}", "SR", "VSS", "VSS", unit))
    return cell


def lo_replica(table):
    cell = Subcircuit("mixer_lo_replica", ("LOCM", "VSS"))
    section = table["lo_replica"]
    width = nm(section["finger_width_um"]) * section["fingers"]
    cell.devices.append(row_device("M1", "nfet", "LOCM", "LOCM", "VL", "VSS", width, nm(table["quad"]["length_um"]),
                               section["fingers"]))
    cell.devices.append(resistor("R1", "VL", "VSS", "VSS", nm(section["resistor_length_um"])))
    return cell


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


def mirror(table):
    cell = Subcircuit("mixer_mirror", ("VDD", "VSS", "IREF", "VB", "LOCM", "VBB", "VBC"))
    for bank in (mirror_nfet_sizes(table), mirror_pfet_sizes(table)):
        cell.devices += mirror_primitive.netlist(bank).devices

    # cascode gate, low enough for both bleed devices to stay saturated
    bias = table["cascode_bias"]
    cell.devices.append(row_device("MPC", "pfet", "VBC", "VBC", "VDD", "VDD", nm(bias["width_um"]), nm(bias["length_um"]), 1))

    # bleed reference, cascoded as the bleeds are
    bleed_section = table["bleed"]
    count = bleed_section["reference_fingers"]
    width, length = fingers(table, "bleed", count)
    cascode_width, cascode_length = fingers(table, "bleed", count, "cascode_finger_width_um", "cascode_length_um")
    cell.devices.append(row_device("MBR", "pfet", "CR", "VBB", "VDD", "VDD", width, length, count))
    cell.devices.append(row_device("MBRC", "pfet", "VBB", "VBC", "CR", "VDD", cascode_width, cascode_length, count))
    return cell


def trim(table):
    cell = Subcircuit("mixer_trim", ("VDD", "VSS", "ITRIM", "VBB"))
    section = table["trim"]
    for name, kind, drain, gate, count in (("MIN", "nfet", "ITRIM", "ITRIM", section["input_fingers"]),
                                           ("MOUT", "nfet", "VT", "ITRIM", section["output_fingers"]),
                                           ("MP", "pfet", "VT", "VT", section["mirror_fingers"]),
                                           ("MRET", "pfet", "VBB", "VT", section["return_fingers"])):
        rail = "VSS" if kind == "nfet" else "VDD"
        width, length = fingers(table, "mirror", count)
        cell.devices.append(row_device(name, kind, drain, gate, rail, rail, width, length, count))
    return cell


def decoupling(table):
    cell = Subcircuit("mixer_decoupling", ("VDD", "VSS", "VB", "VBB", "VBC", "LOCM"))
    section = table["decoupling"]
    for name, top, bottom, key in (("CB", "VB", "VSS", "rf_bias_um"), ("CBB", "VBB", "VDD", "bleed_bias_um"),
                                   ("CBC", "VBC", "VSS", "cascode_bias_um"), ("CLO", "LOCM", "VSS", "lo_um")):
        side = nm(section[key])
        cell.devices.append(capacitor(name, top, bottom, side, side))
    return cell


WRITERS = (pair, quad, load, bleed, degeneration, gate_bias, coupling, rf_replica, lo_replica, mirror, trim, decoupling)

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
    ("xmirror", "mixer_mirror", ("VDD", "VSS", "IREF", "VB", "LOCM", "VBB", "VBC")),
    ("xtrim", "mixer_trim", ("VDD", "VSS", "ITRIM", "VBB")),
    ("xdecoupling", "mixer_decoupling", ("VDD", "VSS", "VB", "VBB", "VBC", "LOCM")),
)


# cells drawn as rows ahead of the top layout: the library cell, its drawer and its sizes from the table
DRAWN = {"mixer_pair": ("pair", pair_primitive, pair_sizes), "mixer_quad": ("quad", quad_primitive, quad_sizes),
         "mixer_bleed": ("bleed", bleed_primitive, bleed_sizes), "mixer_ulpd": ("ulpd", ulpd, load_sizes)}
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
