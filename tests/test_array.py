from collections import Counter

import pytest

from fesmixcells import extraction, magic
from fesmixcells.geometry import GeometryError
from fesmixcells.primitives import array
from fesmixcells.rules import GRID, rule
from fesmixcells.sizing import dac

CENTRE = (4, 3)


def places_of(cell):
    return [place for place, port in array.placement().items() if port.rsplit("_", 1)[0] == cell]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    magic.write(array.layout(), folder)
    return extraction.parse(magic.extract(folder / "gds" / "unit_array.gds", "unit_array", folder / "x").read_text())


def on_net(netlist, net):
    devices = [device for device in netlist.devices if net in (device.nodes[0], device.nodes[2])]
    return extraction.Netlist(netlist.name, netlist.ports, devices, [])


@pytest.mark.parametrize("cell", list(dac.CELLS))
def test_every_cell_has_its_centroid_at_the_grid_centre(cell):
    places = places_of(cell)
    assert (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places)) == CENTRE


def test_lsb_unit_sits_at_the_centre():
    assert array.placement()[CENTRE] == "B1_0"


def test_point_mirrored_places_belong_to_one_cell():
    owner = {place: port.rsplit("_", 1)[0] for place, port in array.placement().items()}
    for row, column in owner:
        assert owner[(row, column)] == owner[(2 * CENTRE[0] - row, 2 * CENTRE[1] - column)]


def test_every_port_is_placed_once():
    placed = list(array.placement().values())
    assert sorted(placed) == sorted(array.outputs())
    assert len(placed) == len(set(placed)) == array.ROWS * array.COLUMNS


def test_unit_counts_are_the_dac_cells():
    counted = Counter(port.rsplit("_", 1)[0] for port in array.placement().values())
    assert counted == dac.CELLS


@pytest.mark.parametrize("rows, columns", [(7, 7), (11, 7), (9, 6), (9, 8)])
def test_grid_of_another_size_is_refused(rows, columns):
    with pytest.raises(GeometryError, match=f"grid of {rows} by {columns}"):
        array.placement(rows, columns)


def test_outputs_are_in_cell_order():
    found = array.outputs()
    assert found[:8] == tuple(f"T1_{index}" for index in range(8))
    assert found[-7:] == ("B4_0", "B4_1", "B4_2", "B4_3", "B2_0", "B2_1", "B1_0")
    assert list(dict.fromkeys(port.rsplit("_", 1)[0] for port in found)) == list(dac.CELLS)


def test_finger_width_just_under_the_rule_is_refused():
    assert array.Sizes(finger_width=rule("difftap.2")).finger_width == 420
    with pytest.raises(GeometryError, match=r"difftap\.2"):
        array.Sizes(finger_width=rule("difftap.2") - GRID)


@pytest.mark.parametrize("name", ["length", "cascode_length"])
def test_length_just_under_the_rule_is_refused(name):
    assert getattr(array.Sizes(**{name: rule("poly.1a")}), name) == 150
    with pytest.raises(GeometryError, match=r"poly\.1a"):
        array.Sizes(**{name: rule("poly.1a") - GRID})


@pytest.mark.parametrize("name, value", [("finger_width", 1752), ("length", 3501), ("cascode_length", 503)])
def test_off_grid_size_is_refused(name, value):
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        array.Sizes(**{name: value})


@pytest.mark.parametrize("value", [1500.0, True, "1500", None])
def test_size_that_is_not_a_whole_number_is_refused(value):
    with pytest.raises(GeometryError, match="must be an integer"):
        array.Sizes(length=value)


def test_netlist_has_four_devices_a_unit_at_the_sizes():
    sizes = array.Sizes(finger_width=1000, length=2000, cascode_length=400)
    circuit = array.netlist(sizes)
    assert circuit.ports == array.PORTS + array.outputs()
    assert len(circuit.devices) == 4 * dac.UNITS
    for device in circuit.devices:
        params = dict(device.params)
        assert params["W"] == "1"
        assert params["L"] == ("2" if device.name.startswith("M") else "0.4")


def test_every_unit_has_its_mains_on_vbp_and_its_cascodes_on_vbc():
    circuit = array.netlist()
    for port in array.outputs():
        for half in ("A", "B"):
            assert circuit.connections(f"M{half}_{port}") == {"d": f"{port}_{half}", "g": "VBP", "s": "VDD",
                                                              "b": "VDD"}
            assert circuit.connections(f"C{half}_{port}") == {"d": port, "g": "VBC", "s": f"{port}_{half}",
                                                              "b": "VDD"}


def test_output_strip_areas_against_magic(extracted):
    port = "B1_0"
    found = extraction.junction_totals(on_net(extracted, port))[port]
    written = [dict(device.params) for device in array.netlist().devices if device.nodes[0] == port]
    assert sum(float(params["ad"]) for params in written) == pytest.approx(found[0], rel=0.01)
    assert sum(float(params["pd"]) for params in written) == pytest.approx(found[1], rel=0.01)


def test_active_output_carries_two_cascodes(extracted):
    devices = on_net(extracted, "B1_0").devices
    assert len(devices) == 2
    assert all(device.nodes[1] == "VBC" and float(device.params["l"]) == 0.5 for device in devices)


def test_junction_totals_read_the_whole_extraction(extracted):
    assert "B1_0" in extraction.junction_totals(extracted)


def test_every_rectangle_is_on_the_grid():
    for rect in array.layout().rects:
        assert all(value % GRID == 0 for value in rect.box), rect


def test_every_output_is_labelled_once_on_metal_2():
    labels = [label for label in array.layout().labels if label.net in array.outputs()]
    assert Counter(label.net for label in labels) == Counter(array.outputs())
    assert {label.layer for label in labels} == {"m2"}


def test_outermost_islands_have_no_bias_gate(monkeypatch):
    drawn = []

    class Recorded(array.Unit):
        def __init__(self, *args):
            super().__init__(*args)
            drawn.append(self)

    monkeypatch.setattr(array, "Unit", Recorded)
    array.layout()
    xs = {unit.x for unit in drawn}
    ys = {unit.y0 for unit in drawn}
    outer = [unit for unit in drawn if unit.x in (min(xs), max(xs)) or unit.y0 in (min(ys), max(ys))]
    assert len(outer) == 2 * (array.ROWS + array.COLUMNS) + 4
    for unit in outer:
        assert unit.port is None
        assert {net for net, *_ in unit.reaches} <= {"VDD"}
        assert set(array.unit_nets(unit.port)[1]) == {"VDD"}
    assert sum(unit.port is not None for unit in drawn) == dac.UNITS
