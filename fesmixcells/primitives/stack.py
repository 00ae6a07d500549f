"""Rows of diffusion islands stacked with routing channels between them, inside one guard ring."""

from dataclasses import dataclass, field

from .. import wiring
from ..geometry import GeometryError, Layout, Rect, positive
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
# via1 cuts of one landing stand in a column at this pitch
VIA1_PITCH = rule("via.1a") + rule("via.2")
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
# metal 3 of 3 um or more keeps 0.4 um from other metal 3 (met3.3d), and so do plates and wide straps
WIDE_M3 = 3000
M3_SPACING = 400
# a plate stops short of its track's ends, so that plates of two nets on one level keep their spacing
PLATE_END = 200
# cuts as Magic writes them into a contact: border, size and space, in nm (squares-grid of sky130A.tech)
SQUARES = {"via1": (55, 150, 170), "via2": (40, 200, 200)}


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
    # nets whose tracks on this level run on to their straps; all of them unless given
    strapped: frozenset = None
    # metal 3 over every track, joined to it by via2 along its length
    plate: bool = False
    # via1 cuts of each landing, in a column across the track
    cuts: int = 1

    def __post_init__(self):
        positive("via1 cuts of a landing", self.cuts)
        if self.plate and self.width < VIA2 + 2 * VIA2_M3_SIDE:
            raise GeometryError(f"a plated track of {self.width} nm cannot hold a via2 array")


@dataclass(frozen=True)
class Crossing:
    """Two nets that swap between two adjacent levels of a channel.

    The low net changes level by a metal 2 jog of width `jog`, and the high net passes over it on a metal 3 bridge
    of width `bridge`. The jog stands at `centre`, or half-way between the low net's two tracks when none is given.
    """

    low: str
    high: str
    # the upper of the two levels; the lower is the next
    upper: int = 0
    centre: int = None
    jog: int = STRAP
    bridge: int = STRAP
    # metal 1 under the jog and under the low net's upper track where its plate stops short of the bridge, for a
    # jog that carries current
    under: bool = False

    def __post_init__(self):
        positive("upper level", self.upper, 0)
        for name, least in (("jog", rule("m2.1")), ("bridge", STRAP)):
            value = getattr(self, name)
            if value < least or value % (2 * GRID):
                raise GeometryError(f"a crossing's {name} of {value} nm is under {least} nm or not an even number of "
                                    "grid steps")
        if self.centre is not None and self.centre % GRID:
            raise GeometryError(f"a crossing's centre at {self.centre} nm is off the grid")


@dataclass
class Cell:
    name: str
    kind: str
    # rows from top to bottom, and one more channel than rows, from top to bottom
    rows: tuple
    channels: tuple
    # net: (side, index from the outside) or (side, index, width)
    straps: dict
    ring_net: str
    labels: dict = field(default_factory=dict)
    drawing: Drawing = Drawing()
    # channel index: (net that changes level on metal 2, net that crosses it on metal 3), or Crossings
    crossings: dict = field(default_factory=dict)
    # channel index: space from the diffusion of the row above to the first track, and from the last track to the
    # diffusion of the row below, where the channel holds none of the rows' poly beyond the dummy pads
    pads: dict = field(default_factory=dict)


@dataclass
class Drawn:
    """A drawn cell and where its parts lie, for the study and the tests."""

    layout: Layout
    tracks: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    islands: list = field(default_factory=list)
    ring: list = field(default_factory=list)
    # (channel, level, net): the plates over that track
    plates: dict = field(default_factory=dict)
    # (net, rectangle) of every stub, via, track, plate, strap and crossing beyond the strips
    wires: list = field(default_factory=list)
    # (net, stub, fingers whose current the strip carries): where each strip's stub leaves the diffusion
    feeds: list = field(default_factory=list)

    def add(self, net, layer, x0, y0, x1, y1):
        rect = self.layout.add(layer, x0, y0, x1, y1)
        self.wires.append((net, rect))
        return rect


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


def landing_height(cuts):
    """Height of a via1 landing of `cuts` cuts in a column, with its metal enclosure."""
    return VIA1 + (cuts - 1) * VIA1_PITCH


def crossings_of(cell):
    """Each channel's crossings as a list of Crossing."""
    found = {}
    for index, entry in cell.crossings.items():
        if isinstance(entry, Crossing):
            entry = [entry]
        elif len(entry) == 2 and all(isinstance(net, str) for net in entry):
            entry = [Crossing(*entry)]
        found[index] = list(entry)
    return found


def strap_places(cell, left, right):
    """The x range of every strap, beside the islands from `left` to `right`."""
    places = {}
    for side in ("left", "right"):
        chosen = {}
        for net, spec in cell.straps.items():
            if len(spec) not in (2, 3):
                raise GeometryError(f"the strap of {net} is {spec!r}, not (side, index) or (side, index, width)")
            where, index = spec[:2]
            width = spec[2] if len(spec) == 3 else STRAP
            if where not in ("left", "right"):
                raise GeometryError(f"strap side {where!r} is neither left nor right")
            positive("strap index", index, 0)
            positive("strap width", width, STRAP)
            if where != side:
                continue
            if index in chosen:
                raise GeometryError(f"two straps of {cell.name} share a place")
            chosen[index] = (net, width)
        # a missing index keeps the place of a plain strap
        offset = STRAP_CLEARANCE
        for index in range(max(chosen, default=-1) + 1):
            net, width = chosen.get(index, (None, STRAP))
            if net is not None:
                if side == "left":
                    places[net] = (left - offset - width, left - offset)
                else:
                    places[net] = (right + offset, right + offset + width)
            following = chosen.get(index + 1, (None, STRAP))[1]
            wide = max(width, following) >= WIDE_M3
            offset += width + (M3_SPACING if wide else STRAP_SPACING)
    return places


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
        if index in cell.pads:
            top_pad, bottom_pad = cell.pads[index]
        channel = Channel(levels, y - top_pad)
        channels.append(channel)
        y = channel.floor - bottom_pad
        if index < len(cell.rows):
            y -= cell.rows[index].width
            row_y.append(y)
    ring_top, ring_bottom = 0, y
    for index, channel in enumerate(channels):
        for level in range(1, len(channel.levels)):
            if channel.levels[level].plate and channel.levels[level - 1].plate \
                    and channel.levels[level].space < M3_SPACING:
                raise GeometryError(f"plated levels {level - 1} and {level} of channel {index} are under "
                                    f"{M3_SPACING} nm apart")

    # islands
    reaches = []
    for index, (row, y0) in enumerate(zip(cell.rows, row_y)):
        x = row.offset
        for isle in row.islands:
            for net, x0, x1, y_from, direction, fingers in draw_island(layout, drawn, row, isle, x, y0, drawing, diff,
                                                                        contact):
                reaches.append((net, x0, x1, y_from, index if direction == "up" else index + 1,
                                "below" if direction == "up" else "above", fingers))
            x += span(row, isle, drawing) + ISLAND_GAP

    # straps beside the islands
    left = min(box[0] for box in drawn.islands)
    right = max(box[2] for box in drawn.islands)
    strap_x = strap_places(cell, left, right)

    # where each stripe lands, and how far each track must run
    extent = {}
    landings = []
    last = len(channels) - 1
    for net, x0, x1, y_from, index, side, fingers in reaches:
        channel = channels[index]
        if net == cell.ring_net and index in (0, last) and not any(net in level.nets for level in channel.levels):
            landings.append((net, x0, x1, y_from, index, None, fingers))
            continue
        level = channel.level(net, side)
        landings.append((net, x0, x1, y_from, index, level, fingers))
        low, high = extent.get((index, level, net), (x0, x1))
        extent[(index, level, net)] = (min(low, x0 - VIA1_END), max(high, x1 + VIA1_END))
    for index, channel in enumerate(channels):
        for level, spec in enumerate(channel.levels):
            for net in spec.nets:
                key = (index, level, net)
                if net in strap_x and (spec.strapped is None or net in spec.strapped):
                    s0, s1 = strap_x[net]
                    low, high = extent.get(key, (s0, s1))
                    extent[key] = (min(low, s0 - VIA2_M2_END), max(high, s1 + VIA2_M2_END))
                elif key not in extent:
                    raise GeometryError(f"the track of {net} in channel {index} joins nothing")

    # before the crossings too, whose complaints would hide two nets that share a level's span
    apart(extent)
    bridges = []
    pieces = []
    for index, found in crossings_of(cell).items():
        if not 0 <= index < len(channels):
            raise GeometryError(f"a crossing in channel {index}, which {cell.name} does not have")
        for crossing in found:
            bridge, under = cross(drawn, channels[index], extent, index, crossing)
            bridges += bridge
            pieces += under

    # tracks on metal 2, none meeting another net on its level
    apart(extent)
    for (index, level, net), (x0, x1) in sorted(extent.items()):
        y0, y1 = channels[index].y[level]
        drawn.tracks.setdefault(net, []).append(drawn.add(net, "m2", x0, y0, x1, y1))

    # stripes and stubs on to their track, with a via1 there, or on to the ring
    for net, x0, x1, y_from, index, level, fingers in landings:
        if level is None:
            target = ring_top + RING_WIDTH // 2 if index == 0 else ring_bottom - RING_WIDTH // 2
            pieces.append((net, layout.add("m1", x0, min(y_from, target), x1, max(y_from, target))))
            continue
        t0, t1 = channels[index].y[level]
        height = landing_height(channels[index].levels[level].cuts)
        if height > t1 - t0:
            raise GeometryError(f"a landing of {channels[index].levels[level].cuts} via1 cuts is taller than the "
                                f"{t1 - t0} nm track of {net} in channel {index}")
        v0 = (t0 + t1 - height) // 2 // GRID * GRID
        if y_from < t0:
            y0, y1 = y_from, v0 + height + VIA1_END
        else:
            y0, y1 = v0 - VIA1_END, y_from
        stub = drawn.add(net, "m1", x0, y0, x1, y1)
        pieces.append((net, stub))
        drawn.add(net, "via1", x0, v0, x1, v0 + height)
        drawn.feeds.append((net, stub, y_from, fingers))
    clash(pieces)

    # plates on metal 3 over the tracks of plated levels, clear of other nets' bridges
    for (index, level, net), (x0, x1) in sorted(extent.items()):
        if not channels[index].levels[level].plate:
            continue
        y0, y1 = channels[index].y[level]
        for p0, p1 in clear_of(x0 + PLATE_END, x1 - PLATE_END, y0, y1, net, bridges):
            plate = drawn.add(net, "m3", p0, y0, p1, y1)
            drawn.add(net, "via2", p0 + VIA2_M3_SIDE, y0 + VIA2_M3_SIDE, p1 - VIA2_M3_SIDE, y1 - VIA2_M3_SIDE)
            drawn.plates.setdefault((index, level, net), []).append(plate)

    # straps on metal 3 with a via2 on every track of their net that carries no plate
    for net, (s0, s1) in strap_x.items():
        tracks = [r for r in drawn.tracks.get(net, []) if r.x0 <= s0 and r.x1 >= s1]
        if len(tracks) < 2:
            raise GeometryError(f"the strap of {net} meets {len(tracks)} track, so it joins nothing")
        top = max(r.y1 for r in tracks)
        bottom = min(r.y0 for r in tracks)
        plated = [r for plates in drawn.plates.values() for r in plates]
        cx = (s0 + s1) // 2 // GRID * GRID
        for track in tracks:
            if any(p.x0 < s1 and p.x1 > s0 and p.y0 == track.y0 and p.y1 == track.y1 for p in plated):
                continue
            cy = (track.y0 + track.y1) // 2 // GRID * GRID
            via = drawn.add(net, "via2", cx - VIA2 // 2, cy - VIA2 // 2, cx + VIA2 // 2, cy + VIA2 // 2)
            top = max(top, via.y1 + VIA2_M3_SIDE)
            bottom = min(bottom, via.y0 - VIA2_M3_SIDE)
        drawn.straps[net] = drawn.add(net, "m3", s0, bottom, s1, top)

    # the ring, and the n-well of a pfet cell
    box = layout.bbox()
    inner = (box[0] - MARGIN, ring_bottom, box[2] + MARGIN, ring_top)
    drawn.ring = ring(layout, tap, *inner)
    if kind == "p":
        grow = RING_WIDTH + rule("difftap.10")
        layout.add("nwell", inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)

    # labels in the cell's order, which Magic keeps as the order of the ports
    placed = {}
    mirrored = [net for net, where in cell.labels.items() if isinstance(where, tuple) and where[0] == "mirror"]
    for net in [net for net in cell.labels if net not in mirrored] + mirrored:
        where = cell.labels[net]
        if where == "ring":
            rect = drawn.ring[0]
        elif where == "strap":
            rect = drawn.straps[net]
        elif isinstance(where, tuple) and where[0] == "plate":
            _, index, level = where
            plates = drawn.plates.get((index, level, net))
            if not plates:
                raise GeometryError(f"no plate of {net} on level {level} of channel {index} to label")
            rect = max(plates, key=lambda r: r.width * r.height)
        elif isinstance(where, tuple) and where[0] == "mirror":
            # the image of another net's label about the centre of the islands, on this net's own metal
            other = placed.get(where[1])
            if other is None:
                raise GeometryError(f"{net} mirrors the label of {where[1]}, which has none")
            twice = left + right
            rect = Rect(other.layer, twice - other.x1, other.y0, twice - other.x0, other.y1)
            if not any(owner == net and r.layer == rect.layer and r.x0 <= rect.x0 and r.x1 >= rect.x1
                       and r.y0 <= rect.y0 and r.y1 >= rect.y1 for owner, r in drawn.wires):
                raise GeometryError(f"the mirror of {where[1]}'s label does not lie on metal of {net}")
        else:
            rect = drawn.tracks[net][where]
        placed[net] = rect
    for net in cell.labels:
        layout.label(net, placed[net])
    return drawn


def apart(extent):
    """Refuse tracks of two nets on one level that come closer than the metal 2 spacing."""
    placed = {}
    for (index, level, net), (x0, x1) in sorted(extent.items()):
        for other, (ox0, ox1) in placed.get((index, level), []):
            if x0 < ox1 + rule("m2.2") and ox0 < x1 + rule("m2.2"):
                raise GeometryError(f"tracks of {net} and {other} meet on level {level} of channel {index}")
        placed.setdefault((index, level), []).append((net, (x0, x1)))


def clear_of(x0, x1, y0, y1, net, others):
    """Pieces of the span x0 to x1 at heights y0 to y1 that keep the metal 3 spacing from other nets' metal 3."""
    pieces = [(x0, x1)]
    for other, rect in others:
        if other == net or rect.y0 >= y1 + M3_SPACING or rect.y1 <= y0 - M3_SPACING:
            continue
        cut0, cut1 = rect.x0 - M3_SPACING, rect.x1 + M3_SPACING
        pieces = [part for a, b in pieces for part in ((a, min(b, cut0)), (max(a, cut1), b))]
    return [(a, b) for a, b in pieces if b - a >= VIA2 + 2 * VIA2_M3_SIDE]


def cross(drawn, channel, extent, index, crossing):
    """Swap two nets between two adjacent levels of a channel at the crossing's centre.

    Each net runs on the upper level on one side and the lower level on the other. The low net changes level by
    a metal 2 jog, and the high net passes over the jog on metal 3. Returns the bridge's metal 3 and the metal 1
    under the jog, each as (net, rectangle).
    """
    low_net, high_net, u = crossing.low, crossing.high, crossing.upper
    if u + 1 >= len(channel.levels):
        raise GeometryError(f"a crossing needs two levels from level {u} of channel {index}, which has "
                            f"{len(channel.levels)}")
    for net in (low_net, high_net):
        if any(net not in channel.levels[level].nets for level in (u, u + 1)):
            raise GeometryError(f"a crossing needs {net} on both levels of its channel")
    for level in (u, u + 1):
        if channel.levels[level].width < VIA2:
            raise GeometryError(f"a crossing's via2 needs tracks of {VIA2} nm, not {channel.levels[level].width} nm")
    upper = {net: extent[(index, u, net)] for net in (low_net, high_net)}
    lower = {net: extent[(index, u + 1, net)] for net in (low_net, high_net)}
    if upper[low_net][1] < lower[low_net][0]:
        sign = 1
        centre = (upper[low_net][1] + lower[low_net][0]) // 2 // GRID * GRID
    else:
        sign = -1
        centre = (lower[low_net][1] + upper[low_net][0]) // 2 // GRID * GRID
    if crossing.centre is not None:
        centre = crossing.centre

    # the jog, and the tracks of the second net kept clear of it
    half = crossing.jog // 2
    clear = half + rule("m2.2")
    margin = (STRAP - VIA2) // 2
    via_width = crossing.bridge - 2 * margin
    via = clear + VIA2_M2_END + via_width // 2
    for level, tracks in ((u, upper), (u + 1, lower)):
        low0, low1 = tracks[low_net]
        high0, high1 = tracks[high_net]
        if (level == u) == (sign == 1):
            extent[(index, level, low_net)] = (low0, max(low1, centre + half))
            if high0 < centre + clear:
                raise GeometryError(f"{high_net} lands too near the crossing in channel {index}")
            extent[(index, level, high_net)] = (min(high0, centre + clear), high1)
        else:
            extent[(index, level, low_net)] = (min(low0, centre - half), low1)
            if high1 > centre - clear:
                raise GeometryError(f"{high_net} lands too near the crossing in channel {index}")
            extent[(index, level, high_net)] = (high0, max(high1, centre - clear))
    top = channel.y[u][1]
    bottom = channel.y[u + 1][0]
    drawn.add(low_net, "m2", centre - half, bottom, centre + half, top)

    # the second net's bridge: up from its lower track, across the jog, down to its upper track
    ends = {}
    for level in (u, u + 1):
        y0, y1 = channel.y[level]
        cy = (y0 + y1) // 2 // GRID * GRID
        height = VIA2 if y1 - y0 <= STRAP else y1 - y0 - 2 * margin
        high_left = (level == u + 1) == (sign == 1)
        cx = centre - via if high_left else centre + via
        # a plated track meets the bridge's metal 3 with its own via array
        if not channel.levels[level].plate:
            drawn.add(high_net, "via2", cx - via_width // 2, cy - height // 2, cx + via_width // 2,
                      cy + height // 2)
        ends[level] = (cx, cy, height)
    (x_top, y_top, h_top), (x_bottom, y_bottom, h_bottom) = ends[u], ends[u + 1]
    width = crossing.bridge // 2
    rise = drawn.add(high_net, "m3", x_bottom - width, y_bottom - h_bottom // 2 - margin, x_bottom + width,
                     y_top + h_top // 2 + margin)
    span_ = drawn.add(high_net, "m3", min(x_top, x_bottom) - width, y_top - h_top // 2 - margin,
                      max(x_top, x_bottom) + width, y_top + h_top // 2 + margin)
    bridge = [(high_net, rise), (high_net, span_)]
    if not crossing.under:
        return bridge, []

    # metal 1 doubles the jog, and the low net's upper track from where the bridge stops its plate; via1 joins it
    # to the jog below the upper track, clear of the landings there
    upper_y = channel.y[u]
    if sign == 1:
        reach = (span_.x0 - M3_SPACING - PLATE_END, centre + half)
    else:
        reach = (centre - half, span_.x1 + M3_SPACING + PLATE_END)
    under = [drawn.add(low_net, "m1", centre - half, bottom, centre + half, top),
             drawn.add(low_net, "m1", reach[0], upper_y[0], reach[1], upper_y[1])]
    drawn.add(low_net, "via1", centre - half + VIA1_END, bottom + VIA1_END, centre + half - VIA1_END,
              upper_y[0] - VIA1_END)
    return bridge, [(low_net, rect) for rect in under]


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
    """Draw one island; returns each stripe's and stub's net, x range, end, direction and the fingers it serves."""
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
        fingers = sum(1 for g in (j - 1, j) if 0 < g < gates - 1)
        reaches.append((net, cx - WIDE // 2, cx + WIDE // 2, m1[1] if up else m1[0], "up" if up else "down", fingers))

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
            reaches.append((net, cx - WIDE // 2, cx + WIDE // 2, start, row.bar, 0))
        j = k + 1
    return reaches


def cut_centres(via):
    """Centres of the cuts that Magic writes into a via rectangle, centred in it at the kit's pitch."""
    border, size, space = SQUARES[via.layer]
    pitch = size + space

    def along(a, b):
        count = (b - a - 2 * border + space) // pitch
        if count < 1:
            raise GeometryError(f"the {via.layer} at {via.box} holds no cut")
        first = a + (b - a - count * size - (count - 1) * space) / 2 + size / 2
        return [first + k * pitch for k in range(count)]

    return [(x, y) for x in along(via.x0, via.x1) for y in along(via.y0, via.y1)]


# layers below and above a via
VIA_METALS = {"via1": ("m1", "m2"), "via2": ("m2", "m3")}
# ohm between two pieces of one layer that overlap
JOIN = 1e-6


def resistance(drawn, net, whole=True):
    """Lumped resistance in ohm from the net's pin to its strips, counted from the drawn squares and cuts.

    Every stub, track, plate, strap and jog is a line along its longer side, cut into pieces at each via cut, feed
    and meeting with another piece of its layer, and each piece counts its squares at the kit's sheet value. Each
    via counts its cuts where Magic writes them, one cut in parallel with the next. A track that collects current
    from its stubs is so counted piece by piece, not as one lump. Every finger's current enters at the end of its
    strip's stub at the diffusion, and the figure is the fingers' mean rise over the net's current, which is also
    the wiring's loss over the current squared. The pin is held at one potential along the whole of the net's
    label, for a route that meets it along its length, or with `whole` false at the label's centre only.
    """
    conductors = [rect for owner, rect in drawn.wires if owner == net and rect.layer in wiring.SHEET]
    vias = [rect for owner, rect in drawn.wires if owner == net and rect.layer in VIA_METALS]
    feeds = [(stub, y_from, fingers) for owner, stub, y_from, fingers in drawn.feeds if owner == net and fingers]
    if not feeds:
        raise GeometryError(f"no strip of {net} carries a finger's current")
    nodes = {}
    edges = []

    def axis(rect):
        return 0 if rect.width >= rect.height else 1

    def node(i, point):
        key = (i, round(point[axis(conductors[i])], 3))
        return nodes.setdefault(key, len(nodes))

    def holding(layer, point):
        for i, rect in enumerate(conductors):
            if rect.layer == layer and rect.x0 <= point[0] <= rect.x1 and rect.y0 <= point[1] <= rect.y1:
                return i
        return None

    # pieces of one layer that overlap meet at the centre of their overlap
    for i, a in enumerate(conductors):
        for j in range(i + 1, len(conductors)):
            b = conductors[j]
            x0, y0, x1, y1 = max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1)
            if a.layer == b.layer and x0 <= x1 and y0 <= y1 and (x0 < x1 or y0 < y1):
                centre = ((x0 + x1) / 2, (y0 + y1) / 2)
                edges.append((node(i, centre), node(j, centre), JOIN))
    for via in vias:
        below, above = VIA_METALS[via.layer]
        for centre in cut_centres(via):
            lower, upper = holding(below, centre), holding(above, centre)
            if lower is None or upper is None:
                missing = below if lower is None else above
                raise GeometryError(f"a {via.layer} cut of {net} at {centre} has no {missing}")
            edges.append((node(lower, centre), node(upper, centre), wiring.cuts(via.layer, 1)))
    injected = []
    for stub, y_from, fingers in feeds:
        i = next((k for k, rect in enumerate(conductors) if rect is stub), None)
        if i is None:
            raise GeometryError(f"the stub of {net} at {stub.box} is not among its wiring")
        injected.append((node(i, ((stub.x0 + stub.x1) / 2, y_from)), fingers))
    pins = [label for label in drawn.layout.labels if label.net == net]
    if len(pins) != 1:
        raise GeometryError(f"{net} has {len(pins)} labels, so its pin is not one place")
    centre = ((pins[0].x0 + pins[0].x1) / 2, (pins[0].y0 + pins[0].y1) / 2)
    i = holding(pins[0].layer, centre)
    if i is None:
        raise GeometryError(f"the label of {net} lies on none of its wiring")
    pin = node(i, centre)
    if whole:
        rect = conductors[i]
        low, high = (max(pins[0].x0, rect.x0), min(pins[0].x1, rect.x1)) if axis(rect) == 0 else \
            (max(pins[0].y0, rect.y0), min(pins[0].y1, rect.y1))
        for end in (low, high):
            node(i, (end, end))
        held = {index for (k, position), index in nodes.items() if k == i and low <= position <= high}
    else:
        held = {pin}

    # each piece between two neighbouring points of a line
    for i, rect in enumerate(conductors):
        points = sorted((position, index) for (k, position), index in nodes.items() if k == i)
        across = rect.height if axis(rect) == 0 else rect.width
        for (p, a), (q, b) in zip(points, points[1:]):
            edges.append((a, b, wiring.strap(rect.layer, q - p, across) if q > p else JOIN))

    # the pin's part of the network, then its voltages for a current of 1 A shared by the fingers
    linked = {n: set() for n in range(len(nodes))}
    for a, b, _ in edges:
        linked[a].add(b)
        linked[b].add(a)
    reached, queue = set(held), list(held)
    while queue:
        for other in linked[queue.pop()] - reached:
            reached.add(other)
            queue.append(other)
    for (stub, _, _), (point, _) in zip(feeds, injected):
        if point not in reached:
            raise GeometryError(f"the strip of {net} at x = {(stub.x0 + stub.x1) / 2:.0f} nm has no path to its pin")
    # numpy only here, so that building the cells needs the standard library alone
    import numpy

    order = sorted(reached - held)
    place = {n: k for k, n in enumerate(order)}
    matrix = numpy.zeros((len(order), len(order)))
    for a, b, ohm in edges:
        for n, m in ((a, b), (b, a)):
            if n in place:
                matrix[place[n], place[n]] += 1 / ohm
                if m in place:
                    matrix[place[n], place[m]] -= 1 / ohm
    total = sum(fingers for _, fingers in injected)
    current = numpy.zeros(len(order))
    for point, fingers in injected:
        if point in place:
            current[place[point]] += fingers / total
    voltage = numpy.linalg.solve(matrix, current)
    return float(sum(fingers / total * voltage[place[point]] if point in place else 0.0
                     for point, fingers in injected))
