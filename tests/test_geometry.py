import pytest

from fesmixcells.geometry import GeometryError, Layout, Rect
from fesmixcells.kit import KitError, kit_root
from fesmixcells.primitives import guard_ring, mos, ulpd
from fesmixcells.rules import GRID, rule


def test_every_rectangle_is_on_the_grid():
    for layout in (ulpd.layout(), guard_ring.ring_cell()):
        assert layout.rects
        for rect in layout.rects:
            assert all(v % GRID == 0 for v in rect.box), rect


def test_off_grid_coordinate_is_refused():
    with pytest.raises(GeometryError, match="grid"):
        Rect("m1", 0, 0, 143, 500)


@pytest.mark.parametrize("layer, name", [("m1", "m1.1"), ("poly", "poly.1a"), ("li", "li.1"), ("nwell", "nwell.1"), ("dnwell", "dnwell.2")])
def test_width_just_under_a_rule_is_refused(layer, name):
    least = rule(name)
    Rect(layer, 0, 0, least, 5000)
    with pytest.raises(GeometryError, match=name.replace(".", r"\.")):
        Rect(layer, 0, 0, least - GRID, 5000)


def test_finger_just_under_the_channel_rule_is_refused():
    mos.row("n", rule("difftap.2"), 150, 2)
    with pytest.raises(GeometryError, match=r"difftap\.2"):
        mos.row("n", rule("difftap.2") - GRID, 150, 2)


def test_unknown_layer_is_refused():
    with pytest.raises(GeometryError, match="unknown layer"):
        Layout("x").add("metal9", 0, 0, 1000, 1000)


@pytest.mark.parametrize("field, value", [
    ("nfet_width", -10000), ("pfet_width", 0), ("nfet_fingers", 0), ("pfet_fingers", -2),
    ("length", "0.15"), ("nfet_width", 10000.0), ("pfet_fingers", True),
])
def test_missing_or_garbled_parameter_is_refused(field, value):
    with pytest.raises(GeometryError, match=field):
        ulpd.Sizes(**{field: value})


def test_width_that_does_not_split_into_fingers_is_refused():
    with pytest.raises(GeometryError, match="fingers"):
        ulpd.Sizes(nfet_width=10005, nfet_fingers=4)


def test_unknown_device_kind_and_tap_are_refused():
    with pytest.raises(GeometryError, match="kind"):
        mos.row("x", 1000, 150, 1)
    with pytest.raises(GeometryError, match="tap"):
        guard_ring.ring(Layout("x"), "ndiff", 0, 0, 5000, 5000)


def test_label_off_metal_is_refused():
    layout = Layout("x")
    rect = layout.add("poly", 0, 0, 1000, 1000)
    with pytest.raises(GeometryError, match="metal"):
        layout.label("A", rect)


def test_wrong_kit_name_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")


def test_generated_device_is_written_as_a_placed_subcell():
    from fesmixcells import magic
    layout = Layout("probe")
    layout.generate("sky130_fd_pr__res_high_po_1p41", {"w": 1.41, "l": 1.225}, 1000, 2000, 90)
    script = magic.tcl(layout)
    assert "box 1.000um 2.000um 1.000um 2.000um" in script
    assert "magic::gencell_create sky130_fd_pr__res_high_po_1p41 sky130 {w 1.41 l 1.225} 90" in script


@pytest.mark.parametrize("generator, x, orientation", [
    ("nokit_res", 0, 0), ("sky130_fd_pr__cap_mim_m3_2", 3, 0), ("sky130_fd_pr__cap_mim_m3_2", 0, 45),
    ("sky130_fd_pr__cap_mim_m3_2", 1.5, 0)])
def test_unknown_generator_or_placement_is_refused(generator, x, orientation):
    with pytest.raises(GeometryError):
        Layout("probe").generate(generator, {"w": 2}, x, 0, orientation)


def test_garbled_generator_parameter_is_refused():
    with pytest.raises(GeometryError):
        Layout("probe").generate("sky130_fd_pr__cap_mim_m3_2", {"w": None}, 0, 0)
