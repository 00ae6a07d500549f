"""The degeneration's arrangement read back from GDS: every resistor unit, and the labelled net of each of its heads."""

import sys
from dataclasses import dataclass

from .geometry_check import CheckError, Parser, load, one_line

SIDES = ("SP", "SN")
GROUND = "VSS"

# sky130 GDS layer and datatype of the conductors, from poly up
CONDUCTORS = {
    "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "m1": (68, 20), "m2": (69, 20), "m3": (70, 20),
    "m4": (71, 20), "m5": (72, 20),
}
# each cut with the conductors it joins
CUTS = {
    "licon": ((66, 44), ("tap", "heads"), ("li",)),
    "mcon": ((67, 44), ("li",), ("m1",)),
    "via1": ((68, 44), ("m1",), ("m2",)),
    "via2": ((69, 44), ("m2",), ("m3",)),
    "via3": ((70, 44), ("m3",), ("m4",)),
    "via4": ((71, 44), ("m4",), ("m5",)),
}
# the poly resistor marker over each unit's body
BODY = (66, 13)
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}


@dataclass(frozen=True)
class Unit:
    """A unit's body in um and the label of each head's net: "" for a net without one, and the names joined by
    commas for a net with several."""

    x: float
    y: float
    upper: str
    lower: str


def net_name(net):
    if net is None:
        return ""
    return ",".join(sorted(name for name in net.name.split(",") if name)) if net.name else ""


def read(path, cell=None):
    """The units, in rows from the bottom, each row from the left."""
    import klayout.db as db

    layout, top = load(path, cell)
    body_index = layout.find_layer(*BODY)
    poly_index = layout.find_layer(*CONDUCTORS["poly"])
    if body_index is None or poly_index is None:
        raise CheckError(f"{path} has no poly resistor bodies ({BODY[0]}/{BODY[1]})")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in CONDUCTORS.items():
        layers[name] = l2n.make_polygon_layer(layout.layer(number, datatype), name)
    bodies = l2n.make_polygon_layer(body_index, "bodies")
    # a unit's poly is one shape through both heads, so the heads are the poly outside the bodies
    heads = layers.pop("poly") - bodies
    l2n.register(heads, "heads")
    layers["heads"] = heads
    for layer in layers.values():
        l2n.connect(layer)
    for name, ((number, datatype), below, above) in CUTS.items():
        cut = l2n.make_polygon_layer(layout.layer(number, datatype), name)
        l2n.connect(cut)
        for conductor in below + above:
            l2n.connect(cut, layers[conductor])
    for name, (number, datatype) in LABELS.items():
        text = l2n.make_text_layer(layout.layer(number, datatype), f"{name}_labels")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    merged = db.Region(top.begin_shapes_rec(body_index)).merged()
    head_shapes = db.Region(top.begin_shapes_rec(poly_index)) - merged
    units = []
    for body in merged.each():
        box = body.bbox()
        found = {}
        for name, edge in (("upper", box.top), ("lower", box.bottom)):
            touching = [h.bbox() for h in head_shapes.interacting(db.Region(body)).each()
                        if (h.bbox().bottom == edge if name == "upper" else h.bbox().top == edge)]
            if len(touching) != 1:
                raise CheckError(f"the resistor body at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) "
                                 f"um has {len(touching)} heads at its {name} end, not one")
            found[name] = net_name(l2n.probe_net(heads, touching[0].center()))
        units.append(Unit(box.left * layout.dbu, box.bottom * layout.dbu, found["upper"], found["lower"]))
    if not units:
        raise CheckError(f"{path} has no poly resistor bodies ({BODY[0]}/{BODY[1]})")

    rows = {}
    for unit in units:
        rows.setdefault(unit.y, []).append(unit)
    return [sorted(rows[y], key=lambda unit: unit.x) for y in sorted(rows)]


def problems(rows):
    """Each row must end in a unit with both heads on VSS and hold, between them, units whose lower heads are on VSS
    and whose upper heads alternate between SP and SN; the two sides must have as many units."""
    found = []
    counts = dict.fromkeys(SIDES, 0)
    for number, row in enumerate(rows, start=1):
        where = f"row {number} from the bottom"
        if len(row) < 4:
            found.append(f"{where} holds {len(row)} units, too few for two dummies and both sides")
            continue
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if (unit.upper, unit.lower) != (GROUND, GROUND):
                found.append(f"{where}: the {end} end unit at {unit.x:.3f} um has its heads on "
                             f"{unit.upper or 'no named net'} and {unit.lower or 'no named net'}, not a dummy on VSS")
        inner = row[1:-1]
        for unit in inner:
            if unit.lower != GROUND:
                found.append(f"{where}: the unit at {unit.x:.3f} um has its lower head on "
                             f"{unit.lower or 'no named net'}, not VSS")
            if unit.upper not in SIDES:
                found.append(f"{where}: the unit at {unit.x:.3f} um has its upper head on "
                             f"{unit.upper or 'no named net'}, not SP or SN")
            else:
                counts[unit.upper] += 1
        for left, right in zip(inner, inner[1:]):
            if left.upper == right.upper and left.upper in SIDES:
                found.append(f"{where}: the units at {left.x:.3f} and {right.x:.3f} um are both on {left.upper}, "
                             "so the sides do not alternate")
    if counts["SP"] != counts["SN"]:
        found.append(f"SP has {counts['SP']} units and SN {counts['SN']}")
    return found


def report(path, cell=None):
    try:
        return problems(read(path, cell))
    except CheckError as error:
        return [str(error)]
    except Exception as error:
        # a crash is a failure, never a pass
        return [f"the check crashed: {type(error).__name__}: {one_line(error)}"]


def main(argv=None):
    parser = Parser(prog="python -m fesmixcells.degeneration_check")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="degeneration")
    args = parser.parse_args(argv)
    found = report(args.gds, args.cell)
    if not found:
        print(f"degeneration check PASS: {args.gds}")
        return 0
    for problem in found:
        print(f"degeneration check FAIL: {args.gds}: {problem}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
