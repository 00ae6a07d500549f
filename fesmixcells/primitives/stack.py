"""Rows of diffusion islands stacked with routing channels between them, inside one guard ring."""

from dataclasses import dataclass, field

from ..geometry import GeometryError, Layout, positive
from ..rules import GRID, rule
from . import diffusion
from .guard_ring import WIDTH as RING_WIDTH, ring

DIFFUSION = {"n": ("ndiff", "ndc", "ptap"), "p": ("pdiff", "pdc", "ntap")}

CUT = rule("licon.1")
# diffusion beyond a contact, and local interconnect beyond it, along the strip
CONTACT_END = rule("licon.5c")
LI_END = rule("li.5")
# metal 1 over an mcon: on every side, and further in one direction
M1_SIDE = rule("m1.4")
M1_END = rule("m1.5")
VIA1 = rule("via.1a") + 2 * rule("via.4a")
VIA2 = 280
# metal beyond a via in one direction: via1 in metal 1 and metal 2, via2 in metal 2 and metal 3
VIA1_END = 30
VIA2_M2_END = 45
VIA2_M3_SIDE = 25
STRIPE = CUT + 2 * M1_SIDE
# a stripe widens to land a via1 in the channel
WIDE = VIA1
# poly contacts of the bars and dummy pads from n-diffusion (licon.14) and p-diffusion (licon.9 with psdm.5a)
PC_GAP = {"n": 200, "p": 235}
BAR = CUT + 2 * rule("licon.8")
PAD_END = rule("licon.8a")
EDGE = max(PC_GAP.values()) + CUT + PAD_END
# clearances of the channels and straps
TRACK_CLEARANCE = 100
LEVEL_SPACING = 200
MARGIN = 300
ISLAND_GAP = 300
STRAP = 400
STRAP_SPACING = 300
STRAP_CLEARANCE = 400


@dataclass(frozen=True)
class Drawing:
    """Choices of the drawing that do not change the circuit."""

    # contact to gate distance, licon.11 at least
    gap: int = rule("licon.11")
    # nets whose strips carry no metal 1 over the diffusion, only local interconnect
    li_only: frozenset = frozenset()

    def __post_init__(self):
        positive("gap", self.gap)
        if self.gap < rule("licon.11") or self.gap % GRID:
            raise GeometryError(f"contact to gate gap {self.gap} nm is under {rule('licon.11')} nm or off the grid")


@dataclass(frozen=True)
class Island:
    strips: tuple
    gates: tuple

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise GeometryError(f"an island of {len(self.gates)} gates needs {len(self.gates) + 1} strips")
        if len(self.gates) < 3:
            raise GeometryError("an island needs a dummy at each end and at least one active gate")
        for end, (outer, inner) in ((0, self.strips[:2]), (-1, self.strips[:-3:-1])):
            if not outer == inner == self.gates[end]:
                raise GeometryError(f"the dummy at an end of {self.strips} is not shorted to its strips")


def island(source, drain, gate, fingers):
    """Fingers of one device from source to source, so its drain strips lie inside, with dummies at both ends."""
    positive("fingers", fingers, 2)
    if fingers % 2:
        raise GeometryError(f"{fingers} fingers do not end on source strips at both ends of an island")
    strips = [source, source] + [drain if i % 2 == 0 else source for i in range(fingers - 1)] + [source, source]
    return Island(tuple(strips), (source,) + (gate,) * fingers + (source,))


# which device each pair of fingers belongs to, repeating along the island
ORDERS = {"ABBA": (0, 1, 1, 0), "ABAB": (0, 1)}


def interdigitated(source, drains, gates, pairs, order="ABBA"):
    """Two devices on one diffusion that share their source, each pair of fingers on a drain strip of its own."""
    if order not in ORDERS:
        raise GeometryError(f"unknown finger order {order!r}; orders are {', '.join(ORDERS)}")
    positive("pairs of fingers", pairs)
    pattern = ORDERS[order]
    if pairs % len(pattern):
        raise GeometryError(f"{pairs} pairs of fingers do not divide into the order {order}")
    strips = [source, source]
    fingers = [source]
    for k in range(pairs):
        device = pattern[k % len(pattern)]
        strips += [drains[device], source]
        fingers += [gates[device]] * 2
    strips.append(source)
    fingers.append(source)
    return Island(tuple(strips), tuple(fingers))


@dataclass(frozen=True)
class Row:
    kind: str
    width: int
    length: int
    islands: tuple
    # nets whose metal 1 goes into the channel above; the rest go below
    up: frozenset
    # side of the poly bars, "up" or "down"
    bar: str
    offset: int = 0

    def __post_init__(self):
        if self.kind not in DIFFUSION:
            raise GeometryError(f"unknown device kind {self.kind!r}")
        positive("finger width", self.width)
        positive("length", self.length)
        if self.width < rule("difftap.2"):
            raise GeometryError(f"finger width {self.width} nm is under {rule('difftap.2')} nm (difftap.2)")
        if self.length < rule("poly.1a"):
            raise GeometryError(f"length {self.length} nm is under {rule('poly.1a')} nm (poly.1a)")
        for value in (self.width, self.length, self.offset):
            if value % GRID:
                raise GeometryError(f"{value} nm is off the {GRID} nm grid")
        if self.bar not in ("up", "down"):
            raise GeometryError(f"bar side {self.bar!r} is neither up nor down")


@dataclass
class Level:
    nets: tuple
    width: int = 300
    # space to the level above; the first level of a channel has none
    space: int = LEVEL_SPACING


@dataclass
class Cell:
    name: str
    kind: str
    # rows from top to bottom, and one more channel than rows, from top to bottom
    rows: tuple
    channels: tuple
    # net: (side, index from the outside)
    straps: dict
    ring_net: str
    labels: dict = field(default_factory=dict)
    drawing: Drawing = Drawing()
    # channel index: (net that changes level on metal 2, net that crosses it on metal 3)
    crossings: dict = field(default_factory=dict)


@dataclass
class Drawn:
    """A drawn cell and where its parts lie, for the study and the tests."""

    layout: Layout
    tracks: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    islands: list = field(default_factory=list)
    ring: list = field(default_factory=list)


def pitch(row, drawing):
    return row.length + 2 * drawing.gap + CUT


def end(drawing):
    return max(rule("poly.7"), drawing.gap + CUT + CONTACT_END)


def span(row, isle, drawing):
    gates = len(isle.gates)
    return 2 * end(drawing) + gates * row.length + (gates - 1) * (2 * drawing.gap + CUT)


def junctions(cell):
    """Drain and source areas and perimeters of every device of a cell, as diffusion.split keys them."""
    found = diffusion.merge_into()
    for row in cell.rows:
        for isle in row.islands:
            diffusion.merge(found, diffusion.split(isle.strips, isle.gates, row.width, end(cell.drawing),
                                                   pitch(row, cell.drawing) - row.length))
    return found


def row_span(row, drawing):
    return sum(span(row, isle, drawing) for isle in row.islands) + ISLAND_GAP * (len(row.islands) - 1)


class Channel:
    """The levels of one channel, from its top downwards."""

    def __init__(self, levels, top):
        self.levels = levels
        self.top = top
        self.y = {}
        y = top
        for index, level in enumerate(levels):
            if len(set(level.nets)) != len(level.nets):
                raise GeometryError(f"a net stands twice on one level: {level.nets}")
            if index:
                y -= level.space
            y -= level.width
            self.y[index] = (y, y + level.width)
        self.floor = y

    def level(self, net, side):
        """The level that a stripe from the row on `side` lands on: the nearest one of its net."""
        found = [i for i, level in enumerate(self.levels) if net in level.nets]
        if not found:
            raise GeometryError(f"no track of {net} in the channel")
        return min(found) if side == "above" else max(found)


def draw(cell):
    kind = cell.kind
    diff, contact, tap = DIFFUSION[kind]
    drawing = cell.drawing
    layout = Layout(cell.name)
    drawn = Drawn(layout)
    for row in cell.rows:
        if row.kind != kind:
            raise GeometryError(f"{cell.name} mixes device kinds")
    if len(cell.channels) != len(cell.rows) + 1:
        raise GeometryError(f"{cell.name} needs one channel more than rows")

    # heights, from the ring's inner edge at the top downwards
    y = 0
    channels = []
    row_y = []
    for index, levels in enumerate(cell.channels):
        top_pad = EDGE + TRACK_CLEARANCE if index > 0 else MARGIN
        bottom_pad = EDGE + TRACK_CLEARANCE if index < len(cell.rows) else MARGIN
        channel = Channel(levels, y - top_pad)
        channels.append(channel)
        y = channel.floor - bottom_pad
        if index < len(cell.rows):
            y -= cell.rows[index].width
            row_y.append(y)
    ring_top, ring_bottom = 0, y

    # islands
    reaches = []
    for index, (row, y0) in enumerate(zip(cell.rows, row_y)):
        x = row.offset
        for isle in row.islands:
            for net, x0, x1, y_from, direction in draw_island(layout, drawn, row, isle, x, y0, drawing, diff, contact):
                reaches.append((net, x0, x1, y_from, index if direction == "up" else index + 1,
                                "below" if direction == "up" else "above"))
            x += span(row, isle, drawing) + ISLAND_GAP

    # straps beside the islands
    left = min(box[0] for box in drawn.islands)
    right = max(box[2] for box in drawn.islands)
    strap_x = {}
    for net, (side, index) in cell.straps.items():
        if side == "left":
            x1 = left - STRAP_CLEARANCE - index * (STRAP + STRAP_SPACING)
            strap_x[net] = (x1 - STRAP, x1)
        elif side == "right":
            x0 = right + STRAP_CLEARANCE + index * (STRAP + STRAP_SPACING)
            strap_x[net] = (x0, x0 + STRAP)
        else:
            raise GeometryError(f"strap side {side!r} is neither left nor right")
    if len(set(strap_x.values())) != len(strap_x):
        raise GeometryError(f"two straps of {cell.name} share a place")

    # where each stripe lands, and how far each track must run
    extent = {}
    landings = []
    last = len(channels) - 1
    for net, x0, x1, y_from, index, side in reaches:
        channel = channels[index]
        if net == cell.ring_net and index in (0, last) and not any(net in level.nets for level in channel.levels):
            landings.append((net, x0, x1, y_from, index, None))
            continue
        level = channel.level(net, side)
        landings.append((net, x0, x1, y_from, index, level))
        low, high = extent.get((index, level, net), (x0, x1))
        extent[(index, level, net)] = (min(low, x0 - VIA1_END), max(high, x1 + VIA1_END))
    for index, channel in enumerate(channels):
        for level, spec in enumerate(channel.levels):
            for net in spec.nets:
                key = (index, level, net)
                if net in strap_x:
                    s0, s1 = strap_x[net]
                    low, high = extent.get(key, (s0, s1))
                    extent[key] = (min(low, s0 - VIA2_M2_END), max(high, s1 + VIA2_M2_END))
                elif key not in extent:
                    raise GeometryError(f"the track of {net} in channel {index} joins nothing")

    for index, (low_net, high_net) in cell.crossings.items():
        cross(layout, channels[index], extent, index, low_net, high_net)

    # tracks on metal 2, none meeting another net on its level
    placed = {}
    for (index, level, net), (x0, x1) in sorted(extent.items()):
        y0, y1 = channels[index].y[level]
        for other, (ox0, ox1) in placed.get((index, level), []):
            if x0 < ox1 + rule("m2.2") and ox0 < x1 + rule("m2.2"):
                raise GeometryError(f"tracks of {net} and {other} meet on level {level} of channel {index}")
        placed.setdefault((index, level), []).append((net, (x0, x1)))
        drawn.tracks.setdefault(net, []).append(layout.add("m2", x0, y0, x1, y1))

    # stripes and stubs on to their track, with a via1 there, or on to the ring
    pieces = []
    for net, x0, x1, y_from, index, level in landings:
        if level is None:
            target = ring_top + RING_WIDTH // 2 if index == 0 else ring_bottom - RING_WIDTH // 2
            pieces.append((net, layout.add("m1", x0, min(y_from, target), x1, max(y_from, target))))
            continue
        t0, t1 = channels[index].y[level]
        v0 = (t0 + t1 - VIA1) // 2 // GRID * GRID
        if y_from < t0:
            y0, y1 = y_from, v0 + VIA1 + VIA1_END
        else:
            y0, y1 = v0 - VIA1_END, y_from
        pieces.append((net, layout.add("m1", x0, y0, x1, y1)))
        layout.add("via1", x0, v0, x1, v0 + VIA1)
    clash(pieces)

    # straps on metal 3 with a via2 on every track of their net
    for net, (s0, s1) in strap_x.items():
        tracks = [r for r in drawn.tracks.get(net, []) if r.x0 <= s0 and r.x1 >= s1]
        if len(tracks) < 2:
            raise GeometryError(f"the strap of {net} meets {len(tracks)} track, so it joins nothing")
        top = max(r.y1 for r in tracks)
        bottom = min(r.y0 for r in tracks)
        cx = (s0 + s1) // 2 // GRID * GRID
        vias = []
        for track in tracks:
            cy = (track.y0 + track.y1) // 2 // GRID * GRID
            vias.append(layout.add("via2", cx - VIA2 // 2, cy - VIA2 // 2, cx + VIA2 // 2, cy + VIA2 // 2))
        top = max(top, max(v.y1 for v in vias) + VIA2_M3_SIDE)
        bottom = min(bottom, min(v.y0 for v in vias) - VIA2_M3_SIDE)
        drawn.straps[net] = layout.add("m3", s0, bottom, s1, top)

    # the ring, and the n-well of a pfet cell
    box = layout.bbox()
    inner = (box[0] - MARGIN, ring_bottom, box[2] + MARGIN, ring_top)
    drawn.ring = ring(layout, tap, *inner)
    if kind == "p":
        grow = RING_WIDTH + rule("difftap.10")
        layout.add("nwell", inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)

    for net, where in cell.labels.items():
        if where == "ring":
            layout.label(net, drawn.ring[0])
        elif where == "strap":
            layout.label(net, drawn.straps[net])
        else:
            layout.label(net, drawn.tracks[net][where])
    return drawn


def cross(layout, channel, extent, index, low_net, high_net):
    """Swap two nets between the two levels of a channel half-way along its tracks.

    Each net runs on the upper level on one side and the lower level on the other. The first net
    changes level by a metal 2 jog, and the second passes over the jog on metal 3.
    """
    if len(channel.levels) != 2:
        raise GeometryError(f"a crossing needs a channel of two levels, not {len(channel.levels)}")
    for net in (low_net, high_net):
        if any(net not in level.nets for level in channel.levels):
            raise GeometryError(f"a crossing needs {net} on both levels of its channel")
    upper = {net: extent[(index, 0, net)] for net in (low_net, high_net)}
    lower = {net: extent[(index, 1, net)] for net in (low_net, high_net)}
    if upper[low_net][1] < lower[low_net][0]:
        sign = 1
        centre = (upper[low_net][1] + lower[low_net][0]) // 2 // GRID * GRID
    else:
        sign = -1
        centre = (lower[low_net][1] + upper[low_net][0]) // 2 // GRID * GRID

    # the jog, and the tracks of the second net kept clear of it
    half = STRAP // 2
    clear = half + rule("m2.2")
    via = clear + VIA2_M2_END + VIA2 // 2
    for level, tracks in ((0, upper), (1, lower)):
        low0, low1 = tracks[low_net]
        high0, high1 = tracks[high_net]
        if (level == 0) == (sign == 1):
            extent[(index, level, low_net)] = (low0, max(low1, centre + half))
            if high0 < centre + clear:
                raise GeometryError(f"{high_net} lands too near the crossing in channel {index}")
            extent[(index, level, high_net)] = (min(high0, centre + clear), high1)
        else:
            extent[(index, level, low_net)] = (min(low0, centre - half), low1)
            if high1 > centre - clear:
                raise GeometryError(f"{high_net} lands too near the crossing in channel {index}")
            extent[(index, level, high_net)] = (high0, max(high1, centre - clear))
    top = channel.y[0][1]
    bottom = channel.y[1][0]
    layout.add("m2", centre - half, bottom, centre + half, top)

    # the second net's bridge: up from its lower track, across the jog, down to its upper track
    ends = {}
    for level in (0, 1):
        y0, y1 = channel.y[level]
        cy = (y0 + y1) // 2 // GRID * GRID
        high_left = (level == 1) == (sign == 1)
        cx = centre - via if high_left else centre + via
        layout.add("via2", cx - VIA2 // 2, cy - VIA2 // 2, cx + VIA2 // 2, cy + VIA2 // 2)
        ends[level] = (cx, cy)
    (x_top, y_top), (x_bottom, y_bottom) = ends[0], ends[1]
    width = STRAP // 2
    layout.add("m3", x_bottom - width, y_bottom - width, x_bottom + width, y_top + width)
    layout.add("m3", min(x_top, x_bottom) - width, y_top - width, max(x_top, x_bottom) + width, y_top + width)


def clash(pieces):
    """Refuse metal 1 of two nets that comes closer than the spacing rule."""
    space = rule("m1.2")
    pieces = sorted(pieces, key=lambda item: item[1].x0)
    for i, (net, a) in enumerate(pieces):
        for other, b in pieces[i + 1:]:
            if b.x0 >= a.x1 + space:
                break
            if net != other and b.y0 < a.y1 + space and a.y0 < b.y1 + space:
                raise GeometryError(f"metal 1 of {net} and {other} meet at {a.box} and {b.box}")


def draw_island(layout, drawn, row, isle, x, y0, drawing, diff, contact):
    """Draw one island; returns each stripe's and stub's net, x range, end and direction."""
    p = pitch(row, drawing)
    y1 = y0 + row.width
    layout.add(diff, x, y0, x + span(row, isle, drawing), y1)
    drawn.islands.append((x, y0, x + span(row, isle, drawing), y1, isle))
    gates = len(isle.gates)
    gate_x = [x + end(drawing) + j * p for j in range(gates)]
    strip_x = [x + CONTACT_END + j * p for j in range(gates + 1)]
    up_bar = row.bar == "up"
    pc_gap = PC_GAP[row.kind]
    bar_gap = pc_gap - rule("licon.8")
    reaches = []

    # fingers: active ones reach the bar, dummies their pad on the other side
    for j, gx in enumerate(gate_x):
        dummy = j in (0, gates - 1)
        top, bottom = y1 + rule("poly.8"), y0 - rule("poly.8")
        if dummy and up_bar:
            bottom = y0 - pc_gap
        elif dummy:
            top = y1 + pc_gap
        elif up_bar:
            top = y1 + bar_gap
        else:
            bottom = y0 - bar_gap
        layout.add("poly", gx, bottom, gx + row.length, top)
        drawn.gates.append((gx, y0, gx + row.length, y1, isle.gates[j], dummy))

    # strips: contacts under local interconnect, metal 1 over the diffusion or at one end
    li = []
    for j, sx in enumerate(strip_x):
        net = isle.strips[j]
        up = net in row.up
        layout.add(contact, sx, y0 + CONTACT_END, sx + CUT, y1 - CONTACT_END)
        li.append([sx, y0 + CONTACT_END - LI_END, sx + CUT, y1 - CONTACT_END + LI_END])
        if net in drawing.li_only:
            m0 = y1 - CONTACT_END - CUT if up else y0 + CONTACT_END
            layout.add("mcon", sx, m0, sx + CUT, m0 + CUT)
            m1 = (m0 - M1_END, m0 + CUT + M1_END)
        else:
            layout.add("mcon", sx, y0 + CONTACT_END, sx + CUT, y1 - CONTACT_END)
            m1 = (y0, y1)
        cx = sx + CUT // 2
        layout.add("m1", cx - STRIPE // 2, m1[0], cx + STRIPE // 2, m1[1])
        reaches.append((net, cx - WIDE // 2, cx + WIDE // 2, m1[1] if up else m1[0], "up" if up else "down"))

    # dummy pads, tied to the outer strip by local interconnect
    for j, strip in ((0, 0), (gates - 1, gates)):
        centre = gate_x[j] + row.length // 2
        pc0 = y0 - pc_gap - CUT if up_bar else y1 + pc_gap
        half = CUT // 2 + rule("licon.8")
        layout.add("poly", centre - half, pc0 - PAD_END, centre + half, pc0 + CUT + PAD_END)
        layout.add("pc", centre - CUT // 2, pc0, centre + CUT // 2, pc0 + CUT)
        sx = strip_x[strip]
        layout.add("li", min(sx, centre - CUT // 2 - LI_END), pc0, max(sx + CUT, centre + CUT // 2 + LI_END), pc0 + CUT)
        if up_bar:
            li[strip][1] = pc0
        else:
            li[strip][3] = pc0 + CUT
    for box in li:
        layout.add("li", *box)

    # a bar over each run of active gates of one net, with stubs where the strips leave on the other side
    j = 1
    while j < gates - 1:
        net = isle.gates[j]
        k = j
        while k + 1 < gates - 1 and isle.gates[k + 1] == net:
            k += 1
        bx0, bx1 = gate_x[j], gate_x[k] + row.length
        b0 = y1 + bar_gap if up_bar else y0 - bar_gap - BAR
        layout.add("poly", bx0, b0, bx1, b0 + BAR)
        pc0 = b0 + rule("licon.8")
        layout.add("pc", bx0 + rule("licon.8a"), pc0, bx1 - rule("licon.8a"), pc0 + CUT)
        layout.add("li", bx0, pc0, bx1, pc0 + CUT)
        for s in range(j + 1, k + 1):
            if (isle.strips[s] in row.up) == up_bar:
                continue
            sx = strip_x[s]
            layout.add("mcon", sx, pc0, sx + CUT, pc0 + CUT)
            cx = sx + CUT // 2
            start = pc0 - M1_END if up_bar else pc0 + CUT + M1_END
            reaches.append((net, cx - WIDE // 2, cx + WIDE // 2, start, row.bar))
        j = k + 1
    return reaches
