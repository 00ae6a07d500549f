import subprocess
import sys
from pathlib import Path

import pytest

from fesmixcells import mixer, sizes
from fesmixcells.geometry import GeometryError
from fesmixcells.kit import KitError, magicrc
from fesmixcells.primitives import bleed, pair, quad, stack
from fesmixcells.rules import GRID, rule
from tests.planted import package_copy

ROOT = Path(__file__).resolve().parents[1]


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def gates_of(drawn, net):
    return [((g[0] + g[2]) / 2, (g[1] + g[3]) / 2) for g in drawn.gates if g[4] == net and not g[5]]


def fingers_by_strip(drawn):
    """Centres of the active fingers beside each strip net."""
    found = {}
    gates = iter(drawn.gates)
    for *_, isle in drawn.islands:
        for j in range(len(isle.gates)):
            x0, y0, x1, y1, _, dummy = next(gates)
            if not dummy:
                for strip in (isle.strips[j], isle.strips[j + 1]):
                    found.setdefault(strip, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    return found


@pytest.mark.parametrize("module, field, refused, drawn", [
    (pair, "fingers", 54, 56), (quad, "fingers", 5, 4), (bleed, "fingers", 36, 40),
])
def test_fingers_that_do_not_divide_into_the_pattern_are_refused(module, field, refused, drawn):
    module.cell(module.Sizes(**{field: drawn}))
    with pytest.raises(GeometryError, match="fingers"):
        module.Sizes(**{field: refused})


@pytest.mark.parametrize("module", [pair, quad])
def test_finger_width_just_under_the_rule_is_refused(module):
    stack.draw(module.cell(module.Sizes(finger_width=rule("difftap.2"))))
    with pytest.raises(GeometryError, match=r"difftap\.2"):
        stack.draw(module.cell(module.Sizes(finger_width=rule("difftap.2") - GRID)))


def test_length_just_under_the_rule_is_refused():
    stack.draw(quad.cell(quad.Sizes(length=rule("poly.1a"))))
    with pytest.raises(GeometryError, match=r"poly\.1a"):
        stack.draw(quad.cell(quad.Sizes(length=rule("poly.1a") - GRID)))


def test_contact_gap_just_under_the_rule_is_refused():
    stack.Drawing(gap=rule("licon.11"))
    with pytest.raises(GeometryError, match="gap"):
        stack.Drawing(gap=rule("licon.11") - GRID)


def test_wrong_kit_name_is_refused_for_the_magic_start_up_file():
    with pytest.raises(KitError, match="nokit"):
        magicrc("nokit")


@pytest.mark.parametrize("order, refused, drawn", [("ABBA", 6, 8), ("ABAB", 3, 4)])
def test_pairs_that_do_not_divide_into_the_order_are_refused(order, refused, drawn):
    stack.interdigitated("S", ("DA", "DB"), ("GA", "GB"), drawn, order)
    with pytest.raises(GeometryError, match="order"):
        stack.interdigitated("S", ("DA", "DB"), ("GA", "GB"), refused, order)


def test_unknown_finger_order_is_refused():
    with pytest.raises(GeometryError, match="AABB"):
        stack.interdigitated("S", ("DA", "DB"), ("GA", "GB"), 4, "AABB")


@pytest.mark.parametrize("order, drains", [("ABBA", "ABBA"), ("ABAB", "ABAB")])
def test_shared_source_puts_each_pair_of_fingers_on_its_drain(order, drains):
    isle = stack.interdigitated("S", ("DA", "DB"), ("GA", "GB"), 4, order)
    assert isle.strips[2::2][:4] == tuple(f"D{device}" for device in drains)
    assert set(isle.strips[1::2]) == {"S"}
    assert isle.gates[1:-1] == tuple(f"G{device}" for device in drains for _ in range(2))


def test_island_without_shorted_dummies_is_refused():
    with pytest.raises(GeometryError, match="dummy"):
        stack.Island(("S", "D", "S", "D"), ("S", "G", "S"))


def test_drains_of_both_rows_meeting_in_one_column_are_refused():
    # the pair's lower row without its shift puts XP and XN stripes on top of each other
    cell = pair.cell()
    bottom = cell.rows[1]
    cell.rows = (cell.rows[0], stack.Row(bottom.kind, bottom.width, bottom.length, bottom.islands, bottom.up,
                                         bottom.bar))
    cell.channels = (cell.channels[0], (stack.Level(("XP",)), stack.Level(("XN",))), cell.channels[2])
    cell.crossings = {}
    with pytest.raises(GeometryError, match="metal 1 of X[PN] and X[PN] meet"):
        stack.draw(cell)


def test_tracks_of_two_nets_on_one_level_are_refused():
    cell = quad.cell()
    cell.channels = cell.channels[:2] + ((stack.Level(("LON", "LOP")), stack.Level(("IFN",))),)
    with pytest.raises(GeometryError, match="tracks of LO[NP] and LO[NP] meet"):
        stack.draw(cell)


@pytest.mark.parametrize("module", [pair, quad, bleed])
def test_every_rectangle_is_on_the_grid(module):
    layout = module.layout()
    for rect in layout.rects:
        assert all(v % GRID == 0 for v in rect.box), rect


def test_netlists_are_the_mixer_cells():
    table = sizes.read()
    for module, writer, read in ((pair, mixer.pair, mixer.pair_sizes), (quad, mixer.quad, mixer.quad_sizes),
                                 (bleed, mixer.bleed, mixer.bleed_sizes)):
        own = module.netlist(read(table)).spice().splitlines()
        used = writer(table).spice().splitlines()
        assert own[1:-1] == used[1:-1]
        assert own[0].split()[2:] == used[0].split()[2:]


def test_table_sizes_reach_the_netlists():
    table = sizes.read()
    text = pair.netlist(mixer.pair_sizes(table)).spice()
    width = table["pair"]["finger_width_um"] * table["pair"]["fingers"]
    assert f"L={table['pair']['length_um']:g} W={width:g} nf={table['pair']['fingers']}" in text
    text = bleed.netlist(mixer.bleed_sizes(table)).spice()
    assert "XMPC XP VBC CP VDD" in text and "XMN CN VBB VDD VDD" in text


def test_each_lo_phase_has_a_common_centroid():
    drawn = stack.draw(quad.cell())
    lop, lon = centroid(gates_of(drawn, "LOP")), centroid(gates_of(drawn, "LON"))
    assert lop == pytest.approx(lon)
    assert len(gates_of(drawn, "LOP")) == len(gates_of(drawn, "LON")) == 2 * quad.Sizes().fingers


def test_pair_devices_share_a_centroid():
    drawn = stack.draw(pair.cell())
    assert centroid(gates_of(drawn, "GP")) == pytest.approx(centroid(gates_of(drawn, "GN")))


def test_bleed_sides_share_a_centroid():
    found = fingers_by_strip(stack.draw(bleed.cell()))
    assert len(found["CP"]) == len(found["CN"]) == 2 * bleed.Sizes().fingers
    assert centroid(found["CP"]) == pytest.approx(centroid(found["CN"]))
    assert centroid(found["XP"]) == pytest.approx(centroid(found["XN"]))


def patched(tmp_path, name):
    return package_copy(tmp_path, ROOT / "tests" / "faults" / f"{name}.patch")


def run(copy, code):
    result = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, check=True)
    return result.stdout.split()


def test_gate_swap_patch_gives_the_lower_row_the_upper_row_gates(tmp_path):
    copy = patched(tmp_path, "lo_gate_swap")
    code = ("from fesmixcells.primitives import quad, stack\n"
            "drawn = stack.draw(quad.cell())\n"
            "print(' '.join(isle.gates[1] + ':' + isle.strips[2] for *_, isle in drawn.islands))")
    assert run(copy, code) == ["LOP:XP", "LOP:XP"]
    assert [isle.gates[1] for *_, isle in stack.draw(quad.cell()).islands] == ["LOP", "LON"]


def test_ring_patch_leaves_the_pair_without_tap_and_the_quad_with_it(tmp_path):
    copy = patched(tmp_path, "pair_ring_removed")
    code = ("from fesmixcells.primitives import pair, quad\n"
            "taps = [sum(r.layer == 'ptap' for r in m.layout().rects) for m in (pair, quad)]\n"
            "print(*taps)")
    assert run(copy, code) == ["0", "4"]
