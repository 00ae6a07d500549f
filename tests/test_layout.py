from pathlib import Path

import pytest

from fesmixcells import magic
from fesmixcells.geometry import Layout
from fesmixcells.geometry_check import ring_report
from fesmixcells.primitives import guard_ring, mos, ulpd
from tests.planted import package_copy

ROOT = Path(__file__).resolve().parents[1]


def gds_layers(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {(layout.get_info(i).layer, layout.get_info(i).datatype) for i in layout.layer_indexes()
            if not top.shapes(i).is_empty()}


def test_paint_order_puts_contacts_after_their_layers():
    layout = guard_ring.ring_cell()
    lines = magic.tcl(layout).splitlines()
    paints = [line.split()[1] for line in lines if line.startswith("paint ")]
    assert paints.index("psc") > max(i for i, p in enumerate(paints) if p == "li")
    assert paints.index("mcon") > max(i for i, p in enumerate(paints) if p == "m1")
    assert "label VSS c m1" in lines


def test_ring_is_closed(tmp_path):
    magic.write(guard_ring.ring_cell(), tmp_path)
    assert ring_report(tmp_path / "gds" / "ring_ptap.gds", net="VSS") == []


def test_ring_with_one_side_removed_is_open(tmp_path):
    whole = guard_ring.ring_cell()
    opened = Layout("ring_ptap")
    opened.rects = [r for r in whole.rects if r.x0 < 5000]
    opened.labels = whole.labels
    magic.write(opened, tmp_path)
    problems = ring_report(tmp_path / "gds" / "ring_ptap.gds", net="VSS")
    assert any("open" in p for p in problems)


def test_ring_without_its_label_fails(tmp_path):
    layout = guard_ring.ring_cell()
    layout.labels = []
    magic.write(layout, tmp_path)
    assert ring_report(tmp_path / "gds" / "ring_ptap.gds", net="VSS") == ["no VSS label on metal 1"]


def test_ulpd_has_deep_nwell_and_both_wells(tmp_path):
    magic.write(ulpd.layout(), tmp_path)
    layers = gds_layers(tmp_path / "gds" / "ulpd.gds")
    assert {(64, 18), (64, 20), (65, 20), (65, 44), (69, 20)} <= layers


def test_body_fault_patch_removes_the_deep_nwell(tmp_path):
    copy = package_copy(tmp_path, ROOT / "tests" / "faults" / "ulpd_body_substrate.patch")
    text = (copy / "fesmixcells" / "primitives" / "ulpd.py").read_text()
    assert '"dnwell"' not in text


@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_buses_land_a_via_over_any_number_of_fingers(fingers):
    row = mos.row("n", 7000, 150, fingers)
    # a 260 nm via1 with 85 nm of metal 1 on two opposite sides (via.5a)
    for bus in (row.source, row.drain):
        assert bus.x1 - bus.x0 >= 260 + 2 * 85


def test_ulpd_of_unequal_rows_joins_the_nfet_drain_bus():
    sizes = ulpd.Sizes(7000, 1, 16000, 4, 150)
    layout = ulpd.layout(sizes)
    vias = [r for r in layout.rects if r.layer == "via1"]
    nrow = mos.row("n", 7000, 150, 1, dummies=True)
    # the nfet's drain via sits on its bus, above the 7 um fingers
    assert any(v.y0 >= nrow.drain.y0 and v.y1 <= nrow.drain.y1 for v in vias)
