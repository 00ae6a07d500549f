import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fesmixcells import magic
from fesmixcells.geometry import Layout, Rect
from fesmixcells.geometry_check import GDS, CheckError, device_report, main, ring_report
from fesmixcells.primitives import guard_ring, pair, stack
from tests.planted import package_copy

ROOT = Path(__file__).resolve().parents[1]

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


def box(x0, y0, x1, y1):
    import klayout.db as db

    return db.Box(x0, y0, x1, y1)


def astuple(rect):
    return rect.x0, rect.y0, rect.x1, rect.y1


def edited(source, target, edit):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.top_cell())
    layout.write(str(target))
    return target


def erase(layout, top, name, where):
    """Remove the shapes of a layer that lie inside a box."""
    shapes = top.shapes(layout.layer(*GDS[name]))
    for shape in [s for s in shapes.each() if s.bbox().inside(where)]:
        shapes.erase(shape)


def cut(layout, top, name, where):
    """Remove a box from a layer's merged shapes."""
    import klayout.db as db

    index = layout.layer(*GDS[name])
    left = db.Region(top.shapes(index)) - db.Region(where)
    top.shapes(index).clear()
    top.shapes(index).insert(left)


def add(layout, top, name, where):
    top.shapes(layout.layer(*GDS[name])).insert(where)


def command(args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "fesmixcells.geometry_check", *args],
                          cwd=cwd, capture_output=True, text=True)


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
    problems = device_report(write(keep(cell.layout, rects), tmp_path), net="VSS")
    assert [p for p in problems if p.startswith("no closed tap ring around the devices")]
    assert not [p for p in problems if "dummy" in p]


def test_devices_check_of_a_ring_only_cell_fails(tmp_path):
    problems = device_report(write(guard_ring.ring_cell(), tmp_path), net="VSS")
    assert problems == ["no transistor in ring_ptap"]


def test_absent_cell_fails(clean):
    with pytest.raises(CheckError, match="has no cell absent"):
        device_report(clean, cell="absent")


@pytest.mark.parametrize("report", [ring_report, device_report])
def test_missing_or_garbled_gds_fails(tmp_path, report):
    with pytest.raises(CheckError, match="no GDS"):
        report(tmp_path / "absent.gds", net="VSS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(CheckError, match="not a readable GDS"):
        report(garbled, net="VSS")


def test_command_passes_the_clean_pair(clean, capsys):
    assert main([str(clean), "--cell", "pair", "--net", "VSS", "--devices"]) == 0
    assert capsys.readouterr().out == f"device check PASS: {clean}\n"


def test_command_fails_a_pair_without_a_dummy(tmp_path, capsys):
    gds = write(without_dummies(drawn(), [(0, "left")]), tmp_path)
    assert main([str(gds), "--cell", "pair", "--net", "VSS", "--devices"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.splitlines() == [f"device check FAIL: {gds}: {place(drawn(), 0, 'left')} "
                                "(its sides are on 2 nets)"]


def test_command_fails_an_absent_cell_and_a_missing_file(clean, tmp_path, capsys):
    assert main([str(clean), "--net", "VSS", "--devices", "--cell", "absent"]) == 1
    assert main([str(tmp_path / "absent.gds"), "--cell", "pair", "--net", "VSS", "--devices"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.splitlines() == [f"device check FAIL: {clean}: {clean} has no cell absent",
                                f"device check FAIL: {tmp_path / 'absent.gds'}: no GDS at {tmp_path / 'absent.gds'}"]


def test_command_never_passes_a_crash(clean, monkeypatch, capsys):
    def crash(*args):
        raise ValueError("planted\ncrash")

    monkeypatch.setattr("fesmixcells.geometry_check.device_report", crash)
    assert main([str(clean), "--cell", "pair", "--net", "VSS", "--devices"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.splitlines() == [f"device check FAIL: {clean}: the check crashed: ValueError: planted crash"]


def test_check_without_klayout_fails(clean, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    with pytest.raises(CheckError, match="the klayout module is missing"):
        device_report(clean, net="VSS")
    assert main([str(clean), "--cell", "pair", "--net", "VSS", "--devices"]) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_pair_ring_fault_is_caught_on_the_command_line(tmp_path):
    copy = package_copy(tmp_path, ROOT / "tests" / "faults" / "pair_ring_removed.patch")
    code = ("from fesmixcells import magic\n"
            "from fesmixcells.primitives import pair, stack\n"
            f"magic.write(stack.draw(pair.cell(pair.{SIZES!r})).layout, 'build')")
    subprocess.run([sys.executable, "-c", code], cwd=copy, check=True, capture_output=True)

    # signoff reads both streams of the fault's command as one
    done = command(["build/gds/pair.gds", "--cell", "pair", "--net", "VSS", "--devices"], cwd=copy)
    assert done.returncode == 1
    assert "no closed tap ring around the devices" in done.stdout + done.stderr
    assert "Traceback" not in done.stderr


def test_pair_with_a_side_of_its_ring_uncut_fails(clean, tmp_path):
    left = drawn().ring[2]
    gds = edited(clean, tmp_path / "pair.gds", lambda layout, top: erase(layout, top, "mcon", box(*astuple(left))))
    assert device_report(gds, net="VSS") == ["no mcon cuts on the left side"]


def test_pair_label_must_be_on_metal_1(clean):
    # GP is labelled on its metal 2 track
    assert device_report(clean, net="GP") == ["no GP label on metal 1"]
    assert device_report(clean, net="VDD") == ["no VDD label on metal 1"]


# the ring-only cell, edited in klayout


def move_label(layout, top, x, y):
    import klayout.db as db

    shapes = top.shapes(layout.layer(*GDS["m1_label"]))
    texts = [s for s in shapes.each() if s.is_text()]
    assert [s.text.string for s in texts] == ["VSS"]
    texts[0].text = db.Text("VSS", x, y)


INNER = (0, 0, 5000, 5000)
# tap sides of the ring cell; the corners belong to the bottom and top sides
SIDES = dict(zip(("bottom", "top", "left", "right"), guard_ring.sides(*INNER, guard_ring.WIDTH)))
CENTRE = 2500
HALF = 100


def across(side):
    """A box across one side of the ring at its middle, a little wider than the side."""
    x0, y0, x1, y1 = SIDES[side]
    if side in ("bottom", "top"):
        return box(CENTRE - HALF, y0 - 10, CENTRE + HALF, y1 + 10)
    return box(x0 - 10, CENTRE - HALF, x1 + 10, CENTRE + HALF)


def notch(left):
    """A box into the right side of the ring from outside, which leaves `left` nm of the side."""
    x0, _, x1, _ = SIDES["right"]
    return box(x0 + left, CENTRE - HALF, x1 + 10, CENTRE + HALF)


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    magic.write(guard_ring.ring_cell(inner=INNER), folder)
    return folder / "gds" / "ring_ptap.gds"


def test_ring_as_drawn_passes(ring, capsys):
    assert ring_report(ring, net="VSS") == []
    assert main([str(ring), "--cell", "ring_ptap", "--net", "VSS"]) == 0
    assert capsys.readouterr() == (f"ring check PASS: {ring}\n", "")


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_ring_without_cuts_on_one_side_fails(ring, tmp_path, layer, side):
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: erase(layout, top, layer, box(*SIDES[side])))
    assert ring_report(gds, net="VSS") == [f"no {layer} cuts on the {side} side"]


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_ring_with_one_cut_left_on_a_side_passes(ring, tmp_path, layer):
    import klayout.db as db

    def edit(layout, top):
        # every cut of the left side but the middle one
        shapes = top.shapes(layout.layer(*GDS[layer]))
        side = [s for s in shapes.each() if s.bbox().inside(box(*SIDES["left"]))]
        side.sort(key=lambda s: s.bbox().center().y)
        for shape in side[:len(side) // 2] + side[len(side) // 2 + 1:]:
            shapes.erase(shape)

    gds = edited(ring, tmp_path / "ring.gds", edit)
    layout = db.Layout()
    layout.read(str(gds))
    left = db.Region(layout.top_cell().shapes(layout.layer(*GDS[layer]))) & db.Region(box(*SIDES["left"]))
    assert left.count() == 1
    assert ring_report(gds, net="VSS") == []


@pytest.mark.parametrize("side", ["bottom", "right"])
@pytest.mark.parametrize("layer", ["li", "m1"])
def test_ring_with_a_gap_in_its_metal_fails(ring, tmp_path, layer, side):
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: cut(layout, top, layer, across(side)))
    problems = ring_report(gds, net="VSS")
    assert problems[0] == f"{layer} over the tap is not one closed loop"
    # the label sits at the middle of the bottom side, where the gap in metal 1 takes it off the metal
    assert problems[1:] == (["the VSS label is not on the metal 1 over the tap"]
                            if (layer, side) == ("m1", "bottom") else [])


@pytest.mark.parametrize("layer", ["li", "m1"])
def test_ring_with_a_notch_short_of_a_gap_passes(ring, tmp_path, layer):
    # a notch that leaves the loop joined by one database unit; its width is for drc to judge
    metal = {"li": 60, "m1": 0}[layer]
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: cut(layout, top, layer, notch(metal + 1)))
    assert ring_report(gds, net="VSS") == []


def test_ring_with_its_metal_off_the_tap_fails(ring, tmp_path):
    # metal 1 whole, but beside the tap on the right side
    def edit(layout, top):
        cut(layout, top, "m1", box(*SIDES["right"]))
        x0, y0, x1, y1 = SIDES["right"]
        add(layout, top, "m1", box(x1, y0 - guard_ring.WIDTH, x1 + guard_ring.WIDTH, y1 + guard_ring.WIDTH))

    gds = edited(ring, tmp_path / "ring.gds", edit)
    assert ring_report(gds, net="VSS") == ["m1 over the tap is not one closed loop"]


def test_ring_with_a_gap_of_one_unit_in_its_tap_is_open(ring, tmp_path):
    gap = box(CENTRE, SIDES["top"][1] - 10, CENTRE + 1, SIDES["top"][3] + 10)
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: cut(layout, top, "tap", gap))
    assert ring_report(gds, net="VSS") == ["tap diffusion is open"]


def test_ring_without_one_tap_side_is_open(ring, tmp_path):
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: cut(layout, top, "tap", box(*SIDES["right"])))
    assert ring_report(gds, net="VSS") == ["tap diffusion is open"]


def test_ring_with_gaps_on_two_sides_is_two_pieces(ring, tmp_path):
    def edit(layout, top):
        cut(layout, top, "tap", across("left"))
        cut(layout, top, "tap", across("right"))

    gds = edited(ring, tmp_path / "ring.gds", edit)
    assert ring_report(gds, net="VSS") == ["tap diffusion is 2 pieces, not one loop"]


def test_ring_without_tap_fails(ring, tmp_path):
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: top.shapes(layout.layer(*GDS["tap"])).clear())
    assert ring_report(gds, net="VSS") == ["tap diffusion is 0 pieces, not one loop",
                                           "the VSS label is not on the metal 1 over the tap"]


def test_ring_with_a_stray_tap_fails(ring, tmp_path):
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: add(layout, top, "tap", box(2000, 2000, 2500, 2500)))
    assert ring_report(gds, net="VSS") == ["tap diffusion is 2 pieces, not one loop"]


def test_ring_with_a_tap_bar_across_fails(ring, tmp_path):
    bar = box(0, CENTRE - HALF, 5000, CENTRE + HALF)
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: add(layout, top, "tap", bar))
    assert ring_report(gds, net="VSS") == ["tap diffusion is one piece with 2 holes, not one loop"]


def test_ring_that_is_not_a_rectangle_fails(ring, tmp_path):
    x0, y0, x1, y1 = SIDES["right"]
    bump = box(x1, CENTRE - HALF, x1 + 500, CENTRE + HALF)
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: add(layout, top, "tap", bump))
    assert ring_report(gds, net="VSS") == [
        "tap loop at (-0.290, -0.290) um is not a rectangle with a rectangular hole, "
        "so its sides and their cuts cannot be checked"]


def test_gds_with_two_top_cells_needs_one_named(ring, tmp_path):
    def edit(layout, top):
        layout.create_cell("spare")

    gds = edited(ring, tmp_path / "ring.gds", edit)
    with pytest.raises(CheckError, match=r"has 2 top cells \(ring_ptap, spare\); name one with --cell$"):
        ring_report(gds, net="VSS")
    assert ring_report(gds, cell="ring_ptap", net="VSS") == []
    with pytest.raises(CheckError, match="has no cell absent$"):
        ring_report(gds, cell="absent", net="VSS")


def test_gds_without_cells_fails(tmp_path):
    import klayout.db as db

    gds = tmp_path / "empty.gds"
    db.Layout().write(str(gds))
    with pytest.raises(CheckError, match="holds no cell$"):
        ring_report(gds, net="VSS")


def test_layout_that_is_not_gds_fails(ring, tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(ring))
    oasis = tmp_path / "ring.oas"
    layout.write(str(oasis))
    gds = tmp_path / "ring.gds"
    shutil.copy(oasis, gds)
    with pytest.raises(CheckError, match="it does not open with a GDS header record$"):
        ring_report(gds, net="VSS")


@pytest.mark.parametrize("length", [0, 3, 4, -4])
def test_truncated_or_empty_gds_fails(ring, tmp_path, length):
    data = ring.read_bytes()
    gds = tmp_path / "ring.gds"
    gds.write_bytes(data[:length] if length >= 0 else data[:len(data) + length])
    with pytest.raises(CheckError, match="is not a readable GDS: "):
        ring_report(gds, net="VSS")


def test_ring_without_its_label_fails(ring, tmp_path):
    gds = edited(ring, tmp_path / "ring.gds",
                 lambda layout, top: top.shapes(layout.layer(*GDS["m1_label"])).clear())
    assert ring_report(gds, net="VSS") == ["no VSS label on metal 1"]


def test_ring_label_on_metal_2_fails(ring, tmp_path):
    def edit(layout, top):
        label = layout.layer(*GDS["m1_label"])
        top.shapes(layout.layer(69, 5)).insert(top.shapes(label))
        top.shapes(label).clear()

    gds = edited(ring, tmp_path / "ring.gds", edit)
    assert ring_report(gds, net="VSS") == ["no VSS label on metal 1"]


def test_ring_label_of_another_net_fails(ring):
    assert ring_report(ring, net="VDD") == ["no VDD label on metal 1"]
    assert ring_report(ring, net="vss") == ["no vss label on metal 1"]


def test_ring_without_a_net_fails(ring):
    assert ring_report(ring) == ["no net is named, so the ring's label cannot be checked"]
    assert ring_report(ring, net="") == ["no net is named, so the ring's label cannot be checked"]


@pytest.mark.parametrize("y, found", [(-guard_ring.WIDTH, True), (-guard_ring.WIDTH - 1, False), (CENTRE, False)])
def test_ring_label_must_sit_on_the_ring_metal(ring, tmp_path, y, found):
    gds = edited(ring, tmp_path / "ring.gds", lambda layout, top: move_label(layout, top, CENTRE, y))
    assert ring_report(gds, net="VSS") == ([] if found else ["the VSS label is not on the metal 1 over the tap"])


# refusals on the command line


def test_command_without_net_fails(ring):
    for args in ([str(ring), "--cell", "ring_ptap"], [str(ring), "--cell", "ring_ptap", "--devices"]):
        done = command(args)
        assert done.returncode != 0
        assert done.stdout == ""
        assert done.stderr.splitlines() == [
            "python -m fesmixcells.geometry_check: error: the following arguments are required: --net"]


@pytest.mark.parametrize("net", ["", "V SS"])
def test_command_with_a_garbled_net_fails(ring, net):
    done = command([str(ring), "--cell", "ring_ptap", "--net", net])
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.splitlines() == [
        f"python -m fesmixcells.geometry_check: error: argument --net: {net!r} is not a net name"]


def refusal(case, cell, folder):
    """A GDS, extra arguments and the one line that the check must print for it."""
    import klayout.db as db

    if case == "missing file":
        gds = folder / "absent.gds"
        return gds, [], f"no GDS at {gds}"
    if case == "not gds":
        gds = folder / "text.gds"
        gds.write_text("not a layout\n")
        return gds, [], f"{gds} is not a readable GDS: it does not open with a GDS header record"
    if case == "truncated gds":
        gds = folder / "short.gds"
        gds.write_bytes(cell.read_bytes()[:100])
        layout = db.Layout()
        with pytest.raises(RuntimeError) as error:
            layout.read(str(gds))
        return gds, [], f"{gds} is not a readable GDS: {' '.join(str(error.value).split())}"
    if case == "two top cells":
        gds = edited(cell, folder / "two.gds", lambda layout, top: layout.create_cell("spare"))
        return gds, [], f"{gds} has 2 top cells ({cell.stem}, spare); name one with --cell"
    if case == "absent cell":
        return cell, ["--cell", "absent"], f"{cell} has no cell absent"
    if case == "missing label":
        return cell, ["--net", "VDD"], "no VDD label on metal 1"
    raise ValueError(case)


CASES = ["missing file", "not gds", "truncated gds", "absent cell", "missing label"]


@pytest.mark.parametrize("devices", [False, True])
@pytest.mark.parametrize("case", CASES)
def test_command_refusal_is_one_line(ring, clean, tmp_path, case, devices):
    gds, extra, message = refusal(case, clean if devices else ring, tmp_path)
    net = [] if "--net" in extra else ["--net", "VSS"]
    named = [] if "--cell" in extra else ["--cell", "pair" if devices else "ring_ptap"]
    done = command([str(gds), *named, *net, *extra] + (["--devices"] if devices else []))
    kind = "device check" if devices else "ring check"
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.splitlines() == [f"{kind} FAIL: {gds}: {message}"]


def test_command_without_a_cell_fails(ring):
    done = command([str(ring), "--net", "VSS"])
    assert done.returncode != 0
    assert done.stderr.splitlines() == [
        "python -m fesmixcells.geometry_check: error: the following arguments are required: --cell"]


def test_file_of_another_cell_fails(clean, capsys):
    assert main([str(clean), "--cell", "quad", "--net", "VSS", "--devices"]) == 1
    assert capsys.readouterr().err.splitlines() == [f"device check FAIL: {clean}: {clean} has no cell quad"]


def test_ring_check_refuses_a_cell_with_a_gate(clean, ring):
    assert ring_report(ring, net="VSS") == []
    problems = ring_report(clean, net="VSS")
    assert re.fullmatch(r"pair holds \d+ transistor gate\(s\), so it is not a ring-only cell", problems[0])


@pytest.mark.parametrize("report", [ring_report, device_report])
def test_two_top_cells_without_a_named_cell_are_refused(ring, tmp_path, report):
    gds, _, message = refusal("two top cells", ring, tmp_path)
    with pytest.raises(CheckError) as error:
        report(gds, net="VSS")
    assert str(error.value) == message
