import os
import subprocess
import sys
from pathlib import Path

import pytest

from fesmixcells import magic
from fesmixcells.geometry import Layout
from fesmixcells.geometry_check import main
from fesmixcells.primitives import array, guard_ring
from tests.planted import ROOT, package_copy

# an island of three gates, dummy, active, dummy: strips and gates along x from the island's left edge
STRIPS = [(0, 300), (450, 750), (900, 1200), (1350, 1650)]
GATES = [(300, 450), (750, 900), (1200, 1350)]
WIDTH = 1000
PAD = (1100, 1400)
CUT = 170
# islands apart, and the ring's clearance around them
PITCH = (2250, 2000)
CLEARANCE = 500


def centre(span):
    return (span[0] + span[1]) // 2


def island(layout, x, y, dummy):
    """One island with its lower left corner at (x, y); a dummy has every strip and gate tied by li."""
    layout.add("ndiff", x, y, x + STRIPS[-1][1], y + WIDTH)
    for g0, g1 in GATES:
        c = x + centre((g0, g1))
        layout.add("poly", x + g0, y - 150, x + g1, y + PAD[0])
        layout.add("poly", c - 150, y + PAD[0], c + 150, y + PAD[1])
        layout.add("pc", c - CUT // 2, y + PAD[0] + 65, c + CUT // 2, y + PAD[1] - 65)
    for strip in STRIPS:
        c = x + centre(strip)
        layout.add("ndc", c - CUT // 2, y + 200, c + CUT // 2, y + WIDTH - 200)

    # li from the first strip's contact to the last's, and over the pads
    top = y + PAD[1] - 40
    if dummy:
        layout.add("li", x + 40, y + 175, x + 1610, top)
    else:
        layout.add("li", x + 40, y + 175, x + 710, top)
        layout.add("li", x + 735, y + PAD[0] + 40, x + 915, top)
        layout.add("li", x + 940, y + 175, x + 1610, top)


def grid(rows, columns, active=()):
    """A grid of islands in a closed ptap ring labelled VSS; the places (row, column) from the top left in active
    carry an active middle gate."""
    layout = Layout(f"grid_{rows}_{columns}")
    for row in range(rows):
        for column in range(columns):
            island(layout, column * PITCH[0], -row * PITCH[1], (row, column) not in active)
    x1 = (columns - 1) * PITCH[0] + STRIPS[-1][1]
    y0 = -(rows - 1) * PITCH[1]
    metal = guard_ring.ring(layout, "ptap", -CLEARANCE, y0 - CLEARANCE, x1 + CLEARANCE, PAD[1] + CLEARANCE)
    layout.label("VSS", metal[0])
    return layout


def write(layout, folder):
    magic.write(layout, folder)
    return Path(folder) / "gds" / f"{layout.name}.gds"


def check(gds, *extra):
    return subprocess.run([sys.executable, "-m", "fesmixcells.geometry_check", str(gds), "--cell", gds.stem, *extra],
                          cwd=ROOT, capture_output=True, text=True)


def outer(row, column, rows, columns, active):
    """The failure of one outer island of a drawn grid."""
    return (f"island at ({column * PITCH[0] / 1000:.3f}, {-row * PITCH[1] / 1000:.3f}) um, row {row + 1} from the "
            f"top and column {column + 1} from the left of the {rows} by {columns} island grid, is on its outer ring "
            f"but not a dummy unit: {active} of its 3 gates have their poly on another net than the diffusion "
            "beside them")


def test_array_as_built_passes_the_dummy_ring(tmp_path, capsys):
    gds = write(array.layout(), tmp_path)
    assert main([str(gds), "--cell", gds.stem, "--net", "VDD", "--devices", "--dummy-ring"]) == 0
    assert capsys.readouterr() == (f"device check PASS: {gds}\n", "")


def test_active_dummy_unit_fault_is_caught(tmp_path):
    copy = package_copy(tmp_path, ROOT / "tests" / "faults" / "array_dummy_unit_active.patch")
    code = ("from fesmixcells import magic\n"
            "from fesmixcells.primitives import array\n"
            f"magic.write(array.layout(), {str(tmp_path)!r})")
    subprocess.run([sys.executable, "-c", code], cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)},
                   check=True, capture_output=True)
    gds = tmp_path / "gds" / "unit_array.gds"

    # its islands still end in dummy fingers, so only the ring check sees the active unit
    assert check(gds, "--net", "VDD", "--devices").returncode == 0
    done = check(gds, "--net", "VDD", "--devices", "--dummy-ring")
    assert done.returncode == 1
    assert done.stdout == ""
    [line] = done.stderr.splitlines()
    assert line.startswith(f"device check FAIL: {gds}: island at (0.000, ")
    assert "row 3 from the top and column 1 from the left of the 11 by 9 island grid" in line
    assert "not a dummy unit: 4 of its 6 gates" in line


def test_grid_of_two_by_two_islands_is_refused(tmp_path, capsys):
    gds = write(grid(2, 2), tmp_path)
    assert main([str(gds), "--cell", gds.stem, "--net", "VSS", "--devices"]) == 0
    assert main([str(gds), "--cell", gds.stem, "--net", "VSS", "--devices", "--dummy-ring"]) == 1
    out, err = capsys.readouterr()
    assert out == f"device check PASS: {gds}\n"
    assert err.splitlines() == [f"device check FAIL: {gds}: the island grid is 2 by 2 (rows by columns), under 3 by "
                                "3, so it has no inner island for a ring of dummy units to surround"]


@pytest.mark.parametrize("row, column", [(0, 0), (1, 2), (2, 1)])
def test_grid_with_an_active_outer_island_fails(tmp_path, capsys, row, column):
    gds = write(grid(3, 3, active=[(row, column)]), tmp_path)
    assert main([str(gds), "--cell", gds.stem, "--net", "VSS", "--devices", "--dummy-ring"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.splitlines() == [f"device check FAIL: {gds}: {outer(row, column, 3, 3, 1)}"]


def test_grid_with_only_its_centre_active_passes(tmp_path, capsys):
    gds = write(grid(3, 3, active=[(1, 1)]), tmp_path)
    assert main([str(gds), "--cell", gds.stem, "--net", "VSS", "--devices", "--dummy-ring"]) == 0
    assert capsys.readouterr() == (f"device check PASS: {gds}\n", "")


def test_dummy_ring_without_devices_is_refused(tmp_path):
    done = check(tmp_path / "absent.gds", "--net", "VDD", "--dummy-ring")
    assert done.returncode in (1, 2)
    assert done.stdout == ""
    assert done.stderr.splitlines() == ["python -m fesmixcells.geometry_check: error: argument --dummy-ring: only a "
                                        "device check (--devices) has islands to ring"]


def test_missing_or_garbled_gds_fails_with_the_dummy_ring(tmp_path, capsys):
    absent = tmp_path / "absent.gds"
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    for gds in (absent, garbled):
        assert main([str(gds), "--cell", gds.stem, "--net", "VDD", "--devices", "--dummy-ring"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.splitlines() == [
        f"device check FAIL: {absent}: no GDS at {absent}",
        f"device check FAIL: {garbled}: {garbled} is not a readable GDS: it does not open with a GDS header record"]
