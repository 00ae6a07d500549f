import math
import os
import subprocess
import sys

import pytest

from fesmixcells import degeneration_check, magic, mixer, sizes
from fesmixcells.build import build
from fesmixcells.characterisation import degeneration as characterisation
from fesmixcells.geometry import GeometryError
from fesmixcells.kit import KitError
from fesmixcells.primitives import degeneration
from fesmixcells.sizing import mixer as sizing
from tests.planted import ROOT, package_copy

SIZES = degeneration.Sizes()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("degeneration")
    build(["degeneration"], folder)
    return folder


@pytest.fixture(scope="module")
def shapes(built):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(built / "gds" / "degeneration.gds"))
    top = layout.top_cell()
    return lambda number, datatype: db.Region(top.begin_shapes_rec(layout.find_layer(number, datatype))).merged()


# refusals

@pytest.mark.parametrize("units, rows", [(56, 8), (64, 8), (56, 7), (56, 14)])
def test_unit_counts_that_fill_even_rows_are_taken(units, rows):
    assert degeneration.Sizes(units=units, rows=rows).columns == 2 * units // rows + 2


@pytest.mark.parametrize("units, rows", [(57, 8), (60, 8), (56, 5), (56, 16), (0, 8), (56, 0)])
def test_unit_counts_that_the_rows_cannot_hold_are_refused(units, rows):
    with pytest.raises(GeometryError):
        degeneration.Sizes(units=units, rows=rows)


def test_least_length_is_the_generators():
    assert degeneration.generator_defaults()["lmin"] == 500
    assert degeneration.Sizes(length=500).length == 500
    with pytest.raises(GeometryError, match="under the generator's least 500 nm"):
        degeneration.Sizes(length=495)


@pytest.mark.parametrize("length", [1227, 1225.0, "1225", None])
def test_length_off_the_grid_or_not_an_integer_is_refused(length):
    with pytest.raises(GeometryError):
        degeneration.Sizes(length=length)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        degeneration.Sizes(kit="nokit")


# schematic

def test_mixer_degeneration_is_the_primitives_netlist_at_the_table():
    table = sizes.read()
    cell = mixer.degeneration(table)
    assert cell.spice() == degeneration.netlist(mixer.degeneration_sizes(table), name="mixer_degeneration").spice()
    assert cell.ports == ("SP", "SN", "VSS")
    nets = [device.nodes[0] for device in cell.devices]
    assert nets.count("SP") == nets.count("SN") == table["degeneration"]["units"] == 56
    assert {device.nodes[1:] for device in cell.devices} == {("VSS", "VSS")}


# drawing held against the generator's own

def test_generator_dimensions_read_back(shapes):
    import klayout.db as db

    bodies = [polygon.bbox() for polygon in shapes(66, 13).each()]
    poly = [polygon.bbox() for polygon in shapes(66, 20).each()]
    plan = degeneration.Plan(SIZES)
    assert len(bodies) == len(poly) == SIZES.rows * SIZES.columns == 128
    assert {box.width() for box in poly} == {degeneration.UNIT_WIDTH}
    assert {box.height() for box in poly} == {degeneration.unit_height(SIZES)} == {5390}
    # an odd multiple of 5 nm is drawn 5 nm longer
    assert {box.height() for box in bodies} == {degeneration.drawn_length(SIZES)} == {1230}
    assert {box.bottom - degeneration.HEAD for box in bodies} == {plan.unit_y(row) for row in range(SIZES.rows)}
    assert sorted({box.left for box in poly}) == [plan.unit_x(column) for column in range(SIZES.columns)]
    # the upper head's metal 1 stands alone, the lower one lies under its row's VSS bar
    x0, y0, x1, y1 = plan.head(3, 5, upper=True)
    pieces = shapes(68, 20).interacting(db.Region(db.Box(x0 + 100, y0 + 100, x0 + 200, y0 + 200)))
    assert [piece.bbox() for piece in pieces.each()] == [db.Box(x0, y0, x1, y1)]


def test_cut_counts_read_back(shapes):
    import klayout.db as db

    plan = degeneration.Plan(SIZES)

    def count(layer, box):
        return shapes(*layer).interacting(db.Region(db.Box(*box))).count()

    for row, column in ((0, 1), (5, 8), (7, 14)):
        head = plan.head_cut(row, column, upper=True)
        assert count((68, 44), head) == degeneration.array_cuts("via1", head) == 24
        via = plan.via2(row, column)
        assert count((69, 44), via) == degeneration.array_cuts("via2", via) == 24
    for net in degeneration.SIDES:
        via = plan.via3(net, 4)
        assert count((70, 44), via) == degeneration.array_cuts("via3", via)
        assert count((71, 44), plan.via4(net)) == degeneration.array_cuts("via4", plan.via4(net))


def test_both_sides_count_the_same_low_resistance():
    counted = degeneration.joining(SIZES)
    assert counted["SP"]["total"] == pytest.approx(counted["SN"]["total"], rel=1e-3)
    assert 0.01 < counted["SP"]["total"] < 0.1


# read-back check

def test_arrangement_reads_back_from_the_gds(built):
    rows = degeneration_check.read(built / "gds" / "degeneration.gds")
    assert [tuple(unit.upper for unit in row) for row in rows] == degeneration.arrangement(SIZES)
    assert {unit.lower for row in rows for unit in row} == {"VSS"}
    assert degeneration.arrangement(SIZES)[0][:4] == ("VSS", "SP", "SN", "SP")
    assert degeneration.arrangement(SIZES)[1][:4] == ("VSS", "SN", "SP", "SN")
    assert degeneration_check.main([str(built / "gds" / "degeneration.gds")]) == 0


def test_swapped_units_fail_the_check(tmp_path, capsys):
    copy = package_copy(tmp_path, ROOT / "tests" / "faults" / "degeneration_units_swapped.patch")
    code = ("from fesmixcells import magic\n"
            "from fesmixcells.primitives import degeneration\n"
            f"magic.write(degeneration.layout(degeneration.Sizes()), {str(tmp_path)!r})")
    subprocess.run([sys.executable, "-c", code], cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)},
                   check=True, capture_output=True)
    gds = tmp_path / "gds" / "degeneration.gds"
    assert degeneration_check.main([str(gds)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [
        f"degeneration check FAIL: {gds}: row 3 from the bottom: the units at 4.380 and 6.270 um are both on SN, "
        "so the sides do not alternate",
        f"degeneration check FAIL: {gds}: row 3 from the bottom: the units at 8.160 and 10.050 um are both on SP, "
        "so the sides do not alternate"]


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    for path in (tmp_path / "missing.gds", garbled):
        assert degeneration_check.main([str(path)]) == 1
    assert len(capsys.readouterr().err.splitlines()) == 2


def test_rows_without_dummies_or_alternation_fail():
    unit = degeneration_check.Unit
    good = [unit(0, 0, "VSS", "VSS"), unit(1, 0, "SP", "VSS"), unit(2, 0, "SN", "VSS"), unit(3, 0, "VSS", "VSS")]
    assert degeneration_check.problems([good]) == []
    ends = [unit(0, 5, "SP", "VSS"), unit(1, 5, "SN", "VSS"), unit(2, 5, "SP", "SN"), unit(3, 5, "", "VSS")]
    repeated = [unit(0, 9, "VSS", "VSS"), unit(1, 9, "SP", "VSS"), unit(2, 9, "SP", "VSS"), unit(3, 9, "VSS", "VSS")]
    assert degeneration_check.problems([good, ends, repeated]) == [
        "row 2 from the bottom: the left end unit at 0.000 um has its heads on SP and VSS, not a dummy on VSS",
        "row 2 from the bottom: the right end unit at 3.000 um has its heads on no named net and VSS, "
        "not a dummy on VSS",
        "row 2 from the bottom: the unit at 2.000 um has its lower head on SN, not VSS",
        "row 3 from the bottom: the units at 1.000 and 2.000 um are both on SP, so the sides do not alternate",
        "SP has 4 units and SN 2"]
    assert degeneration_check.problems([good[:3]]) == [
        "row 1 from the bottom holds 3 units, too few for two dummies and both sides"]


# resistance

def test_comparison_just_past_each_bound():
    schematic = {"SP": 10.0, "SN": 10.0}
    assert characterisation.misses({"SP": 10.199, "SN": 10.199}, schematic) == []
    assert characterisation.misses({"SP": 9.801, "SN": 9.801}, schematic) == []
    assert len(characterisation.misses({"SP": 10.201, "SN": 10.201}, schematic)) == 2
    assert characterisation.misses({"SP": 9.799, "SN": 9.8}, schematic) == ["SP is -2.01% from the schematic, beyond 2%"]
    # SP against SN over the smaller of the two, in both orders
    for high, low in (("SP", "SN"), ("SN", "SP")):
        assert characterisation.misses({high: 10.0499, low: 10.0}, schematic) == []
        assert characterisation.misses({high: 10.0501, low: 10.0}, schematic) == [
            "SP and SN differ by 0.501%, beyond 0.5%"]


@pytest.mark.parametrize("drawn", [{"SP": 10.0}, {"SP": 10.0, "SN": math.nan}, {"SP": 10.0, "SN": 0.0},
                                   {"SP": "10", "SN": 10.0}, None])
def test_comparison_refuses_a_missing_or_garbled_side(drawn):
    with pytest.raises(characterisation.CharacterisationError):
        characterisation.misses(drawn, {"SP": 10.0, "SN": 10.0})


def test_characterisation_without_an_extraction_fails(tmp_path, capsys):
    assert characterisation.main([str(tmp_path / "runs"), "--extracted", str(tmp_path / "missing.spice")]) == 1
    assert "cannot read the extracted degeneration" in capsys.readouterr().err


def test_drawn_side_against_the_unit_formula(built, tmp_path):
    netlist = magic.extract(built / "gds" / "degeneration.gds", "degeneration", tmp_path / "extracted")
    typical = {corner["name"]: corner for corner in sizing.corners(characterisation.LIMITS)}["tt"]
    found = characterisation.resistances(netlist.read_text(), typical, tmp_path / "tt")
    # 278 + 230 l ohm a unit at tt, 56 in parallel
    hand = (sizing.UNIT_END_OHM + sizing.UNIT_OHM_PER_UM * SIZES.length / 1000) / SIZES.units
    assert hand == pytest.approx(9.9955, abs=1e-4)
    assert found["SP"] == pytest.approx(hand, rel=0.02)
    assert found["SN"] == pytest.approx(found["SP"], rel=1e-4)
