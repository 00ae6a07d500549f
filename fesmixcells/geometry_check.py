"""Checks of drawn geometry read back from GDS: guard rings, their port label, dummy ends of device islands, and
the ring of dummy units around an array."""

import argparse
import sys
from pathlib import Path

# sky130 GDS layer and datatype
GDS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "m1_label": (68, 5),
    "via": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
}

# the HEADER record that opens every GDS stream: length 6, record type 0, two-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"

# each cut joins the conductors below it to those above it; "sd" is diffusion outside the gates
CUTS = {
    "licon": (("sd", "tap", "poly"), ("li",)),
    "mcon": (("li",), ("m1",)),
    "via": (("m1",), ("m2",)),
    "via2": (("m2",), ("m3",)),
}


class CheckError(RuntimeError):
    pass


def one_line(text):
    return " ".join(str(text).split())


def load(path, cell=None):
    try:
        import klayout.db as db
    except ImportError as error:
        raise CheckError(f"the klayout module is missing, so no GDS can be read ({one_line(error)})") from None

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")

    # klayout reads OASIS, CIF and DXF as readily as GDS, so the stream's first record is checked first
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"{path} cannot be read: {one_line(error)}") from None
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a readable GDS: it does not open with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS: {one_line(error)}") from None

    if cell is None:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CheckError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} has no cell {cell}")
    return layout, top


def region(layout, top, name):
    import klayout.db as db

    index = layout.find_layer(*GDS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def loops(layout, top, name):
    """Merged polygons of a layer as (closed, polygon): closed when the polygon has exactly one hole."""
    return [(polygon.holes() == 1, polygon) for polygon in region(layout, top, name).each()]


def rectangular(loop):
    return loop.num_points_hull() == 4 and loop.num_points_hole(0) == 4


def hole(loop):
    """The region inside a closed loop."""
    import klayout.db as db

    return db.Region(db.Polygon(list(loop.each_point_hull()))) - db.Region(loop)


def ring_problems(layout, top, loop):
    """Problems of the metal and cuts over one closed loop of tap."""
    import klayout.db as db

    problems = []
    ring = db.Region(loop)
    for name in ("li", "m1"):
        over = [p.holes() == 1 for p in (region(layout, top, name) & ring).each()]
        if over != [True]:
            problems.append(f"{name} over the tap is not one closed loop")
    if not rectangular(loop):
        box = loop.bbox()
        return problems + [f"tap loop at ({um(layout, box.left)}, {um(layout, box.bottom)}) um is not a rectangle "
                           "with a rectangular hole, so its sides and their cuts cannot be checked"]

    outer = ring.bbox()
    inner = hole(loop).bbox()
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }
    for name in ("licon", "mcon"):
        cuts = region(layout, top, name) & ring
        for side, band in sides.items():
            if (cuts & db.Region(band)).is_empty():
                problems.append(f"no {name} cuts on the {side} side")
    return problems


def label_problems(layout, top, net):
    """The net's label on the metal 1 over the tap; only labels of the cell itself count, as Magic writes them."""
    import klayout.db as db

    if not net:
        return ["no net is named, so the ring's label cannot be checked"]
    index = layout.find_layer(*GDS["m1_label"])
    points = []
    if index is not None:
        points = [db.Point(s.text.x, s.text.y) for s in top.shapes(index).each()
                  if s.is_text() and s.text.string == net]
    if not points:
        return [f"no {net} label on metal 1"]

    metal = region(layout, top, "m1").interacting(region(layout, top, "tap"))
    if not any(polygon.inside(point) for polygon in metal.each() for point in points):
        return [f"the {net} label is not on the metal 1 over the tap"]
    return []


def ring_report(path, cell=None, net=None):
    """Problems of the guard ring in a ring-only cell; an empty list is a closed, contacted ring."""
    layout, top = load(path, cell)
    problems = []
    # the ring check stands in for the ring cell's lvs, which sees no device, so a device must not hide here
    gates = (region(layout, top, "diff") & region(layout, top, "poly")).merged()
    if not gates.is_empty():
        problems.append(f"{top.name} holds {gates.count()} transistor gate(s), so it is not a ring-only cell")
    tap = loops(layout, top, "tap")
    if len(tap) != 1:
        problems.append(f"tap diffusion is {len(tap)} pieces, not one loop")
    elif tap[0][1].holes() == 0:
        problems.append("tap diffusion is open")
    elif not tap[0][0]:
        problems.append(f"tap diffusion is one piece with {tap[0][1].holes()} holes, not one loop")
    else:
        problems += ring_problems(layout, top, tap[0][1])
    return problems + label_problems(layout, top, net)


class Nets:
    """Nets of the merged conductor polygons: a union-find joined wherever a cut overlaps a conductor."""

    def __init__(self, conductors, cuts):
        import klayout.db as db

        self.parent = []
        self.node = {}
        for name, shapes in conductors.items():
            for polygon in shapes.each():
                self.node[(name, polygon)] = self.new()
        for cut, (below, above) in CUTS.items():
            nodes = {polygon: self.new() for polygon in cuts[cut].each()}
            if not nodes:
                continue
            for name in below + above:
                for polygon in conductors[name].each():
                    mine = self.node[(name, polygon)]
                    for piece in cuts[cut].overlapping(db.Region(polygon)).each():
                        self.join(mine, nodes[piece])

    def new(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)

    def net(self, name, polygon):
        return self.root(self.node[(name, polygon)])


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def island_problems(layout, island, gates, sd, nets):
    """Each end of one island whose end gate does not have one net on both sides."""
    import klayout.db as db

    fingers = list(gates.interacting(db.Region(island)).each())
    box = island.bbox()
    place = f"island at ({um(layout, box.left)}, {um(layout, box.bottom)}) um"
    if not fingers:
        return [f"{place}: no gate over it, so it ends in no dummy finger"]
    centres = [f.bbox().center() for f in fingers]
    xs, ys = [c.x for c in centres], [c.y for c in centres]
    if max(xs) - min(xs) >= max(ys) - min(ys):
        fingers.sort(key=lambda f: f.bbox().center().x)
        ends = ("left", "right")
    else:
        fingers.sort(key=lambda f: f.bbox().center().y)
        ends = ("bottom", "top")
    problems = []
    for gate, end in ((fingers[0], ends[0]), (fingers[-1], ends[1])):
        pieces = list(sd.interacting(db.Region(gate)).each())
        found = {nets.net("sd", piece) for piece in pieces}
        if len(pieces) < 2:
            problems.append(f"{place}: {end} end is not a dummy finger (diffusion on one side of its gate only)")
        elif len(found) != 1:
            problems.append(f"{place}: {end} end is not a dummy finger (its sides are on {len(found)} nets)")
    return problems


def active(gate, sd, poly, nets):
    """Whether a gate is not a dummy: its poly and the diffusion on both of its sides are not all one net."""
    import klayout.db as db

    here = db.Region(gate)
    sides = list(sd.interacting(here).each())
    if len(sides) < 2:
        return True
    found = {nets.net("sd", piece) for piece in sides}
    found |= {nets.net("poly", piece) for piece in poly.interacting(here).each()}
    return len(found) != 1


def dummy_ring_problems(layout, diff, gates, sd, poly, nets):
    """Islands of the outermost rows and columns of the island grid with an active gate over them."""
    import klayout.db as db

    islands = list(diff.each())
    rows = sorted({island.bbox().bottom for island in islands}, reverse=True)
    columns = sorted({island.bbox().left for island in islands})
    if len(rows) < 3 or len(columns) < 3:
        return [f"the island grid is {len(rows)} by {len(columns)} (rows by columns), under 3 by 3, so it has no "
                "inner island for a ring of dummy units to surround"]

    problems = []
    size = f"{len(rows)} by {len(columns)}"
    for island in sorted(islands, key=lambda p: (-p.bbox().bottom, p.bbox().left)):
        box = island.bbox()
        row, column = rows.index(box.bottom), columns.index(box.left)
        if 0 < row < len(rows) - 1 and 0 < column < len(columns) - 1:
            continue
        fingers = list(gates.interacting(db.Region(island)).each())
        found = sum(active(gate, sd, poly, nets) for gate in fingers)
        if found:
            problems.append(f"island at ({um(layout, box.left)}, {um(layout, box.bottom)}) um, row {row + 1} from "
                            f"the top and column {column + 1} from the left of the {size} island grid, is on its "
                            f"outer ring but not a dummy unit: {found} of its {len(fingers)} gates have their poly "
                            "on another net than the diffusion beside them")
    return problems


def device_ring_problems(layout, top, gates):
    """Problems of the ring around a device group: the innermost closed tap loop holding every gate."""
    tap = loops(layout, top, "tap")
    around = [loop for closed, loop in tap if closed and (gates - hole(loop)).is_empty()]
    if not around:
        if not tap:
            return ["no closed tap ring around the devices (no tap at all)"]
        return [f"no closed tap ring around the devices (none of {len(tap)} tap polygon(s) is a closed loop "
                "holding every gate)"]
    around.sort(key=lambda loop: loop.area())
    problems = [ring_problems(layout, top, loop) for loop in around]
    if any(not found for found in problems):
        return []
    return problems[0]


def device_report(path, cell=None, net=None, dummy_ring=False):
    """Problems of a device group: island ends that are not dummy fingers, its ring, and its label; with
    dummy_ring, also islands of the grid's outer rows and columns that are not dummies throughout."""
    layout, top = load(path, cell)
    diff = region(layout, top, "diff")
    poly = region(layout, top, "poly")
    gates = (diff & poly).merged()
    if gates.is_empty():
        return [f"no transistor in {top.name}"] + label_problems(layout, top, net)
    sd = (diff - poly).merged()
    conductors = {"sd": sd}
    for name in ("tap", "poly", "li", "m1", "m2", "m3"):
        conductors[name] = region(layout, top, name)
    nets = Nets(conductors, {name: region(layout, top, name) for name in CUTS})
    problems = []
    # islands from the top left, row by row
    for island in sorted(diff.each(), key=lambda p: (-p.bbox().top, p.bbox().left)):
        problems += island_problems(layout, island, gates, sd, nets)
    if dummy_ring:
        problems += dummy_ring_problems(layout, diff, gates, sd, conductors["poly"], nets)
    problems += device_ring_problems(layout, top, gates)
    return problems + label_problems(layout, top, net)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # one line, like every other refusal of the check, in place of argparse's usage text
        self.exit(2, f"{self.prog}: error: {message}\n")


def net_name(text):
    if not text or any(c.isspace() for c in text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a net name")
    return text


def main(argv=None):
    parser = Parser(prog="python -m fesmixcells.geometry_check")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True,
                        help="the cell to check; a GDS that does not hold it fails, whatever else it holds")
    parser.add_argument("--net", required=True, type=net_name,
                        help="the net whose label must sit on the metal 1 over the tap")
    parser.add_argument("--devices", action="store_true",
                        help="the cell is a device group: require transistors, dummy ends and a ring around them")
    parser.add_argument("--dummy-ring", action="store_true",
                        help="with --devices: require the islands of the outermost rows and columns to be dummies")
    args = parser.parse_args(argv)
    if args.dummy_ring and not args.devices:
        parser.error("argument --dummy-ring: only a device check (--devices) has islands to ring")
    kind = "device check" if args.devices else "ring check"

    try:
        if args.devices:
            problems = device_report(args.gds, args.cell, args.net, args.dummy_ring)
        else:
            problems = ring_report(args.gds, args.cell, args.net)
    except CheckError as error:
        problems = [str(error)]
    except Exception as error:
        # a crash is a failure, never a pass
        problems = [f"the check crashed: {type(error).__name__}: {one_line(error)}"]

    if not problems:
        print(f"{kind} PASS: {args.gds}")
        return 0
    for problem in problems:
        print(f"{kind} FAIL: {args.gds}: {problem}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
