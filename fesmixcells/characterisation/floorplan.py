"""The mixer's area: each cell's area from signoff, their sum, and the bands of the floorplan estimated from the
cells' outlines."""

import argparse
import json
import sys
from pathlib import Path

# bands from the bottom up, each a list of (cell, instances) side by side; a cell of two instances in one band
# stands twice in that band's width
BANDS = (
    ("degeneration and RF replica", (("degeneration", 1), ("rf_replica", 1))),
    ("RF pair, coupling and gate bias", (("coupling", 1), ("pair", 1), ("gate_bias", 1))),
    ("quad", (("quad", 1),)),
    ("bleed", (("bleed", 1),)),
    ("loads", (("ulpd", 2),)),
    ("bias", (("mirror_nfet", 1), ("mirror_pfet", 1), ("lo_replica", 1), ("trim_nfet", 1), ("trim_pfet", 1),
              ("bias", 1), ("decoupling", 1))),
)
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
    for cell in {cell for _, cells in BANDS for cell, _ in cells}:
        value = figures.get(f"{cell}.area_um2")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise FloorplanError(f"{report} gives no area for {cell} ({value!r})")
        found[cell] = float(value)
    return found


def outline(gds, cell):
    """Width and height in um of a cell's GDS."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise FloorplanError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FloorplanError(f"{gds} is not a readable GDS: {' '.join(str(error).split())}") from None
    top = layout.cell(cell)
    if top is None or top.bbox().empty():
        raise FloorplanError(f"{gds} has no drawn cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


def bands(outlines):
    """Each band's width and height in um: its cells side by side with SPACE between them."""
    rows = []
    for name, cells in BANDS:
        placed = [outlines[cell] for cell, count in cells for _ in range(count)]
        width = sum(w for w, _ in placed) + SPACE * (len(placed) - 1)
        rows.append((name, width, max(h for _, h in placed)))
    return rows


def estimate(rows):
    """The floorplan's outline: the widest band, and the bands' heights with SPACE between them."""
    width = max(width for _, width, _ in rows)
    height = sum(height for _, _, height in rows) + SPACE * (len(rows) - 1)
    return width, height


def report_text(found, outlines):
    lines = ["| Cell | Instances | Width (um) | Height (um) | Area from signoff (um2) | Total (um2) |",
             "|---|---|---|---|---|---|"]
    counts = {}
    for _, cells in BANDS:
        for cell, count in cells:
            counts[cell] = counts.get(cell, 0) + count
    total = 0.0
    for cell, count in counts.items():
        width, height = outlines[cell]
        total += count * found[cell]
        lines.append(f"| {cell} | {count} | {width:.2f} | {height:.2f} | {found[cell]:.1f} | {count * found[cell]:.1f} |")
    lines.append(f"| sum | | | | | {total:.1f} |")
    rows = bands(outlines)
    lines += ["", "| Band, bottom to top | Width (um) | Height (um) |", "|---|---|---|"]
    lines += [f"| {name} | {width:.1f} | {height:.1f} |" for name, width, height in rows]
    width, height = estimate(rows)
    area = width * height
    lines += ["", f"estimate = {width:.1f} um by {height:.1f} um = {area:.0f} um2, "
              f"{area / GOAL_UM2:.2f} of the {GOAL_UM2:.0f} um2 goal and {area / LIMIT_UM2:.2f} of the "
              f"{LIMIT_UM2:.0f} um2 limit"]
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
