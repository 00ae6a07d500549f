"""The source degeneration: res_high_po_1p41 units of both sides alternating in rows, a dummy at each row end,
joined on metal 3, 4 and 5 over the array, in one p-tap ring."""

import functools
import re
from dataclasses import dataclass

from ..geometry import GeometryError, Layout, positive
from ..kit import KitError, kit_root
from ..netlist import Subcircuit, resistor
from ..rules import GRID
from ..wiring import cuts, parallel, strap
from .guard_ring import ring

PORTS = ("SP", "SN", "VSS")
SIDES = ("SP", "SN")
GENERATOR = "sky130_fd_pr__res_high_po_1p41"

# the generator's unit in nm: poly width, spacing of units in a row and of rows, poly beyond the body at each end
UNIT_WIDTH = 1410
UNIT_SPACE = 480
ROW_SPACE = 520
HEAD = 2080
# metal 1 of the lower head from the unit's lower-left corner; the upper head mirrors it
HEAD_METAL = (50, 30, 1360, 2135)
# via1 inside a head's metal 1; the 50 nm of the other cuts would leave one column of cuts fewer
HEAD_INSET = 30

# poly to the ring's tap, over the 480 nm of poly.9
EDGE = 600
RING = 1000
# VSS rail over the ring's bottom side and up to this height inside it, under the lowest strip
RAIL = 2000
# each unit's metal 2, and how far it and the strips stop inside their band; every cut stops INSET inside its metal
PATCH = 1600
PATCH_END = 70
STRIP_END = 150
INSET = 50
# space to metal 3 and metal 4 over 3 um wide (m3.3d, m4.5b), which the straps, the rail and the trunks are
WIDE_SPACE = 400
# the trunks' gaps at the middle, metal 4 and metal 5 (m5.2)
TRUNK_GAP = WIDE_SPACE
M5_GAP = 1600
# via4 inside metal 5 by more than m5.3's 310 nm, with the 190 nm that Magic draws around the cut
VIA4_INSET = 200
PIN = 1000
# Magic's cut arrays (squares-grid in sky130A.tech): border, cut and space in nm
SQUARES = {"via1": (55, 150, 170), "via2": (40, 200, 200), "via3": (60, 200, 200), "via4": (190, 800, 800)}


@functools.cache
def generator_defaults(kit="sky130A"):
    """Width, least width and least length of the kit's generator in nm, from its defaults in the kit's Magic script."""
    path = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.tcl"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's Magic script {path}: {error}") from None
    start = text.find(f"proc sky130::{GENERATOR}_defaults")
    if start < 0:
        raise KitError(f"{path} has no defaults for {GENERATOR}")
    body = text[start:text.find("\n}", start)]
    found = dict(re.findall(r"\b(w|wmin|lmin)\s+([0-9.]+)", body))
    if set(found) != {"w", "wmin", "lmin"}:
        raise KitError(f"the defaults of {GENERATOR} in {path} do not give w, wmin and lmin")
    return {key: round(float(value) * 1000) for key, value in found.items()}


@dataclass(frozen=True)
class Sizes:
    """units a side, unit length in nm, and rows; every row holds both sides alternating, in equal numbers."""

    units: int = 56
    length: int = 1225
    rows: int = 8
    kit: str = "sky130A"

    def __post_init__(self):
        for name in ("units", "length", "rows"):
            positive(name, getattr(self, name))
        if self.length % GRID:
            raise GeometryError(f"unit length {self.length} nm is off the {GRID} nm grid")
        defaults = generator_defaults(self.kit)
        if defaults["w"] != UNIT_WIDTH:
            raise GeometryError(f"the kit's {GENERATOR} is {defaults['w']} nm wide, not the drawing's {UNIT_WIDTH} nm")
        if self.length < defaults["lmin"]:
            raise GeometryError(f"unit length {self.length} nm is under the generator's least {defaults['lmin']} nm")
        if 2 * self.units % self.rows or 2 * self.units // self.rows % 2:
            raise GeometryError(f"{2 * self.units} units do not fill {self.rows} rows with an even number each, "
                                "so the two sides cannot alternate in equal numbers along every row")

    @property
    def columns(self):
        """Units of a row, dummies included."""
        return 2 * self.units // self.rows + 2


def drawn_length(sizes):
    """The body that the generator draws. It centres the body on its own grid, so a length that is an odd multiple
    of 5 nm comes out 5 nm longer."""
    return -(-sizes.length // (2 * GRID)) * 2 * GRID


def unit_height(sizes):
    return drawn_length(sizes) + 2 * HEAD


def side(row, column, sizes):
    """The net of a unit's upper head; column 0 and the last column are the dummies."""
    if column in (0, sizes.columns - 1):
        return "VSS"
    return SIDES[(row + column - 1) % 2]


def arrangement(sizes):
    """Upper-head nets of every row from the bottom, left to right."""
    return [tuple(side(row, column, sizes) for column in range(sizes.columns)) for row in range(sizes.rows)]


def netlist(sizes, name="degeneration"):
    # dummies have both heads on VSS, so netgen drops them and the schematic leaves them out
    circuit = Subcircuit(name, PORTS)
    for net in SIDES:
        for index in range(sizes.units):
            circuit.devices.append(resistor(f"R{net[-1]}{index}", net, "VSS", "VSS", sizes.length))
    return circuit


@dataclass(frozen=True)
class Plan:
    """Coordinates in nm, origin at the ring's inner lower-left corner."""

    sizes: Sizes

    @property
    def height(self):
        return unit_height(self.sizes)

    @property
    def pitch(self):
        return self.height + ROW_SPACE

    def unit_x(self, column):
        return EDGE + column * (UNIT_WIDTH + UNIT_SPACE)

    def unit_y(self, row):
        # the lowest strip clears the rail by the wide metal's space
        return RAIL + WIDE_SPACE - STRIP_END + ROW_SPACE // 2 + row * self.pitch

    @property
    def inner(self):
        right = self.unit_x(self.sizes.columns - 1) + UNIT_WIDTH + EDGE
        top = self.unit_y(self.sizes.rows - 1) + self.height + EDGE
        return 0, 0, right, top

    @property
    def middle(self):
        return self.inner[2] // 2

    @property
    def top(self):
        return self.inner[3] + RING

    def band(self, row):
        y = self.unit_y(row)
        return y - ROW_SPACE // 2, y + self.height + ROW_SPACE // 2

    def strips(self, row):
        """Lower and upper metal 3 strip of a row's band, by net. The order turns over from row to row, so that
        over an even number of rows each side has as many strips near its heads as far from them."""
        bottom, top = self.band(row)
        half = (bottom + top) // 2
        lower = (bottom + STRIP_END, half - STRIP_END)
        upper = (half + STRIP_END, top - STRIP_END)
        return dict(zip(SIDES, (lower, upper) if row % 2 == 0 else (upper, lower)))

    @property
    def strip_span(self):
        return self.patch(1)[0], self.patch(self.sizes.columns - 2)[1]

    def patch(self, column):
        centre = self.unit_x(column) + UNIT_WIDTH // 2
        return centre - PATCH // 2, centre + PATCH // 2

    def head(self, row, column, upper):
        x, y = self.unit_x(column), self.unit_y(row)
        x0, y0, x1, y1 = HEAD_METAL
        if upper:
            y0, y1 = self.height - y1, self.height - y0
        return x + x0, y + y0, x + x1, y + y1

    def head_cut(self, row, column, upper):
        x0, y0, x1, y1 = self.head(row, column, upper)
        return x0 + HEAD_INSET, y0 + HEAD_INSET, x1 - HEAD_INSET, y1 - HEAD_INSET

    def trunk(self, net, layer):
        """A side's trunk on metal 4 or metal 5, from the lowest strip to the top edge, between the VSS strap and
        the middle."""
        gap = TRUNK_GAP if layer == "m4" else M5_GAP
        y0 = self.band(0)[0] + STRIP_END
        if net == "SP":
            return self.strap_edge + gap, y0, self.middle - gap // 2, self.top
        return self.middle + gap // 2, y0, self.inner[2] - self.strap_edge - gap, self.top

    def via3(self, net, row):
        s0, s1 = self.strips(row)[net]
        x0, x1 = self.strip_span
        t0, _, t1, _ = self.trunk(net, "m4")
        return max(x0, t0) + INSET, s0 + INSET, min(x1, t1) - INSET, s1 - INSET

    def via2(self, row, column):
        s0, s1 = self.strips(row)[side(row, column, self.sizes)]
        p0, p1 = self.patch(column)
        return p0 + INSET, s0 + INSET, p1 - INSET, s1 - INSET

    def via4(self, net):
        x0, y0, x1, y1 = self.trunk(net, "m5")
        return x0 + VIA4_INSET, y0 + VIA4_INSET, x1 - VIA4_INSET, y1 - VIA4_INSET

    @property
    def strap_edge(self):
        """The inner edge of the left VSS strap over the ring side and the dummy column, short of the strips."""
        return self.patch(1)[0] - WIDE_SPACE


def layout(sizes, name="degeneration"):
    plan = Plan(sizes)
    layout = Layout(name)
    x0, y0, x1, y1 = plan.inner
    length = sizes.length / 1000
    for row in range(sizes.rows):
        layout.generate(GENERATOR, {"w": UNIT_WIDTH / 1000, "l": length, "m": 1, "nx": sizes.columns, "guard": 0},
                        plan.unit_x(0), plan.unit_y(row))

    # VSS: each row's lower heads on one metal 1 bar and the dummies' upper heads joined to the ring
    outer = (x0 - RING, x1 + RING)
    last = sizes.columns - 1
    for row in range(sizes.rows):
        _, b0, _, b1 = plan.head(row, 0, upper=False)
        layout.add("m1", outer[0], b0, outer[1], b1)
        _, u0, u1x, u1 = plan.head(row, 0, upper=True)
        layout.add("m1", outer[0], u0, u1x, u1)
        r0, _, _, _ = plan.head(row, last, upper=True)
        layout.add("m1", r0, u0, outer[1], u1)

    # VSS straps of metal 2 to 5 over the ring sides and the dummy columns, and a rail of metal 1 to 4 along
    # the bottom
    edge = plan.strap_edge
    straps = [(outer[0], y0 - RING, edge, plan.top), (x1 - edge, y0 - RING, outer[1], plan.top)]
    for box in straps:
        a0, c0, a1, c1 = box
        for metal in ("m2", "m3", "m4", "m5"):
            layout.add(metal, *box)
        for cut in ("via2", "via3"):
            layout.add(cut, a0 + INSET, c0 + INSET, a1 - INSET, c1 - INSET)
        layout.add("via4", a0 + VIA4_INSET, c0 + VIA4_INSET, a1 - VIA4_INSET, c1 - VIA4_INSET)
    rail = (outer[0], y0 - RING, outer[1], y0 + RAIL)
    cuts_box = (rail[0] + INSET, rail[1] + INSET, rail[2] - INSET, rail[3] - INSET)
    for metal in ("m1", "m2", "m3", "m4"):
        layout.add(metal, *rail)
    for cut in ("via1", "via2", "via3"):
        layout.add(cut, *cuts_box)
    # via1 from the ring sides, and across each row's bar and dummy links, up to the straps
    for a0, a1 in ((outer[0] + INSET, x0 - INSET), (x1 + INSET, outer[1] - INSET)):
        layout.add("via1", a0, y0 - RING + INSET, a1, y1 - INSET)
    for row in range(sizes.rows):
        for upper in (False, True):
            _, c0, c1x, c1 = plan.head_cut(row, 0, upper)
            r0, _, _, _ = plan.head_cut(row, last, upper)
            layout.add("via1", outer[0] + INSET, c0, c1x, c1)
            layout.add("via1", r0, c0, outer[1] - INSET, c1)

    # each unit's upper head up to its own side's strip
    for row in range(sizes.rows):
        bottom, top = plan.band(row)
        for column in range(1, last):
            p0, p1 = plan.patch(column)
            layout.add("m2", p0, bottom + PATCH_END, p1, top - PATCH_END)
            layout.add("via1", *plan.head_cut(row, column, upper=True))
            layout.add("via2", *plan.via2(row, column))

    # strips across the array, each to its own side's trunk
    s0, s1 = plan.strip_span
    for row in range(sizes.rows):
        for net, (t0, t1) in plan.strips(row).items():
            layout.add("m3", s0, t0, s1, t1)
            layout.add("via3", *plan.via3(net, row))

    # trunks on metal 4 and 5, brought out at the top edge
    pins = {}
    for net in SIDES:
        layout.add("m4", *plan.trunk(net, "m4"))
        layout.add("m5", *plan.trunk(net, "m5"))
        layout.add("via4", *plan.via4(net))
        a0, _, a1, c1 = plan.trunk(net, "m4")
        pins[net] = layout.add("m4", a0, c1 - PIN, a1, c1)

    ring(layout, "ptap", x0, y0, x1, y1, width=RING)
    for net in SIDES:
        layout.label(net, pins[net])
    # Magic's extraction with resistance takes a port at its label, so VSS is labelled at the rail's middle
    middle = plan.middle
    layout.label("VSS", layout.add("m3", middle - PIN, rail[1], middle + PIN, rail[3]))
    return layout


def cut_count(layer, low, high):
    """Cuts that Magic places along one side of a via area from low to high in nm."""
    border, size, space = SQUARES[layer]
    return max(0, (high - low - 2 * border + space) // (size + space))


def array_cuts(layer, box):
    x0, y0, x1, y1 = box
    return cut_count(layer, x0, x1) * cut_count(layer, y0, y1)


def centroid(sizes, net):
    plan = Plan(sizes)
    heads = [plan.head(row, column, upper=True) for row in range(sizes.rows) for column in range(sizes.columns)
             if side(row, column, sizes) == net]
    return (sum(h[0] + h[2] for h in heads) / 2 / len(heads), sum(h[1] + h[3] for h in heads) / 2 / len(heads))


def joining(sizes):
    """Counted resistance in ohm of each side's metal, lumped from its pin to the centroid of its units' upper heads.

    The trunk's metal 4 and metal 5 count in parallel from the pin's top edge down to the centroid's height, every
    via4 cut between them once, and every via3 cut under the side's trunk in parallel. The strips count from the
    trunk's inner edge to the centroid's column, all of the side's strips in parallel. Each unit's own via1, via2
    and the metal 2 between them count in series, and the units in parallel.
    """
    plan = Plan(sizes)
    found = {}
    for net in SIDES:
        cx, cy = centroid(sizes, net)
        m4, m5 = plan.trunk(net, "m4"), plan.trunk(net, "m5")
        down = plan.top - cy
        parts = {"trunk": parallel(strap("m4", down, m4[2] - m4[0]), strap("m5", down, m5[2] - m5[0]))}
        parts["via4"] = cuts("via4", array_cuts("via4", plan.via4(net)))
        parts["via3"] = cuts("via3", sum(array_cuts("via3", plan.via3(net, row)) for row in range(sizes.rows)))
        inner = m4[2] if net == "SP" else m4[0]
        across = abs(cx - inner) if not m4[0] <= cx <= m4[2] else 0
        heights = sum(plan.strips(row)[net][1] - plan.strips(row)[net][0] for row in range(sizes.rows))
        parts["strips"] = strap("m3", across, heights) if across else 0.0
        units = []
        for row in range(sizes.rows):
            for column in range(sizes.columns):
                if side(row, column, sizes) != net:
                    continue
                head = plan.head_cut(row, column, upper=True)
                via = plan.via2(row, column)
                resistance = cuts("via1", array_cuts("via1", head)) + cuts("via2", array_cuts("via2", via))
                gap = max(0, head[1] - via[3], via[1] - head[3])
                if gap:
                    resistance += strap("m2", gap, via[2] - via[0])
                units.append(resistance)
        parts["units"] = parallel(*units)
        parts["total"] = sum(parts.values())
        found[net] = parts
    return found
