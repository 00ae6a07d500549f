"""Checks of drawn geometry read back from GDS: closed guard rings and their port label."""

import argparse
import sys
from pathlib import Path

# sky130 GDS layer and datatype
GDS = {
    "tap": (65, 44),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "m1_label": (68, 5),
}


class CheckError(RuntimeError):
    pass


def load(path, cell=None):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name one")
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


def ring_report(path, cell=None, net=None):
    """Problems of the guard ring in a ring-only cell; an empty list is a closed, contacted ring."""
    import klayout.db as db

    layout, top = load(path, cell)
    problems = []
    tap = loops(layout, top, "tap")
    if len(tap) != 1:
        problems.append(f"tap diffusion is {len(tap)} pieces, not one loop")
    elif not tap[0][0]:
        problems.append("tap diffusion is open")
    else:
        ring = db.Region(tap[0][1])
        for name in ("li", "m1"):
            over = [p.holes() == 1 for p in (region(layout, top, name) & ring).each()]
            if over != [True]:
                problems.append(f"{name} over the tap is not one closed loop")
        outer = ring.bbox()
        inner = (db.Region(outer) - ring).bbox()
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
    if net is not None:
        index = layout.find_layer(*GDS["m1_label"])
        texts = []
        if index is not None:
            texts = [s.text.string for s in top.shapes(index).each() if s.is_text()]
        if net not in texts:
            problems.append(f"no {net} label on metal 1")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fesmixcells.geometry_check")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--net")
    args = parser.parse_args(argv)
    try:
        problems = ring_report(args.gds, args.cell, args.net)
    except CheckError as error:
        print(f"ring check FAIL: {error}")
        return 1
    for problem in problems:
        print(f"  {problem}")
    print(f"ring check {'FAIL' if problems else 'PASS'}: {args.gds}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
