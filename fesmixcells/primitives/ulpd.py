"""The ultra-low-power diode load: a pfet and an nfet in series from A to K, the nfet in deep n-well."""

from dataclasses import dataclass

from ..geometry import GeometryError, Layout, positive
from ..netlist import Subcircuit, mosfet
from ..rules import GRID, rule
from . import mos
from .guard_ring import WIDTH as RING, ring

PORTS = ("A", "K", "VSS")

# clearance from a device row to the ring around it
MARGIN = 300
# pfet diffusion kept this far outside the deep n-well
DNWELL_CLEARANCE = 500
VIA = 260


@dataclass(frozen=True)
class Sizes:
    nfet_width: int = 10000
    nfet_fingers: int = 4
    pfet_width: int = 20000
    pfet_fingers: int = 8
    length: int = 150

    def __post_init__(self):
        for name in ("nfet_width", "pfet_width", "length"):
            positive(name, getattr(self, name))
        for name in ("nfet_fingers", "pfet_fingers"):
            positive(name, getattr(self, name))
        for kind in ("nfet", "pfet"):
            width, fingers = getattr(self, f"{kind}_width"), getattr(self, f"{kind}_fingers")
            if width % (fingers * GRID):
                raise GeometryError(f"{kind} width {width} nm does not split into {fingers} fingers on the grid")


def netlist(sizes=Sizes(), name="ulpd"):
    circuit = Subcircuit(name, PORTS)
    # sources on the even strips inside each row's dummies: A for the pfet, K for the nfet
    circuit.devices.append(mosfet("MP", "pfet", "M", "K", "A", "A", sizes.pfet_width, sizes.length, sizes.pfet_fingers,
                                  junctions(sizes.pfet_width, sizes.pfet_fingers)))
    circuit.devices.append(mosfet("MN", "nfet", "M", "A", "K", "K", sizes.nfet_width, sizes.length, sizes.nfet_fingers,
                                  junctions(sizes.nfet_width, sizes.nfet_fingers)))
    return circuit


def junctions(width, fingers):
    return mos.junctions(width // fingers, fingers, dummies=True)


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def union(a, b):
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def via(layout, x, y):
    """A via1 centred on (x, y), snapped to the grid."""
    x0 = (x - VIA // 2) // GRID * GRID
    y0 = (y - VIA // 2) // GRID * GRID
    return layout.add("via1", x0, y0, x0 + VIA, y0 + VIA)


def layout(sizes=Sizes(), name="ulpd"):
    cell = Layout(name)
    # a shorted dummy at each end of both rows
    prow = mos.row("p", sizes.pfet_width // sizes.pfet_fingers, sizes.length, sizes.pfet_fingers, "pfet", dummies=True)
    nrow = mos.row("n", sizes.nfet_width // sizes.nfet_fingers, sizes.length, sizes.nfet_fingers, "nfet", dummies=True)

    # nfet in its p-tap ring, inside the isolated p-well
    pbox = prow.layout.bbox()
    nbox = nrow.layout.bbox()
    hole_left = pbox[2] + DNWELL_CLEARANCE + rule("nwell.6")
    nx = hole_left + MARGIN + RING + MARGIN - nbox[0]
    cell.extend(prow.layout)
    cell.extend(nrow.layout, dx=nx)
    nbox = (nbox[0] + nx, nbox[1], nbox[2] + nx, nbox[3])
    body_inner = grow(nbox, MARGIN)
    body = ring(cell, "ptap", *body_inner)
    hole = grow(body_inner, RING + MARGIN)

    # deep n-well, its n-well collar and the A ring around both devices
    cell.add("dnwell", *grow(hole, rule("nwell.6")))
    collar = rule("nwell.6") + rule("nwell.5")
    anode_inner = union(grow(hole, collar - RING - rule("difftap.10")), grow(pbox, MARGIN))
    anode = ring(cell, "ntap", *anode_inner)
    well = grow(anode_inner, RING + rule("difftap.10"))
    cell.add("nwell", well[0], well[1], hole[0], well[3])
    cell.add("nwell", hole[2], well[1], well[2], well[3])
    cell.add("nwell", hole[0], well[1], hole[2], hole[1])
    cell.add("nwell", hole[0], hole[3], hole[2], well[3])

    # substrate ring on VSS
    substrate = ring(cell, "ptap", *grow(well, MARGIN))

    # pfet source to the A ring, nfet source to the body ring
    source = prow.source
    cell.add("m1", source.x0, anode_inner[1], source.x1, source.y0)
    source = nrow.source
    cell.add("m1", source.x0 + nx, body_inner[1], source.x1 + nx, source.y0)

    # drains joined over the body ring on metal 2, up or down to the nfet's bus where the rows differ in width
    pdrain, ndrain = prow.drain, nrow.drain
    px = (pdrain.x0 + pdrain.x1) // 2
    x = (ndrain.x0 + ndrain.x1) // 2 + nx
    via(cell, px, (pdrain.y0 + pdrain.y1) // 2)
    via(cell, x, (ndrain.y0 + ndrain.y1) // 2)
    cell.add("m2", px - 200, pdrain.y0, x + 200, pdrain.y1)
    cell.add("m2", x - 200, min(pdrain.y0, ndrain.y0), x + 200, max(pdrain.y1, ndrain.y1))

    # pfet gate to the body ring (K), nfet gate to the A ring, both on metal 2
    gate = prow.gate
    y = (gate.y0 + gate.y1) // 2
    via(cell, (gate.x0 + gate.x1) // 2, y)
    via(cell, body_inner[0] - RING // 2, y)
    cell.add("m2", (gate.x0 + gate.x1) // 2 - 200, gate.y0, body_inner[0] - RING // 2 + 200, gate.y1)

    gate = nrow.gate
    x = (gate.x0 + gate.x1) // 2 + nx
    via(cell, x, y)
    via(cell, anode_inner[2] + RING // 2, y)
    cell.add("m2", x - 200, gate.y0, anode_inner[2] + RING // 2 + 200, gate.y1)

    cell.label("A", anode[0])
    cell.label("K", body[0])
    cell.label("VSS", substrate[0])
    return cell
