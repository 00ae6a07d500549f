import math
from collections import Counter
from pathlib import Path

import pytest

from fesmixcells import extraction, magic, measure, mixer, sizes
from fesmixcells.geometry import GeometryError
from fesmixcells.measure import MeasureError
from fesmixcells.primitives import mirror, stack
from fesmixcells.rules import GRID
from tests import post_command

POST = Path(__file__).resolve().parent.parent / "benches" / "mirror" / "post.py"
# the deck's wrdata line
VECTORS = ("nfet_reference", "vbp", "vbb", "vbc", "pfet_reference", "vb", "locm")
BANKS = [("nfet_reference", {"vbp": 0.25, "vbb": 0.5, "vbc": 0.125}), ("pfet_reference", {"vb": 2.5, "locm": 1.0})]
NOMINAL = {"nfet_reference": 100e-6, "vbp": 25e-6, "vbb": 50e-6, "vbc": 12.5e-6,
           "pfet_reference": 25e-6, "vb": 62.5e-6, "locm": 25e-6}


def banks():
    table = sizes.read()
    return [mixer.mirror_nfet_sizes(table), mixer.mirror_pfet_sizes(table)]


def operating_point(folder, currents, rows=1):
    """A mirror.txt as wrdata writes an operating point: each vector's scale, 1, then its value."""
    lines = []
    for row in range(rows):
        lines.append(" ".join(f"{value: .8e}" for name in VECTORS for value in (row + 1, currents[name])))
    path = folder / "mirror.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def params(device):
    return dict(device.params)


@pytest.mark.parametrize("counts", [[8, 2, 4, 1], [4, 10, 4]])
def test_order_is_symmetric_and_keeps_each_count(counts):
    found = mirror.order(counts)
    assert found == found[::-1]
    assert Counter(found) == dict(enumerate(counts))


@pytest.mark.parametrize("counts, odd", [([8, 2, 4, 1], 3), ([3, 2], 0), ([2, 4, 5], 2)])
def test_odd_device_takes_the_centre(counts, odd):
    found = mirror.order(counts)
    assert found[len(found) // 2] == odd


def test_largest_device_never_takes_three_strips_in_a_row():
    found = mirror.order([4, 10, 4])
    assert all(found[i:i + 3] != [1, 1, 1] for i in range(len(found) - 2))


@pytest.mark.parametrize("counts", [[3, 1], [8, 3, 4, 1], [1, 2, 1]])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(GeometryError, match="odd"):
        mirror.order(counts)


def test_two_odd_counts_are_refused_when_drawn():
    with pytest.raises(GeometryError, match="odd"):
        mirror.cell(mirror.Sizes(outputs=(("MN1", "VBP", 3), ("MN2", "VBB", 1))))


@pytest.mark.parametrize("finger_width", [840, 850])
def test_finger_width_that_halves_onto_the_grid_is_drawn(finger_width):
    stack.draw(mirror.cell(mirror.Sizes(finger_width=finger_width)))


@pytest.mark.parametrize("finger_width", [845, 835, 830, 820])
def test_finger_width_whose_halves_are_off_the_grid_or_too_narrow_is_refused(finger_width):
    with pytest.raises(GeometryError, match=r"difftap\.2"):
        mirror.Sizes(finger_width=finger_width)


def test_length_on_the_rule_is_drawn():
    stack.draw(mirror.cell(mirror.Sizes(length=150)))


@pytest.mark.parametrize("length", [145, 2002])
def test_length_under_the_rule_or_off_the_grid_is_refused(length):
    with pytest.raises(GeometryError, match=r"poly\.1a"):
        mirror.Sizes(length=length)


@pytest.mark.parametrize("kind, outputs", [
    ("n", (("MN1", "VBP", 2), ("MN2", "VBP", 4))),
    ("n", (("MN1", "IREF", 2),)),
    ("n", (("MN1", "VBP", 2), ("MN1", "VBB", 4))),
    ("n", (("MREF", "VBP", 2),)),
    ("n", (("MN1", "VSS", 2),)),
    ("p", (("MN1", "VDD", 2),)),
])
def test_repeated_device_or_net_or_the_rail_as_an_output_is_refused(kind, outputs):
    with pytest.raises(GeometryError, match="repeats"):
        mirror.Sizes(kind, outputs=outputs)


def test_rail_of_the_other_kind_is_an_output_like_any_net():
    mirror.Sizes("n", outputs=(("MN1", "VDD", 2),))


@pytest.mark.parametrize("reference, outputs", [
    (("MREF", "IREF", 0), (("MN1", "VBP", 2),)),
    (("MREF", "IREF", 8), (("MN1", "VBP", 0),)),
    (("MREF", "IREF", 8), (("MN1", "VBP", -2),)),
])
def test_zero_fingers_are_refused(reference, outputs):
    with pytest.raises(GeometryError, match="fingers of MN1|fingers of MREF"):
        mirror.Sizes(reference=reference, outputs=outputs)


def test_bank_without_outputs_is_refused():
    with pytest.raises(GeometryError, match="at least one output"):
        mirror.Sizes(outputs=())


@pytest.mark.parametrize("device", [("MN1", "VBP"), ("MN1", "VBP", 2, 1)])
def test_garbled_device_is_refused(device):
    with pytest.raises(GeometryError, match="finger count"):
        mirror.Sizes(outputs=(device,))


@pytest.mark.parametrize("bank", banks(), ids=["nfet", "pfet"])
def test_netlist_gives_each_device_its_drain_and_the_table_fingers(bank):
    devices = {device.name: device for device in mirror.netlist(bank).devices}
    assert list(devices) == [name for name, _, _ in bank.devices]
    rail = mirror.RAIL[bank.kind]
    for name, drain, fingers in bank.devices:
        device = devices[name]
        assert device.nodes == (drain, bank.gate, rail, rail)
        assert float(params(device)["W"]) == pytest.approx(fingers * bank.finger_width / 1000)
        assert params(device)["nf"] == 2 * fingers


@pytest.mark.parametrize("bank", banks(), ids=["nfet", "pfet"])
def test_drain_areas_against_magic(tmp_path, bank):
    name = f"mirror_{bank.kind}"
    magic.write(mirror.layout(bank, name), tmp_path)
    netlist = extraction.parse(magic.extract(tmp_path / "gds" / f"{name}.gds", name, tmp_path / "x").read_text())
    found = extraction.junction_totals(netlist)
    # every drain strip lies between two active fingers, and the outputs' drains are not the gate
    for device in mirror.netlist(bank, name).devices[1:]:
        drain = device.nodes[0]
        assert float(params(device)["ad"]) == pytest.approx(found[drain][0], rel=0.01), drain
        assert float(params(device)["pd"]) == pytest.approx(found[drain][1], rel=0.01), drain


@pytest.mark.parametrize("bank", banks(), ids=["nfet", "pfet"])
def test_every_rectangle_is_on_the_grid(bank):
    for rect in mirror.layout(bank).rects:
        assert all(v % GRID == 0 for v in rect.box), rect


@pytest.mark.parametrize("bank", banks(), ids=["nfet", "pfet"])
def test_each_device_is_centred_on_the_island(bank):
    drawn = stack.draw(mirror.cell(bank))
    (x0, y0, x1, y1, isle), = drawn.islands
    centres = {}
    for j, (gx0, gy0, gx1, gy1, _, dummy) in enumerate(drawn.gates):
        if not dummy:
            drain = next(net for net in isle.strips[j:j + 2] if net != mirror.RAIL[bank.kind])
            centres.setdefault(drain, []).append(((gx0 + gx1) / 2, (gy0 + gy1) / 2))
    assert {net: len(points) for net, points in centres.items()} == {net: 2 * fingers for _, net, fingers in bank.devices}
    for net, points in centres.items():
        x = sum(x for x, _ in points) / len(points)
        y = sum(y for _, y in points) / len(points)
        assert (x, y) == pytest.approx(((x0 + x1) / 2, (y0 + y1) / 2)), net


def test_mixer_mirror_is_both_drawn_banks():
    cells = mixer.cells()
    for bank, cell in zip(banks(), ("mixer_mirror_nfet", "mixer_mirror_pfet")):
        assert cells[cell].ports == bank.ports
        devices = {device.name: device for device in cells[cell].devices}
        assert list(devices) == [device for device, _, _ in bank.devices]
        for name, drain, fingers in bank.devices:
            assert devices[name].nodes[:2] == (drain, bank.gate)
            assert float(params(devices[name])["W"]) == pytest.approx(fingers * bank.finger_width / 1000)
            assert params(devices[name])["nf"] == 2 * fingers


def test_errors_against_hand_values(tmp_path):
    currents = dict(NOMINAL, vbp=25.5e-6, vbb=49.75e-6, vb=62e-6)
    figures = measure.mirror(operating_point(tmp_path, currents), BANKS)
    assert figures == pytest.approx({"vbp_err_pct": 2.0, "vbb_err_pct": -0.5, "vbc_err_pct": 0.0,
                                     "vb_err_pct": -0.8, "locm_err_pct": 0.0, "ratio_err_pct": 2.0})
    assert list(figures)[-1] == "ratio_err_pct"


def test_operating_point_as_ngspice_writes_it_is_read(tmp_path):
    path = tmp_path / "mirror.txt"
    path.write_text(" 1.00000000e+00  1.00000000e-04  1.00000000e+00  2.50000000e-05  1.00000000e+00  5.00000000e-05"
                    "  1.00000000e+00  1.25000000e-05  1.00000000e+00  2.50000000e-05  1.00000000e+00  6.25000000e-05"
                    "  1.00000000e+00  2.50000000e-05 \n")
    assert measure.mirror(path, BANKS)["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vbp, locm, largest", [(1.0, -3.0, 3.0), (-3.0, 1.0, 3.0), (3.0, -1.0, 3.0),
                                                 (-1.0, 3.0, 3.0)])
def test_largest_error_is_picked_by_magnitude(tmp_path, vbp, locm, largest):
    currents = dict(NOMINAL, vbp=NOMINAL["vbp"] * (1 + vbp / 100), locm=NOMINAL["locm"] * (1 + locm / 100))
    figures = measure.mirror(operating_point(tmp_path, currents), BANKS)
    assert figures["ratio_err_pct"] == pytest.approx(largest)


def test_tiny_reference_current_is_measured(tmp_path):
    currents = {name: value * 1e-8 for name, value in NOMINAL.items()}
    assert measure.mirror(operating_point(tmp_path, currents), BANKS)["ratio_err_pct"] == pytest.approx(0, abs=1e-9)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.mirror(tmp_path / "mirror.txt", BANKS)


@pytest.mark.parametrize("old, new, message", [
    ("2.50000000e-05", "2.5e-05x", "not all numbers"),
    (" 1.00000000e+00  1.00000000e-04", " 1.00000000e-04", "columns"),
    ("1.00000000e-04", "nan", "not finite"),
    ("1.00000000e-04", "", "columns"),
])
def test_garbled_file_is_refused(tmp_path, old, new, message):
    path = operating_point(tmp_path, NOMINAL)
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        measure.mirror(path, BANKS)


def test_two_rows_are_refused(tmp_path):
    with pytest.raises(MeasureError, match="2 rows"):
        measure.mirror(operating_point(tmp_path, NOMINAL, rows=2), BANKS)


@pytest.mark.parametrize("reference", [0.0, -100e-6])
def test_reference_current_that_is_not_positive_is_refused(tmp_path, reference):
    path = operating_point(tmp_path, dict(NOMINAL, nfet_reference=reference))
    with pytest.raises(MeasureError, match="nfet_reference"):
        measure.mirror(path, BANKS)


@pytest.mark.parametrize("ratio", [0.0, -0.25, math.inf, math.nan])
def test_nominal_ratio_that_is_not_positive_and_finite_is_refused(tmp_path, ratio):
    refused = [(BANKS[0][0], dict(BANKS[0][1], vbb=ratio)), BANKS[1]]
    with pytest.raises(MeasureError, match="vbb"):
        measure.mirror(operating_point(tmp_path, NOMINAL), refused)


def test_post_prints_each_error_and_the_largest(tmp_path):
    errors = {"vbp": 1.5, "vbb": -0.25, "vbc": 0.5, "vb": 0.75, "locm": -2.0}
    currents = {"nfet_reference": 100e-6, "pfet_reference": 25e-6}
    for bank, reference in zip(banks(), ("nfet_reference", "pfet_reference")):
        for _, net, fingers in bank.outputs:
            ratio = fingers / bank.reference[2]
            currents[net.lower()] = currents[reference] * ratio * (1 + errors[net.lower()] / 100)
    operating_point(tmp_path, currents)
    result = post_command.run(POST, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{net}_err_pct = {error:.4f}" for net, error in errors.items()] + [
        "ratio_err_pct = 2.0000"]


def test_post_without_the_run_folder_fails():
    result = post_command.run(POST, {})
    assert result.returncode == 2 and not result.stdout
    assert result.stderr == "mirror: SIGNOFF_DIR is not set\n"


@pytest.mark.parametrize("text, message", [(None, "cannot read"), (" 1.0 1.0e-04x\n", "not all numbers")])
def test_post_of_a_missing_or_garbled_run_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "mirror.txt").write_text(text)
    result = post_command.run(POST, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1 and not result.stdout
    assert result.stderr.count("\n") == 1 and result.stderr.startswith("mirror: ") and message in result.stderr


def test_bank_for_another_kit_is_refused():
    from fesmixcells.kit import KitError
    with pytest.raises(KitError, match="nokit"):
        mirror.Sizes(kit="nokit")
