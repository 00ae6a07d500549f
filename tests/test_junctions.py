import pytest

from fesmixcells import extraction, magic, sizes
from fesmixcells.geometry import GeometryError
from fesmixcells.mixer import pair_sizes
from fesmixcells.netlist import NetlistError, mosfet
from fesmixcells.primitives import diffusion, mos, pair


def extracted_row(folder, fingers):
    drawn = mos.row("n", 2500, 150, fingers, f"row{fingers}")
    drawn.layout.label("S", drawn.source)
    drawn.layout.label("D", drawn.drain)
    drawn.layout.label("G", drawn.gate)
    magic.write(drawn.layout, folder)
    return extraction.parse(magic.extract(folder / "gds" / f"row{fingers}.gds", f"row{fingers}", folder / "x").read_text())


@pytest.mark.parametrize("fingers", [3, 4])
def test_row_areas_against_magic(tmp_path, fingers):
    netlist = extracted_row(tmp_path, fingers)
    assert len(netlist.devices) == fingers
    found = extraction.junction_totals(netlist)
    drain_area, source_area, drain_perimeter, source_perimeter = mos.junctions(2500, fingers)
    assert drain_area == pytest.approx(found["D"][0], rel=0.01)
    assert source_area == pytest.approx(found["S"][0], rel=0.01)
    assert drain_perimeter == pytest.approx(found["D"][1], rel=0.01)
    assert source_perimeter == pytest.approx(found["S"][1], rel=0.01)


def test_row_areas_against_hand_values():
    # 2.5 um fingers: end strips 0.285 um, inner strips 0.28 um across
    assert mos.junctions(2500, 3) == pytest.approx((2.5 * (0.28 + 0.285), 2.5 * (0.285 + 0.28),
                                                    2 * (2.5 + 0.28) + 2 * (2.5 + 0.285),
                                                    2 * (2.5 + 0.285) + 2 * (2.5 + 0.28)))
    assert mos.junctions(2500, 4)[:2] == pytest.approx((2 * 2.5 * 0.28, 2.5 * (2 * 0.285 + 0.28)))


def test_pair_drain_area_against_magic(tmp_path):
    sizes_ = pair_sizes(sizes.read())
    magic.write(pair.layout(sizes_), tmp_path)
    netlist = extraction.parse(magic.extract(tmp_path / "gds" / "pair.gds", "pair", tmp_path / "x").read_text())
    # no dummy touches X, so Magic's shares of the active fingers are the whole drain
    found = extraction.junction_totals(netlist)
    written = next(d for d in pair.netlist(sizes_).devices if d.name == "M1")
    params = dict(written.params)
    assert float(params["ad"]) == pytest.approx(found["XP"][0], rel=0.01)
    assert float(params["pd"]) == pytest.approx(found["XP"][1], rel=0.01)


def test_shared_strip_split_between_devices():
    # A and B share the middle source strip; outer strips beside dummies go to the finger inside
    strips = ("S", "S", "DA", "S", "DB", "S", "S")
    gates = ("S", "GA", "GA", "GB", "GB", "S")
    found = diffusion.split(strips, gates, 1000, 300, 200)
    a = diffusion.terminals(found, "DA", "GA", "S")
    b = diffusion.terminals(found, "DB", "GB", "S")
    assert a[0] == pytest.approx(0.2) and b[0] == pytest.approx(0.2)
    assert a[1] == pytest.approx(0.3 + 0.2 + 0.1) and b[1] == pytest.approx(0.1 + 0.2 + 0.3)


def test_strip_without_active_finger_refused():
    with pytest.raises(GeometryError):
        diffusion.split(("S", "S", "S"), ("S", "S"), 1000, 300, 200)
    with pytest.raises(GeometryError):
        diffusion.split(("S", "D"), ("G", "G"), 1000, 300, 200)


def test_missing_or_ambiguous_device_refused():
    found = diffusion.split(("S", "D", "S"), ("G", "G"), 1000, 300, 200)
    with pytest.raises(GeometryError):
        diffusion.terminals(found, "D", "G", "X")
    # two gates between the same nets, and the netlist's gate is neither
    found = diffusion.split(("S", "D", "S"), ("G", "H"), 1000, 300, 200)
    assert diffusion.terminals(found, "D", "H", "S")[0] == pytest.approx(0.1)
    with pytest.raises(GeometryError):
        diffusion.terminals(found, "D", "K", "S")


def test_layout_gate_swap_leaves_the_netlist_to_lvs():
    # the drawing's gate differs from the netlist's, so the areas come from the fingers between the same nets
    found = diffusion.split(("S", "D", "S"), ("G", "G"), 1000, 300, 200)
    assert diffusion.terminals(found, "D", "H", "S") == diffusion.terminals(found, "D", "G", "S")


def test_bad_junctions_refused():
    with pytest.raises(NetlistError):
        mosfet("M1", "nfet", "D", "G", "S", "B", 1000, 150, 1, (1.0, 1.0, 1.0))
    with pytest.raises(NetlistError):
        mosfet("M1", "nfet", "D", "G", "S", "B", 1000, 150, 1, (1.0, -1.0, 1.0, 1.0))
