import json

import pytest

from fesmixcells.characterisation import floorplan


def cells():
    return {cell for _, placed in floorplan.BANDS for cell, _ in placed}


def test_estimate_against_a_hand_sum():
    outlines = {cell: (10.0, 4.0) for cell in cells()}
    rows = floorplan.bands(outlines)
    # the bias band holds seven cells: 7 x 10 um and 6 spaces of 5 um
    assert dict((name, width) for name, width, _ in rows)["bias"] == pytest.approx(100.0)
    assert dict((name, width) for name, width, _ in rows)["loads"] == pytest.approx(25.0)
    # six bands of 4 um and five spaces
    assert floorplan.estimate(rows) == pytest.approx((100.0, 49.0))


@pytest.mark.parametrize("tall", [("pair", "coupling"), ("coupling", "pair")])
def test_band_takes_its_tallest_cell_in_either_order(tall):
    outlines = {cell: (10.0, 4.0) for cell in cells()}
    outlines[tall[0]] = (10.0, 9.0)
    outlines[tall[1]] = (10.0, 6.0)
    rows = floorplan.bands(outlines)
    assert dict((name, height) for name, _, height in rows)["RF pair, coupling and gate bias"] == 9.0


def test_missing_or_garbled_area_fails(tmp_path):
    report = tmp_path / "report.json"
    figures = {f"{cell}.area_um2": 100.0 for cell in cells()}
    report.write_text(json.dumps({"figures": figures}))
    assert floorplan.areas(report)["pair"] == 100.0
    for broken in ({k: v for k, v in figures.items() if k != "pair.area_um2"}, {**figures, "quad.area_um2": "9"},
                   {**figures, "bias.area_um2": 0}):
        report.write_text(json.dumps({"figures": broken}))
        with pytest.raises(floorplan.FloorplanError, match="gives no area"):
            floorplan.areas(report)
    report.write_text("{not json")
    with pytest.raises(floorplan.FloorplanError, match="holds no figures"):
        floorplan.areas(report)
    assert floorplan.main([str(tmp_path / "absent.json"), str(tmp_path)]) == 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="no GDS"):
        floorplan.outline(tmp_path / "pair.gds", "pair")
