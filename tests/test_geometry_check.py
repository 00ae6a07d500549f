from pathlib import Path

import pytest

from fesmixcells import magic
from fesmixcells.geometry import Layout, Rect
from fesmixcells.geometry_check import CheckError, device_report, main
from fesmixcells.primitives import guard_ring, pair, stack

# two rows of two islands, each island one dummy, four active fingers and one dummy
SIZES = pair.Sizes(finger_width=1000, fingers=8)


def drawn():
    return stack.draw(pair.cell(SIZES))


def write(layout, folder):
    magic.write(layout, folder)
    return Path(folder) / "gds" / f"{layout.name}.gds"


def keep(layout, rects):
    return Layout(layout.name, list(rects), list(layout.labels))


def dummy(cell, island, end):
    """The dummy finger at the left or right end of a drawn island."""
    x0, y0, x1, _, _ = cell.islands[island]
    fingers = sorted(g for g in cell.gates if g[5] and g[1] == y0 and x0 <= g[0] and g[2] <= x1)
    return fingers[0 if end == "left" else -1]


def without_dummies(cell, ends):
    """The cell's layout without the poly fingers of the dummies at (island, end)."""
    gates = [dummy(cell, island, end) for island, end in ends]
    return keep(cell.layout, (r for r in cell.layout.rects if not any(
        r.layer == "poly" and (r.x0, r.x1) == (g[0], g[2]) and r.y0 <= g[1] and r.y1 >= g[3] for g in gates)))


def place(cell, island, end):
    x0, y0 = cell.islands[island][:2]
    return f"island at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um: {end} end is not a dummy finger"


def inner(cell):
    """The box inside the ring's metal 1 sides (bottom, top, left, right)."""
    bottom, top, left, right = cell.ring
    return left.x1, bottom.y1, right.x0, top.y0


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return write(drawn().layout, tmp_path_factory.mktemp("clean"))


def test_pair_as_drawn_passes(clean):
    assert device_report(clean, net="VSS") == []


@pytest.mark.parametrize("island, end", [(0, "left"), (-1, "right")])
def test_missing_dummy_at_one_island_end_is_named(tmp_path, island, end):
    cell = drawn()
    problems = device_report(write(without_dummies(cell, [(island, end)]), tmp_path), net="VSS")
    assert len(problems) == 1
    assert problems[0].startswith(place(cell, island, end))


def test_missing_dummies_on_first_and_last_island_are_both_named(tmp_path):
    cell = drawn()
    problems = device_report(write(without_dummies(cell, [(0, "right"), (-1, "left")]), tmp_path), net="VSS")
    assert len(problems) == 2
    assert problems[0].startswith(place(cell, 0, "right"))
    assert problems[1].startswith(place(cell, -1, "left"))


def test_island_without_gates_is_named(tmp_path):
    cell = drawn()
    x0, y0, x1, y1, _ = cell.islands[0]
    bare = keep(cell.layout, (r for r in cell.layout.rects
                              if not (r.layer == "poly" and r.x0 < x1 and x0 < r.x1 and r.y0 <= y0 and r.y1 >= y1)))
    problems = device_report(write(bare, tmp_path), net="VSS")
    place = f"island at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um"
    assert problems == [f"{place}: no gate over it, so it ends in no dummy finger"]


def test_ring_with_a_one_tap_gap_fails(tmp_path):
    cell = drawn()
    top = inner(cell)[3]
    centre = (inner(cell)[0] + inner(cell)[2]) // 20 * 10
    half = guard_ring.WIDTH // 2
    rects = []
    for r in cell.layout.rects:
        # the tap and its contact strip on the top side; li and metal 1 over them stay whole
        if r.layer in ("ptap", "psc") and r.y0 >= top:
            rects += [Rect(r.layer, r.x0, r.y0, centre - half, r.y1), Rect(r.layer, centre + half, r.y0, r.x1, r.y1)]
        else:
            rects.append(r)
    problems = device_report(write(keep(cell.layout, rects), tmp_path), net="VSS")
    assert any(p.startswith("no closed tap ring around the devices") for p in problems)


def test_cell_without_its_ring_fails(tmp_path):
    cell = drawn()
    x0, y0, x1, y1 = inner(cell)
    rects = [r for r in cell.layout.rects if x0 <= r.x0 and r.x1 <= x1 and y0 <= r.y0 and r.y1 <= y1]
    problems = device_report(write(keep(cell.layout, rects), tmp_path))
    assert [p for p in problems if p.startswith("no closed tap ring around the devices")]
    assert not [p for p in problems if "dummy" in p]


def test_devices_check_of_a_ring_only_cell_fails(tmp_path):
    problems = device_report(write(guard_ring.ring_cell(), tmp_path), net="VSS")
    assert problems == ["no transistor in ring_ptap"]


def test_absent_cell_fails(clean):
    with pytest.raises(CheckError, match="has no cell absent"):
        device_report(clean, cell="absent")


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no GDS"):
        device_report(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(CheckError, match="not a readable GDS"):
        device_report(garbled)


def test_command_passes_the_clean_pair(clean, capsys):
    assert main([str(clean), "--net", "VSS", "--devices"]) == 0
    assert capsys.readouterr().out == f"device check PASS: {clean}\n"


def test_command_fails_a_pair_without_a_dummy(tmp_path, capsys):
    gds = write(without_dummies(drawn(), [(0, "left")]), tmp_path)
    assert main([str(gds), "--net", "VSS", "--devices"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("  island at") and lines[-1] == f"device check FAIL: {gds}"


def test_command_fails_an_absent_cell_and_a_missing_file(clean, tmp_path, capsys):
    assert main([str(clean), "--devices", "--cell", "absent"]) == 1
    assert main([str(tmp_path / "absent.gds"), "--devices"]) == 1
    assert "PASS" not in capsys.readouterr().out


def test_command_never_passes_a_crash(clean, monkeypatch, capsys):
    def crash(*args):
        raise ValueError("planted crash")

    monkeypatch.setattr("fesmixcells.geometry_check.device_report", crash)
    assert main([str(clean), "--devices"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"device check FAIL: {clean}"
