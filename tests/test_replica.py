import copy
import subprocess

import klayout.db as db
import pytest

from fesmixcells import extraction, geometry_check, magic, mixer, sizes
from fesmixcells.cells import CELLS
from fesmixcells.geometry import GeometryError
from fesmixcells.kit import KitError
from fesmixcells.netlist import RESISTOR, Subcircuit, mosfet, resistor
from fesmixcells.primitives import bias, lo_replica, replica, rf_replica, stack
from fesmixcells.primitives.degeneration import generator_defaults
from fesmixcells.sizing import mixer as sizing
from fesmixcells.sizing.operating_point import SPICEINIT

GENERATORS = {"rf_replica": rf_replica, "lo_replica": lo_replica, "bias": bias}
# GDS layer and datatype of the resistor's poly, its body marker and metal 1
POLY, BODY, METAL1 = (66, 20), (66, 13), (68, 20)


def table_sizes():
    table = sizes.read()
    return {"rf_replica": mixer.rf_replica_sizes(table), "lo_replica": mixer.lo_replica_sizes(table),
            "bias": mixer.bias_sizes(table)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each new cell at the table's sizes, written by Magic into a folder of the test's own, with its units."""
    folder = tmp_path_factory.mktemp("replica")
    blocks = {}
    for name, cell_sizes in table_sizes().items():
        module = GENERATORS[name]
        if hasattr(module, "draw"):
            drawn, blocks[name] = module.draw(cell_sizes)
            layout = drawn.layout
        else:
            layout = module.layout(cell_sizes)
        magic.write(layout, folder)
    return folder, blocks


def shapes(gds, cell, layer):
    """Merged boxes in nm of one layer of a GDS cell, its subcells flattened."""
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*layer)
    region = db.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each()))


def resistors(cell):
    return [device for device in cell.devices if device.model == RESISTOR]


def length(device):
    return round(float(dict(device.params)["l"]) * 1000)


# refusals

@pytest.mark.parametrize("module", list(GENERATORS.values()), ids=list(GENERATORS))
def test_wrong_kit_is_refused(module):
    with pytest.raises(KitError, match="nokit"):
        module.Sizes(kit="nokit")


@pytest.mark.parametrize("module, arguments", [
    (rf_replica, {"fingers": 3}), (rf_replica, {"fingers": 0}), (rf_replica, {"cascode_fingers": 1}),
    (rf_replica, {"units": 0}), (rf_replica, {"fingers": 2.0}), (rf_replica, {"units": None}),
    (lo_replica, {"fingers": 3}), (lo_replica, {"segments": 0}), (lo_replica, {"segments": 3}),
    (lo_replica, {"resistor_length": 47330}), (lo_replica, {"resistor_length": "47320"}),
    (lo_replica, {"segments": None}),
    (bias, {"fingers": 1}), (bias, {"fingers": 3}), (bias, {"fingers": "2"}),
])
def test_count_that_the_arrangement_cannot_hold_is_refused(module, arguments):
    with pytest.raises(GeometryError):
        module.Sizes(**arguments)


@pytest.mark.parametrize("module, arguments", [
    (rf_replica, {"fingers": 4, "cascode_fingers": 4, "units": 3}),
    (lo_replica, {"fingers": 4, "segments": 5, "resistor_length": 47300}),
    (bias, {"fingers": 4}),
])
def test_other_counts_that_the_arrangement_holds_are_drawn(module, arguments):
    module.layout(module.Sizes(**arguments))


@pytest.mark.parametrize("module, key", [
    (rf_replica, "finger_width"), (rf_replica, "cascode_finger_width"), (lo_replica, "finger_width"),
    (bias, "finger_width"), (bias, "cascode_finger_width"), (bias, "diode_width")])
def test_finger_width_under_the_rule_is_refused_and_on_it_is_drawn(module, key):
    with pytest.raises(GeometryError, match=r"difftap\.2"):
        module.Sizes(**{key: 415})
    module.layout(module.Sizes(**{key: 420}))


@pytest.mark.parametrize("module, key", [
    (rf_replica, "length"), (rf_replica, "cascode_length"), (lo_replica, "length"),
    (bias, "length"), (bias, "cascode_length"), (bias, "diode_length")])
def test_length_under_the_rule_is_refused_and_on_it_is_drawn(module, key):
    with pytest.raises(GeometryError, match=r"poly\.1a"):
        module.Sizes(**{key: 145})
    module.layout(module.Sizes(**{key: 150}))


def test_resistor_unit_under_the_generator_least_is_refused():
    with pytest.raises(GeometryError, match="least 500"):
        rf_replica.Sizes(unit_length=495)
    rf_replica.layout(rf_replica.Sizes(unit_length=500))
    with pytest.raises(GeometryError, match="least 500"):
        lo_replica.Sizes(resistor_length=4 * 490)
    lo_replica.layout(lo_replica.Sizes(resistor_length=4 * 500))


def test_least_length_is_the_generator_own():
    assert replica.LEAST_LENGTH == generator_defaults()["lmin"]
    assert replica.UNIT_WIDTH == generator_defaults()["w"]


def test_trim_takes_the_mirror_bank_refusal_of_two_odd_counts():
    table = copy.deepcopy(sizes.read())
    table["trim"]["input_fingers"], table["trim"]["output_fingers"] = 21, 3
    with pytest.raises(GeometryError, match="odd"):
        mixer.trim_nfet(table)


# the LO replica's segments

def test_lo_replica_schematic_has_every_segment_in_series():
    table = sizes.read()
    cell = mixer.lo_replica(table)
    string = resistors(cell)
    assert len(string) == lo_replica.SEGMENTS == 4
    assert [device.nodes[:2] for device in string] == [("VL", "VL1"), ("VL1", "VL2"), ("VL2", "VL3"), ("VL3", "VSS")]
    assert sum(length(device) for device in string) == sizes.nm(table["lo_replica"]["resistor_length_um"])
    assert len({length(device) for device in string}) == 1
    assert cell.connections("M1") == {"d": "LOCM", "g": "LOCM", "s": "VL", "b": "VSS"}


def test_table_length_with_every_head_gives_the_intended_resistance():
    table = sizes.read()
    design, bank = sizing.DESIGN, table["mirror"]
    current = (design.reference_current * bank["pfet_bias_fingers"] / bank["reference_fingers"]
               / bank["pfet_reference_fingers"] * bank["lo_replica_fingers"])
    intended = design.lo_replica_drop / current
    # 0.35 V at 25 uA
    assert intended == pytest.approx(14000.0)
    body = sizing.UNIT_OHM_PER_UM * table["lo_replica"]["resistor_length_um"]
    # each segment rounds to 10 nm, 1.15 ohm at most
    assert abs(lo_replica.SEGMENTS * sizing.UNIT_END_OHM + body - intended) <= lo_replica.SEGMENTS * 1.15
    # a pair of heads left out is 278 ohm off
    assert abs((lo_replica.SEGMENTS - 1) * sizing.UNIT_END_OHM + body - intended) > 270


@pytest.mark.parametrize("resistance, segments, expected", [(12000.0, 4, 47.32), (12000.0, 1, 50.97),
                                                            (4 * 393.0, 4, 2.0)])
def test_series_length_counts_each_segment_heads(resistance, segments, expected):
    assert sizing.series_length(resistance, segments) == pytest.approx(expected)


def test_series_segment_under_the_kit_least_is_refused():
    with pytest.raises(sizes.SizesError, match="under the kit"):
        sizing.series_length(4 * 393.0 - 4 * 230 * 0.01, 4)


def test_lo_replica_sets_locm_as_one_resistor_of_the_intended_value(tmp_path):
    """At tt and the mirror's 25 uA, the drawn string gives the LOCM of a single resistor of the intended value
    within 1 mV, and the same string without its heads counted lies higher."""
    table = sizes.read()
    intended = sizing.DESIGN.lo_replica_drop / 25e-6
    length = sizing.resistor_length(intended)
    drawn = mixer.lo_replica(table)
    device = next(device for device in drawn.devices if device.name == "M1")
    single = Subcircuit("single", ("LOCM", "VSS"))
    single.devices.append(mosfet("M1", "nfet", "LOCM", "LOCM", "VL", "VSS", 2500, 150, 2,
                                 tuple(float(dict(device.params)[key]) for key in ("ad", "as", "pd", "ps"))))
    single.devices.append(resistor("R1", "VL", "VSS", "VSS", sizes.nm(sizing.grid(length))))
    # the single resistor's body cut into four segments of 10 nm steps, with no heads taken off
    uncounted = lo_replica.netlist(lo_replica.Sizes(resistor_length=4 * 10 * round(length * 100 / 4)), name="uncounted")
    corner = {corner["name"]: corner for corner in sizing.corners()}["tt"]
    names = ("mixer_lo_replica", "single", "uncounted")
    deck = ["lo replica", sizing.header(corner), drawn.spice(), single.spice(), uncounted.spice()]
    for name in names:
        deck += [f"I{name} 0 n{name} 25u", f"X{name} n{name} 0 {name}"]
    deck += [".control", "op"] + [f"echo {name} = $&v(n{name})" for name in names] + [".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "locm.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "locm.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if line.split(" = ")[0] in names)
    locm = {name: float(value) for name, value in values.items()}
    assert set(locm) == set(names)
    assert locm["mixer_lo_replica"] == pytest.approx(locm["single"], abs=1e-3)
    # three pairs of heads put 21 mV on the source, and the body effect adds about a tenth at LOCM
    assert 0.020 < locm["uncounted"] - locm["single"] < 0.026


# the RF replica follows the pair

def test_rf_replica_follows_the_pair_finger_width_and_length():
    table = copy.deepcopy(sizes.read())
    table["pair"]["finger_width_um"] = 0.625
    table["pair"]["length_um"] = 0.18
    found = mixer.rf_replica_sizes(table)
    assert (found.finger_width, found.length) == (625, 180)
    device = mixer.rf_replica(table).devices[0]
    assert device.name == "M1" and dict(device.params)["W"] == "1.25" and dict(device.params)["L"] == "0.18"
    drawn, _ = rf_replica.draw(found)
    widths = {y1 - y0 for _, y0, _, y1, _ in drawn.islands}
    assert 625 in widths


def test_rf_replica_units_are_the_degeneration_unit():
    table = sizes.read()
    units = resistors(mixer.rf_replica(table))
    assert len(units) == table["rf_replica"]["resistor_units"] == 2
    assert {length(device) for device in units} == {sizes.nm(table["degeneration"]["unit_length_um"])}
    assert all(device.nodes[:2] == ("SR", "VSS") for device in units)


# the bias cell

def test_bias_holds_the_diode_and_the_cascoded_bleed_reference():
    table = sizes.read()
    cell = mixer.bias(table)
    assert cell.ports == ("VDD", "VBB", "VBC")
    found = {device.name: (device.nodes, dict(device.params)) for device in cell.devices}
    assert found["MPC"][0] == ("VBC", "VBC", "VDD", "VDD")
    assert (found["MPC"][1]["W"], found["MPC"][1]["L"], found["MPC"][1]["nf"]) == ("1", "1", 1)
    assert found["MBR"][0] == ("CR", "VBB", "VDD", "VDD")
    assert (found["MBR"][1]["W"], found["MBR"][1]["L"], found["MBR"][1]["nf"]) == ("10", "1", 2)
    assert found["MBRC"][0] == ("VBB", "VBC", "CR", "VDD")
    assert (found["MBRC"][1]["W"], found["MBRC"][1]["L"], found["MBRC"][1]["nf"]) == ("2", "0.15", 2)


def test_diode_shares_its_bar_with_a_shorted_finger():
    drawn = stack.draw(bias.cell())
    diode = [gate for gate in drawn.gates if gate[4] == "VBC" and gate[2] - gate[0] == gate[3] - gate[1] == 1000]
    assert len(diode) == 3 and sum(not gate[5] for gate in diode) == 2


# the mixer from drawn cells

def test_every_mixer_cell_is_a_library_cell_with_its_ports_and_devices():
    table = sizes.read()
    cells = mixer.cells(table)
    for instance, name, _ in mixer.INSTANCES:
        library = name.removeprefix("mixer_")
        assert library in CELLS, instance
        written = CELLS[library][1]()
        assert written.ports == cells[name].ports, instance
        assert [device.line() for device in written.devices] == [device.line() for device in cells[name].devices]


def test_trim_is_two_banks_at_the_table_ratios():
    table = sizes.read()
    cells = mixer.cells(table)
    nfet = {device.name: device for device in cells["mixer_trim_nfet"].devices}
    pfet = {device.name: device for device in cells["mixer_trim_pfet"].devices}
    assert nfet["MIN"].nodes == ("ITRIM", "ITRIM", "VSS", "VSS") and nfet["MOUT"].nodes == ("VT", "ITRIM", "VSS", "VSS")
    assert pfet["MP"].nodes == ("VT", "VT", "VDD", "VDD") and pfet["MRET"].nodes == ("VBB", "VT", "VDD", "VDD")
    for device, key in ((nfet["MIN"], "input_fingers"), (nfet["MOUT"], "output_fingers"),
                        (pfet["MP"], "mirror_fingers"), (pfet["MRET"], "return_fingers")):
        assert float(dict(device.params)["W"]) == pytest.approx(4.0 * table["trim"][key])
        assert dict(device.params)["L"] == "2"


def test_internal_nets_of_the_bias_are_nets_of_the_top():
    nets = {net for _, _, used in mixer.INSTANCES for net in used}
    assert {"VBP", "VT"} <= nets
    instances = {name for name, _, _ in mixer.INSTANCES}
    assert {"xmirror_nfet", "xmirror_pfet", "xbias", "xtrim_nfet", "xtrim_pfet"} <= instances


# the drawn cells read back

def test_units_lie_where_the_drawing_puts_them(built):
    folder, blocks = built
    for name, block in blocks.items():
        gds = folder / "gds" / f"{name}.gds"
        cell_sizes = table_sizes()[name]
        unit = cell_sizes.unit_length if name == "rf_replica" else cell_sizes.segment_length
        bodies = shapes(gds, name, BODY)
        assert len(bodies) == block.units
        for index, (x0, y0, x1, y1) in enumerate(bodies):
            assert (x0, x1) == (block.x + index * replica.PITCH, block.x + index * replica.PITCH + replica.UNIT_WIDTH)
            assert (y0, y1) == (block.y + replica.HEAD, block.y + replica.HEAD + replica.drawn_length(unit))
        poly = [box for box in shapes(gds, name, POLY) if box[1] == block.y]
        assert [box[3] - box[1] for box in poly] == [block.height] * block.units
        metal = db.Region([db.Box(*box) for box in shapes(gds, name, METAL1)])
        for index in range(block.units):
            for upper in (True, False):
                head = db.Region(db.Box(*block.head(index, upper)))
                assert (head - metal).is_empty(), (name, index, upper)


@pytest.mark.parametrize("name, net", [("rf_replica", "VSS"), ("lo_replica", "VSS"), ("bias", "VDD")])
def test_devices_have_dummy_ends_and_a_closed_ring(built, name, net):
    folder, _ = built
    assert geometry_check.device_report(folder / "gds" / f"{name}.gds", name, net) == []


def test_rf_replica_unit_is_drawn_10_nm_longer_than_an_odd_table_length(built):
    folder, _ = built
    assert table_sizes()["rf_replica"].unit_length == 1225
    (x0, y0, x1, y1), *_ = shapes(folder / "gds" / "rf_replica.gds", "rf_replica", BODY)
    assert y1 - y0 == 1230


@pytest.mark.parametrize("name", list(GENERATORS))
def test_merged_extraction_has_the_schematic_ports_and_units(built, tmp_path, name):
    folder, _ = built
    path = extraction.extract(folder / "gds" / f"{name}.gds", name, tmp_path, GENERATORS[name].PORTS)
    netlist = extraction.parse(path.read_text())
    assert tuple(netlist.ports) == GENERATORS[name].PORTS == CELLS[name][1]().ports
    units = [device for device in netlist.passives if device.model == RESISTOR]
    assert len(units) == len(resistors(CELLS[name][1]()))


def test_lo_replica_extracts_one_string_from_the_source_to_vss(built, tmp_path):
    folder, _ = built
    path = extraction.extract(folder / "gds" / "lo_replica.gds", "lo_replica", tmp_path, lo_replica.PORTS)
    netlist = extraction.parse(path.read_text())
    units = [device for device in netlist.passives if device.model == RESISTOR]
    diode = next(device for device in netlist.devices if device.nodes[1] == "LOCM")
    net = next(net for net in (diode.nodes[0], diode.nodes[2]) if net != "LOCM")
    for _ in range(lo_replica.SEGMENTS):
        step = [device for device in units if net in device.nodes[:2]]
        assert len(step) == 1, net
        units.remove(step[0])
        net = next(node for node in step[0].nodes[:2] if node != net)
    assert net == "VSS" and not units
