"""The unit-source array of the IF offset DAC: cascoded pfet units in a common-centroid grid, in a ring of dummy units."""

from dataclasses import dataclass

from ..geometry import GeometryError, Layout, positive
from ..netlist import Subcircuit, mosfet
from ..rules import GRID, rule
from ..sizing import dac
from . import diffusion, stack
from .guard_ring import ring

PORTS = ("VDD", "VBP", "VBC")
ROWS = 9
COLUMNS = 7

# poly bars of the gates beyond both edges of the diffusion, clear of the other gates' end caps
BAR_GAP = rule("poly.8") + rule("poly.2")
BAR = stack.BAR
# a dummy's poly contact from p-diffusion
PAD_GAP = stack.PC_GAP["p"]
LEVEL = 300
LEVEL_SPACING = 200
CLEARANCE = 200
# each output's pin on metal 2 under its unit
PIN = 1000
# the ring is wide enough to land the VDD tracks' vias
RING = 400
# well taps in the channels, and their contacts short of the ends (licon.7)
TAP = 290
TAP_END = 140


@dataclass(frozen=True)
class Sizes:
    finger_width: int = 1750
    length: int = 3500
    cascode_length: int = 500

    def __post_init__(self):
        for name in ("finger_width", "length", "cascode_length"):
            value = getattr(self, name)
            positive(name, value)
            if value % GRID:
                raise GeometryError(f"{name} {value} nm is off the {GRID} nm grid")
        if self.finger_width < rule("difftap.2"):
            raise GeometryError(f"finger width {self.finger_width} nm is under {rule('difftap.2')} nm (difftap.2)")
        for name in ("length", "cascode_length"):
            if getattr(self, name) < rule("poly.1a"):
                raise GeometryError(f"{name} {getattr(self, name)} nm is under {rule('poly.1a')} nm (poly.1a)")


def placement(rows=ROWS, columns=COLUMNS):
    """The output port of each place (row, column) of the active grid, every cell's units about its centre.

    Each place pairs with its point mirror through the centre. The thermometer cells take the pairs of the upper
    rows, one place a row, moved by two columns from row to row. The binary cells take the middle row, B1 its
    centre.
    """
    pairs = dac.CELLS["T1"] // 2
    half = [name for name in dac.BINARY if dac.CELLS[name] > 1]
    if (rows, columns) != (2 * pairs + 1, len(dac.THERMOMETER)) or \
            sum(dac.CELLS[name] for name in half) != columns - 1:
        raise GeometryError(f"the DAC's cells do not fill a common-centroid grid of {rows} by {columns}")
    owner = {}
    for row in range(pairs):
        for column in range(columns):
            name = dac.THERMOMETER[(column + 2 * row) % columns]
            owner[(row, column)] = owner[(rows - 1 - row, columns - 1 - column)] = name
    middle = rows // 2
    binary = ["B4", "B2", "B4"]
    for column, name in enumerate(binary):
        owner[(middle, column)] = owner[(middle, columns - 1 - column)] = name
    owner[(middle, columns // 2)] = "B1"

    counted = {}
    found = {}
    for place in sorted(owner):
        name = owner[place]
        found[place] = f"{name}_{counted.get(name, 0)}"
        counted[name] = counted.get(name, 0) + 1
    if counted != dac.CELLS:
        raise GeometryError(f"the grid holds {counted}, not the DAC's cells {dac.CELLS}")
    return found


def outputs():
    """Output ports in the DAC's cell order, then by unit."""
    return tuple(f"{name}_{index}" for name in dac.CELLS for index in range(dac.CELLS[name]))


def unit_nets(port):
    """Strips and gates of a unit's island, dummy, main, cascode, cascode, main, dummy, so that its two halves
    share the output strip; a dummy unit (port None) has every one on VDD."""
    if port is None:
        return ("VDD",) * 7, ("VDD",) * 6
    return (("VDD", "VDD", f"{port}_A", port, f"{port}_B", "VDD", "VDD"),
            ("VDD", "VBP", "VBC", "VBC", "VBP", "VDD"))


def lengths(sizes):
    main, cascode = sizes.length, sizes.cascode_length
    return (main, main, cascode, cascode, main, main)


def end():
    return stack.end(stack.Drawing())


def inner():
    return 2 * rule("licon.11") + stack.CUT


def unit_span(sizes):
    return 2 * end() + sum(lengths(sizes)) + 5 * inner()


def unit_devices(sizes, port):
    """The unit's four devices, two halves of a main device under its cascode, with their drawn junctions."""
    strips, gates = unit_nets(port)
    found = diffusion.split(strips, gates, sizes.finger_width, end(), inner())
    devices = []
    for half in ("A", "B"):
        node = f"{port}_{half}"
        for device, drain, gate, source, length in (("M", node, "VBP", "VDD", sizes.length),
                                                    ("C", port, "VBC", node, sizes.cascode_length)):
            devices.append(mosfet(f"{device}{half}_{port}", "pfet", drain, gate, source, "VDD", sizes.finger_width,
                                  length, 1, diffusion.terminals(found, drain, gate, source)))
    return devices


def netlist(sizes=Sizes(), name="unit_array"):
    circuit = Subcircuit(name, PORTS + outputs())
    for port in outputs():
        circuit.devices += unit_devices(sizes, port)
    return circuit


class Unit:
    """One unit drawn at x, with its diffusion's lower edge at y0; a flipped unit is mirrored about its middle."""

    def __init__(self, layout, sizes, x, y0, flipped, port):
        self.layout = layout
        self.width = sizes.finger_width
        self.x = x
        self.y0 = y0
        self.flipped = flipped
        self.port = port
        # m1 into the channels: (net, x0, x1, y where it leaves, "main" or "cascode" side)
        self.reaches = []
        gate_x = []
        position = x + end()
        for length in lengths(sizes):
            gate_x.append((position, position + length))
            position += length + inner()
        self.gates = gate_x
        self.strips = [x + stack.CONTACT_END] + [g[1] + rule("licon.11") for g in gate_x]

    def put(self, layer, x0, ya, x1, yb):
        """A rectangle in the unit's own heights, 0 at the diffusion's lower edge in the main-side-down drawing."""
        if self.flipped:
            ya, yb = self.width - yb, self.width - ya
        return self.layout.add(layer, x0, self.y0 + ya, x1, self.y0 + yb)

    def leaves(self, y):
        return self.y0 + (self.width - y if self.flipped else y)

    def draw(self):
        w = self.width
        cut = stack.CUT
        strips, _ = unit_nets(self.port)
        active = self.port is not None
        span_x1 = self.gates[-1][1] + end()
        self.put("pdiff", self.x, 0, span_x1, w)

        # gates: mains down to their bar, cascodes up to theirs, dummies to their pads above
        cap = rule("poly.8")
        for index, (g0, g1) in enumerate(self.gates):
            if index in (1, 4):
                self.put("poly", g0, -BAR_GAP, g1, w + cap)
            elif index in (2, 3):
                self.put("poly", g0, -cap, g1, w + BAR_GAP)
            else:
                self.put("poly", g0, -cap, g1, w + PAD_GAP)

        # bars, each with poly contacts under local interconnect along it
        main_bar = (self.gates[1][0], self.gates[4][1])
        cascode_bar = (self.strips[2] - rule("licon.8a"), self.strips[4] + cut + rule("licon.8a"))
        bars = {"main": (main_bar, -BAR_GAP - BAR), "cascode": (cascode_bar, w + BAR_GAP)}
        for (b0, b1), y in bars.values():
            self.put("poly", b0, y, b1, y + BAR)
            pc = y + rule("licon.8")
            self.put("pc", b0 + rule("licon.8a"), pc, b1 - rule("licon.8a"), pc + cut)
            self.put("li", b0, pc, b1, pc + cut)

        # dummy pads, tied to the outer strips
        pad = w + PAD_GAP
        for gate, strip in ((0, 0), (5, 6)):
            centre = (self.gates[gate][0] + self.gates[gate][1]) // 2 // GRID * GRID
            half = cut // 2 + rule("licon.8")
            self.put("poly", centre - half, pad - stack.PAD_END, centre + half, pad + cut + stack.PAD_END)
            self.put("pc", centre - cut // 2, pad, centre + cut // 2, pad + cut)
            sx = self.strips[strip]
            self.put("li", min(sx, centre - cut // 2 - stack.LI_END), pad,
                     max(sx + cut, centre + cut // 2 + stack.LI_END), pad + cut)

        # strips: contacts under local interconnect, metal 1 over the VDD strips and the output
        for index, sx in enumerate(self.strips):
            top = pad + cut if index in (0, 6) else w - stack.CONTACT_END + stack.LI_END
            self.put("pdc", sx, stack.CONTACT_END, sx + cut, w - stack.CONTACT_END)
            self.put("li", sx, stack.CONTACT_END - stack.LI_END, sx + cut, top)
            net = strips[index]
            # a dummy's inner strips join through its local interconnect, and the cascode sources stay bare
            if index in (2, 4) or (index == 3 and not active):
                continue
            self.put("mcon", sx, stack.CONTACT_END, sx + cut, w - stack.CONTACT_END)
            cx = sx + cut // 2
            self.put("m1", cx - stack.STRIPE // 2, 0, cx + stack.STRIPE // 2, w)
            side, y = ("main", 0) if net == "VDD" else ("cascode", w)
            self.reaches.append((net, cx - stack.WIDE // 2, cx + stack.WIDE // 2, self.leaves(y), side))

        if not active:
            # a dummy's strips, gates and pads are one net, tied by local interconnect over the whole unit
            self.put("li", self.strips[0], -BAR_GAP - BAR + rule("licon.8"), self.strips[6] + cut,
                     w + BAR_GAP + rule("licon.8") + cut)
            return

        # stubs from each bar beside the cascode sources, which carry no metal
        for side, (_, y) in bars.items():
            pc = y + rule("licon.8")
            net = "VBP" if side == "main" else "VBC"
            leave = pc + cut + stack.M1_END if side == "main" else pc - stack.M1_END
            for strip in (2, 4):
                sx = self.strips[strip]
                self.put("mcon", sx, pc, sx + cut, pc + cut)
                cx = sx + cut // 2
                self.reaches.append((net, cx - stack.WIDE // 2, cx + stack.WIDE // 2, self.leaves(leave), side))


def channel_levels(kind, upper, lower):
    """Nets of a channel's levels from the top: the main side's gate and VDD, or the cascode side's gate between
    the two rows' output pins."""
    if kind == "main":
        return [("VBP",), ("VDD",)]
    return [("out", upper), ("VBC",), ("out", lower)]


def layout(sizes=Sizes(), name="unit_array"):
    layout = Layout(name)
    owner = placement()
    rows, columns = ROWS + 2, COLUMNS + 2
    pitch = unit_span(sizes) + stack.ISLAND_GAP

    # rows from the top; even rows have their main side down, odd rows up, so each channel serves two rows
    units = []
    levels = {}
    y = -stack.MARGIN
    for row in range(rows):
        y0 = y - BAR_GAP - BAR - sizes.finger_width
        flipped = row % 2 == 1
        for column in range(columns):
            port = owner.get((row - 1, column - 1))
            unit = Unit(layout, sizes, column * pitch, y0, flipped, port)
            unit.draw()
            units.append((row, unit))
        y = y0 - BAR_GAP - BAR
        if row == rows - 1:
            break
        kind = "cascode" if flipped else "main"
        top = y - CLEARANCE
        for index, nets in enumerate(channel_levels(kind, row, row + 1)):
            level_top = top - index * (LEVEL + LEVEL_SPACING)
            levels[(row, nets)] = (level_top - LEVEL, level_top)
        y = top - len(channel_levels(kind, row, row + 1)) * (LEVEL + LEVEL_SPACING) + LEVEL_SPACING - CLEARANCE
    ring_top, ring_bottom = 0, y - stack.MARGIN
    array_x0 = min(unit.x for _, unit in units)
    array_x1 = max(unit.x for _, unit in units) + unit_span(sizes)

    # gate straps on metal 3 beside the array, VBP on the left and VBC on the right
    strap = {"VBP": (array_x0 - stack.STRAP_CLEARANCE - stack.STRAP, array_x0 - stack.STRAP_CLEARANCE),
             "VBC": (array_x1 + stack.STRAP_CLEARANCE, array_x1 + stack.STRAP_CLEARANCE + stack.STRAP)}
    inner = (strap["VBP"][0] - stack.MARGIN, ring_bottom, strap["VBC"][1] + stack.MARGIN, ring_top)

    # each reach lands on its level of the channel on its side, or the bottom row's VDD on the ring
    pins = {}
    for row, unit in units:
        for net, x0, x1, y_from, side in unit.reaches:
            below = (side == "main") != unit.flipped
            channel = row if below else row - 1
            if channel == rows - 1 and net == "VDD":
                layout.add("m1", x0, inner[1] - RING, x1, y_from)
                continue
            if net == "VBP" or net == "VBC" or net == "VDD":
                key = (channel, (net,))
            else:
                key = (channel, ("out", row))
            if key not in levels:
                raise GeometryError(f"{net} of the unit at row {row} finds no level in its channel")
            t0, t1 = levels[key]
            v0 = (t0 + t1 - stack.VIA1) // 2 // GRID * GRID
            if y_from > t1:
                layout.add("m1", x0, v0 - stack.VIA1_END, x1, y_from)
            else:
                layout.add("m1", x0, y_from, x1, v0 + stack.VIA1 + stack.VIA1_END)
            layout.add("via1", x0, v0, x1, v0 + stack.VIA1)
            if key[1][0] == "out":
                centre = (x0 + x1) // 2 // GRID * GRID
                pins[net] = layout.add("m2", centre - PIN // 2, t0, centre + PIN // 2, t1)

    # tracks: gates from their strap across the array, VDD from ring to ring
    tracks = {"VBP": [], "VBC": []}
    ring_via = (RING - stack.VIA1) // 2
    for (channel, nets), (t0, t1) in levels.items():
        net = nets[0]
        if net == "VBP":
            tracks[net].append(layout.add("m2", strap[net][0] - stack.VIA2_M2_END, t0, array_x1, t1))
        elif net == "VBC":
            tracks[net].append(layout.add("m2", array_x0, t0, strap[net][1] + stack.VIA2_M2_END, t1))
        elif net == "VDD":
            v0 = (t0 + t1 - stack.VIA1) // 2 // GRID * GRID
            left, right = inner[0] - RING + ring_via, inner[2] + ring_via
            layout.add("m2", left - stack.VIA1_END, t0, right + stack.VIA1 + stack.VIA1_END, t1)
            for x in (left, right):
                layout.add("via1", x, v0, x + stack.VIA1, v0 + stack.VIA1)

    # well taps along every main channel, between its two levels and under the VDD stripes, within LU.3 of every unit
    crossings = sorted({(x0, x1) for _, unit in units for net, x0, x1, _, side in unit.reaches if net == "VDD"})
    for (channel, nets), (t0, t1) in levels.items():
        if nets != ("VBP",):
            continue
        centre = (t0 - LEVEL_SPACING // 2) // GRID * GRID
        cut = stack.CUT
        layout.add("ntap", array_x0, centre - TAP // 2, array_x1, centre + TAP // 2)
        layout.add("nsc", array_x0 + TAP_END, centre - cut // 2, array_x1 - TAP_END, centre + cut // 2)
        layout.add("li", array_x0 + TAP_END - stack.LI_END, centre - cut // 2, array_x1 - TAP_END + stack.LI_END,
                   centre + cut // 2)
        for x0, x1 in crossings:
            middle = (x0 + x1) // 2 // GRID * GRID
            layout.add("mcon", middle - cut // 2, centre - cut // 2, middle + cut // 2, centre + cut // 2)

    for net, (s0, s1) in strap.items():
        cx = (s0 + s1) // 2 // GRID * GRID
        vias = []
        for track in tracks[net]:
            cy = (track.y0 + track.y1) // 2 // GRID * GRID
            vias.append(layout.add("via2", cx - stack.VIA2 // 2, cy - stack.VIA2 // 2,
                                   cx + stack.VIA2 // 2, cy + stack.VIA2 // 2))
        metal = layout.add("m3", s0, min(v.y0 for v in vias) - stack.VIA2_M3_SIDE,
                           s1, max(v.y1 for v in vias) + stack.VIA2_M3_SIDE)
        layout.label(net, metal)

    sides = ring(layout, "ntap", *inner, width=RING)
    grow = RING + rule("difftap.10")
    layout.add("nwell", inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)
    layout.label("VDD", sides[0])
    for port in outputs():
        layout.label(port, pins[port])
    return layout
