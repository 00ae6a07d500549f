import subprocess
from operator import itemgetter

import klayout.db as db
import pytest

from fesmixcells import extraction, magic, mixer, sizes
from fesmixcells.cells import CELLS
from fesmixcells.geometry import GeometryError, Layout
from fesmixcells.kit import KitError
from fesmixcells.primitives import coupling, decoupling, gate_bias, passives
from fesmixcells.sizing import mixer as sizing
from fesmixcells.sizing.operating_point import SPICEINIT

# GDS layer and datatype of each shape read back
LAYERS = {"poly": (66, 20), "polyres": (66, 13), "m1": (68, 20), "m4": (71, 20), "m5": (72, 20), "capm2": (97, 44)}
# the MIM's capacitance per um2 at tt
MIM_F_PER_UM2 = 2e-15


def table_sizes():
    table = sizes.read()
    return mixer.gate_bias_sizes(table), mixer.coupling_sizes(table), mixer.decoupling_sizes(table)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each cell at the table's sizes, written by Magic into a folder of the test's own."""
    folder = tmp_path_factory.mktemp("passives")
    layouts = {}
    for module, cell_sizes in zip((gate_bias, coupling, decoupling), table_sizes()):
        layout = module.layout(cell_sizes)
        magic.write(layout, folder)
        layouts[layout.name] = layout
    return folder, layouts


def instances(gds, cell):
    """Each subcell of a GDS cell as its name and its shapes by layer, as boxes in nm in the cell."""
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.dbu == pytest.approx(0.001)
    found = []
    for instance in layout.cell(cell).each_inst():
        shapes = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            region = db.Region(instance.cell.shapes(index)).merged().transformed(instance.trans)
            boxes = (polygon.bbox() for polygon in region.each())
            shapes[name] = sorted((box.left, box.bottom, box.right, box.top) for box in boxes)
        found.append((instance.cell.name, shapes))
    return found


def spice(folder, name, deck, names):
    """The values that the deck echoes as NAME = VALUE; a run that fails or leaves one out fails."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            values[words[0].strip()] = float(words[1])
    assert set(values) == set(names), result.stdout[-2000:]
    return values


def typical():
    return sizing.header({corner["name"]: corner for corner in sizing.corners()}["tt"])


# refusals

@pytest.mark.parametrize("module", [gate_bias, coupling, decoupling])
def test_wrong_kit_is_refused(module):
    with pytest.raises(KitError, match="nokit"):
        module.Sizes(kit="nokit")


@pytest.mark.parametrize("arguments", [
    {"segments": 0}, {"segments": 2.5}, {"segments": None}, {"length": None}, {"length": "338160"},
    {"length": 490, "segments": 1}, {"length": 3920, "segments": 8}, {"length": 338170}, {"length": 42275, "segments": 1}])
def test_gate_bias_refuses_a_count_or_length_it_cannot_draw(arguments):
    with pytest.raises(GeometryError):
        gate_bias.Sizes(**arguments)


def test_gate_bias_takes_the_least_segment():
    assert gate_bias.Sizes(length=500, segments=1).segment_length == 500
    assert gate_bias.Sizes(length=4000, segments=8).segment_length == 500


def test_segments_share_the_length_on_the_generator_grid():
    assert gate_bias.Sizes(length=42280, segments=1).segment_length == 42280
    assert gate_bias.Sizes(length=338240, segments=8).segment_length == 42280


@pytest.mark.parametrize("arguments", [
    {"side": 1995}, {"side": 30005}, {"side": 15667}, {"side": None}, {"side": "15665"},
    {"units": 3}, {"units": 0}, {"units": 4.0}])
def test_coupling_refuses_a_side_or_count_it_cannot_draw(arguments):
    with pytest.raises(GeometryError):
        coupling.Sizes(**arguments)


@pytest.mark.parametrize("side", [2000, 30000])
def test_coupling_takes_the_generator_limits(side):
    assert coupling.Sizes(side=side, units=2).rows == 1


@pytest.mark.parametrize("arguments", [
    {"cascode_bias": 1995}, {"lo": 30005}, {"rf_bias": "20000"}, {"bleed_bias": None}])
def test_decoupling_refuses_a_side_it_cannot_draw(arguments):
    with pytest.raises(GeometryError):
        decoupling.Sizes(**arguments)


def test_mim_strip_side_is_checked():
    with pytest.raises(GeometryError):
        passives.place_mim(Layout("probe"), 20000, 0, 0, "above")


# arrangement

@pytest.mark.parametrize("first, second", [(10000, 20000), (20000, 10000)])
def test_decoupling_rail_covers_its_tallest_unit(first, second):
    layout = decoupling.layout(decoupling.Sizes(rf_bias=first, cascode_bias=second, lo=10000))
    rail = [rect for rect in layout.rects if rect.layer == "m4"][0]
    assert rail.height == passives.plate_size(20000)


def test_cells_are_registered_and_the_mixer_takes_their_netlists():
    table = sizes.read()
    assert {"gate_bias", "coupling", "decoupling"} <= set(CELLS)
    bias, coupled, decoupled = table_sizes()
    assert mixer.gate_bias(table).spice() == gate_bias.netlist(bias, "mixer_gate_bias").spice()
    assert mixer.coupling(table).spice() == coupling.netlist(coupled, "mixer_coupling").spice()
    assert mixer.decoupling(table).spice() == decoupling.netlist(decoupled, "mixer_decoupling").spice()
    assert [device.nodes for device in mixer.decoupling(table).devices] == [
        ("VB", "VSS"), ("VBB", "VDD"), ("VBC", "VSS"), ("LOCM", "VSS")]


# gate bias string

def test_string_length_counts_every_segment_head():
    bias = mixer.gate_bias_sizes(sizes.read())
    assert (bias.segments, bias.segment_length) == (8, 42270)
    # eight segments of 278 ohm of heads and 230 ohm per um: 2224 + 230 x 338.16 = 80000.8 ohm at tt
    resistance = bias.segments * sizing.UNIT_END_OHM + sizing.UNIT_OHM_PER_UM * bias.length / 1000
    assert 80e3 <= resistance < 80e3 + bias.segments * 1.15
    # a string that left out the extra heads would be 7 x 278 ohm over
    assert sizing.UNIT_END_OHM + sizing.UNIT_OHM_PER_UM * bias.length / 1000 < 80e3 - 1900


def test_string_netlist_is_two_series_strings():
    cell = gate_bias.netlist(gate_bias.Sizes())
    for side in ("P", "N"):
        string = [device for device in cell.devices if device.name.startswith(f"R{side}")]
        assert (string[0].nodes[0], string[-1].nodes[1]) == ("VB", f"G{side}")
        assert all(a.nodes[1] == b.nodes[0] for a, b in zip(string, string[1:]))
        assert all(device.nodes[2] == "VSS" and device.params == (("l", "42.27"),) for device in string)


def test_string_resistance_at_tt_keeps_80_kohm(tmp_path):
    bias = mixer.gate_bias_sizes(sizes.read())
    # the single unit that gives the design's 80 kohm at tt, 346.62 um
    single = sizing.grid(sizing.resistor_length(sizing.DESIGN.gate_bias), up=True)
    deck = (f"gate bias string\n{typical()}\n{gate_bias.netlist(bias).spice()}\n"
            f"vb vb 0 1\nvgp gp 0 0\nvgn gn 0 0\nxstring vb gp gn 0 gate_bias\n"
            f"vunit unit 0 1\nxunit unit 0 0 sky130_fd_pr__res_high_po_1p41 l={single}\n"
            f".control\nop\nlet string = 1/i(vgp)\nlet unit = -1/i(vunit)\n"
            f"echo \"string = $&string\"\necho \"unit = $&unit\"\n.endc\n.end\n")
    found = spice(tmp_path, "string", deck, ("string", "unit"))
    assert found["string"] >= 80e3
    assert found["string"] == pytest.approx(found["unit"], rel=1e-4)


# read back from the GDS

def test_resistor_array_matches_the_drawn_pads(built):
    folder, layouts = built
    bias = mixer.gate_bias_sizes(sizes.read())
    (name, shapes), = instances(folder / "gds" / "gate_bias.gds", "gate_bias")
    assert name.startswith(gate_bias.RESISTOR)
    count, length = 2 * bias.segments, bias.segment_length
    height = length + 2 * gate_bias.END
    pitch, width = gate_bias.PITCH, gate_bias.WIDTH
    assert shapes["poly"] == [(i * pitch, 0, i * pitch + width, height) for i in range(count)]
    assert shapes["polyres"] == [(i * pitch, gate_bias.END, i * pitch + width, gate_bias.END + length)
                                 for i in range(count)]
    assert shapes["m1"] == sorted(gate_bias.pad(i, top, height) for i in range(count) for top in (False, True))


@pytest.mark.parametrize("cell, sides", [("coupling", [15670] * 8), ("decoupling", [10000, 20000, 20000, 20000])])
def test_mim_units_match_their_placed_shapes(built, cell, sides):
    folder, layouts = built
    found = instances(folder / "gds" / f"{cell}.gds", cell)
    assert all(name.startswith(passives.MIM) and len(shapes["capm2"]) == 1 for name, shapes in found)
    assert sorted(shapes["capm2"][0][2] - shapes["capm2"][0][0] for _, shapes in found) == sides
    strips = {orientation: side for side, orientation in passives.STRIP_SIDES.items()}
    expected = []
    for device in layouts[cell].generated:
        side = round(dict(device.parameters)["w"] * 1000)
        unit = passives.place_mim(Layout("probe"), side, device.x, device.y, strips[device.orientation])
        inset = passives.PLATE_SURROUND
        square = (unit.plate[0] + inset, unit.plate[1] + inset, unit.plate[2] - inset, unit.plate[3] - inset)
        expected.append({"capm2": [square], "m4": [unit.bottom], "m5": sorted([unit.top, unit.strip])})
    drawn = ({layer: shapes[layer] for layer in ("capm2", "m4", "m5")} for _, shapes in found)
    assert sorted(drawn, key=itemgetter("capm2")) == sorted(expected, key=itemgetter("capm2"))


def test_odd_side_grows_by_one_step():
    assert (passives.drawn_side(15665), passives.drawn_side(20000)) == (15670, 20000)


# coupling capacitance

@pytest.fixture(scope="module")
def coupled(built, tmp_path_factory):
    """Capacitance in F from each gate to its RF pin and to the substrate, from Magic's extraction at tt."""
    folder, _ = built
    netlist = extraction.parse(magic.extract(folder / "gds" / "coupling.gds", "coupling", folder / "x").read_text())
    netlist.ports.append(extraction.SUBSTRATE)
    run = tmp_path_factory.mktemp("coupled")
    found = {}
    for gate, pin in (("GP", "RFP"), ("GN", "RFN")):
        sources = "\n".join(f"v{net} {net} 0 0" + (" ac 1" if net == gate else "") for net in netlist.ports)
        deck = (f"coupling\n{typical()}\n{netlist.spice()}\n{sources}\n"
                f"x1 {' '.join(netlist.ports)} coupling\n"
                f".control\nac lin 1 1meg 1meg\nlet coupling = mag(i(v{pin}))/(2*pi*1e6)\n"
                f"let substrate = mag(i(v{extraction.SUBSTRATE}))/(2*pi*1e6)\n"
                f"echo \"coupling = $&coupling\"\necho \"substrate = $&substrate\"\n.endc\n.end\n")
        found[gate] = spice(run, gate, deck, ("coupling", "substrate"))
    return found


def hand_value(built, gate):
    """2 fF/um2 over the capm2 read back from one side's block."""
    folder, _ = built
    middle = coupling.block_width(mixer.coupling_sizes(sizes.read()))
    area = 0
    for _, shapes in instances(folder / "gds" / "coupling.gds", "coupling"):
        (x0, y0, x1, y1), = shapes["capm2"]
        if (x1 <= middle) == (gate == "GP"):
            area += (x1 - x0) * (y1 - y0) / 1e6
    return MIM_F_PER_UM2 * area


@pytest.mark.parametrize("gate", ["GP", "GN"])
def test_coupling_agrees_with_the_drawn_area(built, coupled, gate):
    hand = hand_value(built, gate)
    # four units of 15.67 um a side, as the generator draws the table's 15.665 um
    assert hand == pytest.approx(MIM_F_PER_UM2 * 4 * 15.67 ** 2, rel=1e-6)
    assert coupled[gate]["coupling"] == pytest.approx(hand, rel=0.1)
    assert coupled[gate]["substrate"] < 0.005 * coupled[gate]["coupling"]


@pytest.mark.parametrize("scale", [0.5, 2])
def test_hand_value_catches_a_factor_of_two(built, coupled, scale):
    assert coupled["GP"]["coupling"] != pytest.approx(scale * hand_value(built, "GP"), rel=0.1)


@pytest.mark.parametrize("deck", ["broken\nxnone a b nomodel\n.end\n",
                                  "quiet\nr1 a 0 1k\n.control\nop\necho \"coupling = 1\"\n.endc\n.end\n"])
def test_spice_without_every_result_fails(tmp_path, deck):
    with pytest.raises(AssertionError):
        spice(tmp_path, "broken", deck, ("coupling", "substrate"))
