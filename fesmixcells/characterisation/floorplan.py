"""The mixer's area: each cell's area from signoff, their sum, and the bands of the floorplan estimated from the
cells' outlines."""

import argparse
import json
import sys
from pathlib import Path

from .. import geometry_check

# the plan's bands from the bottom up; each band holds columns side by side, and each column its cells stacked
PLAN = (
    ("degeneration and RF replica", (("degeneration",), ("rf_replica",))),
    ("RF pair, coupling and gate bias", (("coupling",), ("pair",), ("gate_bias",))),
    ("quad and bleed", (("quad", "bleed"),)),
    ("loads", (("ulpd",), ("ulpd",))),
    ("bias", (("trim_nfet", "mirror_nfet", "mirror_pfet", "trim_pfet"), ("lo_replica",), ("bias",))),
)
# the same cells with the bias banks beside the degeneration and the loads beside the quad and bleed
FOLDED = (
    ("degeneration, RF replica and bias", (("degeneration",), ("rf_replica",),
                                           ("trim_nfet", "mirror_nfet", "mirror_pfet", "trim_pfet"),
                                           ("lo_replica",), ("bias",))),
    ("RF pair, coupling and gate bias", (("coupling",), ("pair",), ("gate_bias",))),
    ("quad, bleed and loads", (("ulpd",), ("quad", "bleed"), ("ulpd",))),
)
ARRANGEMENTS = {"plan": PLAN, "folded": FOLDED}
# the decoupling capacitors lie on metal 4 and 5 over the bias banks, so they take no area of their own
OVER = {"decoupling": ("trim_nfet", "mirror_nfet", "mirror_pfet", "trim_pfet")}
BANDS = PLAN
# room between cells of a band and between bands for the routes, in um
SPACE = 5.0
GOAL_UM2 = 20000.0
LIMIT_UM2 = 30000.0


class FloorplanError(RuntimeError):
    pass


def areas(report):
    """Each cell's area in um2 from signoff's report.json."""
    try:
        figures = json.loads(Path(report).read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FloorplanError(f"{report} holds no figures of signoff: {error}") from None
    found = {}
    for cell in cells():
        value = figures.get(f"{cell}.area_um2")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise FloorplanError(f"{report} gives no area for {cell} ({value!r})")
        found[cell] = float(value)
    return found


def outline(gds, cell):
    """Width and height in um of a cell's GDS."""
    try:
        _, top = geometry_check.load(gds, cell)
    except geometry_check.CheckError as error:
        raise FloorplanError(str(error)) from None
    if top.bbox().empty():
        raise FloorplanError(f"{gds} has no drawn cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


def bands(outlines, arrangement=PLAN):
    """Each band's width and height in um: its columns side by side and each column's cells stacked, with SPACE
    between them."""
    rows = []
    for name, columns in arrangement:
        sizes = []
        for column in columns:
            placed = [outlines[cell] for cell in column]
            sizes.append((max(w for w, _ in placed), sum(h for _, h in placed) + SPACE * (len(placed) - 1)))
        width = sum(w for w, _ in sizes) + SPACE * (len(sizes) - 1)
        rows.append((name, width, max(h for _, h in sizes)))
    return rows


def covered(outlines):
    """Whether each cell laid over others fits inside the column that they make."""
    found = {}
    for cell, under in OVER.items():
        width = max(outlines[name][0] for name in under)
        height = sum(outlines[name][1] for name in under) + SPACE * (len(under) - 1)
        found[cell] = outlines[cell][0] <= width and outlines[cell][1] <= height
    return found


def estimate(rows):
    """The floorplan's outline: the widest band, and the bands' heights with SPACE between them."""
    width = max(width for _, width, _ in rows)
    height = sum(height for _, _, height in rows) + SPACE * (len(rows) - 1)
    return width, height


def cells():
    """Every cell of the floorplan with its count of instances."""
    counts = {}
    for _, columns in PLAN:
        for column in columns:
            for cell in column:
                counts[cell] = counts.get(cell, 0) + 1
    for cell in OVER:
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def report_text(found, outlines):
    lines = ["| Cell | Instances | Width (um) | Height (um) | Area from signoff (um2) | Total (um2) |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for cell, count in cells().items():
        width, height = outlines[cell]
        total += count * found[cell]
        lines.append(f"| {cell} | {count} | {width:.2f} | {height:.2f} | {found[cell]:.1f} | {count * found[cell]:.1f} |")
    lines.append(f"| sum | | | | | {total:.1f} |")
    for cell, fits in covered(outlines).items():
        under = ", ".join(OVER[cell])
        lines += ["", f"{cell} over {under}: {'fits' if fits else 'does not fit'}"]
    for name, arrangement in ARRANGEMENTS.items():
        rows = bands(outlines, arrangement)
        lines += ["", f"| Band of the {name} arrangement, bottom to top | Width (um) | Height (um) |", "|---|---|---|"]
        lines += [f"| {band} | {width:.1f} | {height:.1f} |" for band, width, height in rows]
        width, height = estimate(rows)
        area = width * height
        lines += ["", f"{name}: {width:.1f} um by {height:.1f} um = {area:.0f} um2, {area / GOAL_UM2:.2f} of the "
                  f"{GOAL_UM2:.0f} um2 goal and {area / LIMIT_UM2:.2f} of the {LIMIT_UM2:.0f} um2 limit"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fesmixcells.characterisation.floorplan")
    parser.add_argument("report", help="signoff's report.json of signoff/primitives.toml")
    parser.add_argument("gds", help="the folder of the cells' GDS")
    args = parser.parse_args(argv)
    try:
        found = areas(args.report)
        outlines = {cell: outline(Path(args.gds) / f"{cell}.gds", cell) for cell in found}
        print(report_text(found, outlines))
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
