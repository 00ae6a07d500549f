import json

import pytest

from fesmixcells.characterisation import floorplan


def test_estimate_against_a_hand_sum():
    outlines = {cell: (10.0, 4.0) for cell in floorplan.cells()}
    rows = dict((name, (width, height)) for name, width, height in floorplan.bands(outlines))
    # the bias band: a column of four banks (4 x 4 um and 3 spaces) beside two single cells
    assert rows["bias"] == pytest.approx((40.0, 31.0))
    assert rows["loads"] == pytest.approx((25.0, 4.0))
    assert rows["quad and bleed"] == pytest.approx((10.0, 13.0))
    # the widest band, and five bands of 4, 4, 13, 4 and 31 um with four spaces
    assert floorplan.estimate(floorplan.bands(outlines)) == pytest.approx((40.0, 76.0))
    assert set(floorplan.cells()) == {cell for _, columns in floorplan.FOLDED for column in columns
                                      for cell in column} | set(floorplan.OVER)


@pytest.mark.parametrize("tall", [("pair", "coupling"), ("coupling", "pair")])
def test_band_takes_its_tallest_column_in_either_order(tall):
    outlines = {cell: (10.0, 4.0) for cell in floorplan.cells()}
    outlines[tall[0]] = (10.0, 9.0)
    outlines[tall[1]] = (10.0, 6.0)
    rows = floorplan.bands(outlines)
    assert dict((name, height) for name, _, height in rows)["RF pair, coupling and gate bias"] == 9.0


def test_a_cell_laid_over_the_banks_fits_only_inside_their_column():
    outlines = {cell: (10.0, 4.0) for cell in floorplan.cells()}
    outlines["decoupling"] = (10.0, 31.0)
    assert floorplan.covered(outlines) == {"decoupling": True}
    outlines["decoupling"] = (10.0, 31.5)
    assert floorplan.covered(outlines) == {"decoupling": False}
    outlines["decoupling"] = (10.5, 4.0)
    assert floorplan.covered(outlines) == {"decoupling": False}


def test_missing_or_garbled_area_fails(tmp_path):
    report = tmp_path / "report.json"
    figures = {f"{cell}.area_um2": 100.0 for cell in floorplan.cells()}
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


def test_garbled_gds_or_absent_cell_fails(tmp_path):
    garbled = tmp_path / "pair.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(floorplan.FloorplanError, match="not a readable GDS"):
        floorplan.outline(garbled, "pair")
