import copy
import re

import pytest

from fesmixcells import mixer, sizes
from fesmixcells.netlist import CAPACITOR, MODELS, RESISTOR

KIT = set(MODELS.values()) | {RESISTOR, CAPACITOR}


def lines_of(cell):
    return [line.split() for line in cell.spice().splitlines()[1:-1]]


def test_every_instance_fills_its_cell_ports():
    cells = mixer.cells()
    assert {cell for _, cell, _ in mixer.INSTANCES} == set(cells)
    for name, cell, nets in mixer.INSTANCES:
        assert len(nets) == len(cells[cell].ports), name
    assert mixer.netlist().splitlines()[-len(mixer.INSTANCES) - 2] == f".subckt mixer {' '.join(mixer.PORTS)}"


def multipliers(text):
    # ngspice reads parameter names in any case and allows spaces around the equals sign
    return re.findall(r"\b(?:m|mult)\s*=\s*\S+", text, flags=re.IGNORECASE)


def test_only_kit_devices_and_no_multiplier():
    text = mixer.netlist()
    for cell in mixer.cells().values():
        for words in lines_of(cell):
            assert words[0].startswith("X"), words
            model = next(word for word in words if word.startswith("sky130_"))
            assert model in KIT, words
    assert multipliers(text) == []


UNIT = "XM1 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1"


@pytest.mark.parametrize("line, found", [
    (UNIT, []), (f"{UNIT} ad=0.58 as=0.58 pd=8.58 ps=8.58", []), ("XMULT1 A B sky130_fd_pr__res_high_po_1p41 l=3", []),
    (f"{UNIT} M=2", ["M=2"]), (f"{UNIT} MULT=2", ["MULT=2"]), (f"{UNIT} m=2", ["m=2"]), (f"{UNIT} mult=2", ["mult=2"]),
    (f"{UNIT} Mult = 2", ["Mult = 2"]),
])
def test_multiplier_is_caught_in_any_case(line, found):
    assert multipliers(line) == found


def test_degeneration_and_replica_are_separate_units():
    table = sizes.read()
    units = lines_of(mixer.degeneration(table))
    assert len(units) == 2 * table["degeneration"]["units"] == 112
    assert all(words[-1] == f"l={table['degeneration']['unit_length_um']:g}" for words in units)
    # one replica unit for every 28 pair units
    replica = [words for words in lines_of(mixer.rf_replica(table)) if RESISTOR in words]
    assert len(replica) == 2 and all(words[-1] == units[0][-1] for words in replica)


def test_gate_bias_is_at_least_80_kohm_at_tt():
    lines = lines_of(mixer.gate_bias(sizes.read()))
    string = [words for words in lines if words[0].startswith("XRP")]
    lengths = [float(words[-1].split("=")[1]) for words in string]
    # each segment carries 278 ohm of heads and 230 ohm per um at tt: 8 x 278 + 230 x 8 x 42.27 = 80001 ohm
    assert len(string) == 8 and 278 * len(lengths) + 230 * sum(lengths) >= 80e3


def test_coupling_is_at_least_2_pf_a_side():
    table = sizes.read()
    sides = [words for words in lines_of(mixer.coupling(table)) if "RFP" in words]
    width = float(sides[0][-2].split("=")[1])
    # 2 fF/um2 over each side grown by 0.15 um: 4 * 2e-15 * 15.815**2 = 2.0009 pF
    assert len(sides) == 4 and len(sides) * 2e-15 * (width + 0.15) ** 2 >= 2e-12


def test_cells_follow_the_table():
    table = copy.deepcopy(sizes.read())
    table["pair"]["fingers"] = 60
    assert "W=150 nf=60" in mixer.pair(table).spice()
    assert "W=140 nf=56" in mixer.pair(sizes.read()).spice()


def test_loads_take_the_table_sizes():
    text = mixer.load(sizes.read()).spice()
    assert "sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1" in text
    assert "sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4" in text


def test_every_transistor_has_junctions():
    for cell in mixer.cells().values():
        for words in lines_of(cell):
            if "fet_01v8" in " ".join(words):
                params = dict(word.split("=") for word in words if "=" in word)
                assert all(float(params[key]) > 0 for key in ("ad", "as", "pd", "ps")), words


ROUTES = {"XP": 8e-15, "XN": 8e-15, "IFP": 13e-15, "IFN": 13e-15, "GP": 7e-15, "GN": 7e-15}


def test_route_allowances_on_their_nets():
    lines = mixer.netlist(allowances=ROUTES).splitlines()
    assert "Croute_XP XP VSS 8e-15" in lines
    assert "Croute_GN GN VSS 7e-15" in lines
    assert lines[-1] == ".ends mixer"


def test_route_allowance_missing_or_negative_refused():
    assert "Croute_XN XN VSS 0" in mixer.netlist(allowances={**ROUTES, "XN": 0.0})
    for allowances in ({k: v for k, v in ROUTES.items() if k != "IFN"}, {**ROUTES, "XN": -1e-18},
                       {**ROUTES, "GP": "7f"}, {**ROUTES, "LOP": 1e-15}):
        with pytest.raises(sizes.SizesError):
            mixer.netlist(allowances=allowances)


def test_replaced_cell_must_fill_its_ports():
    good = ".subckt mixer_ulpd A K VSS\nR1 A K 1k\n.ends mixer_ulpd\n"
    assert good in mixer.netlist(replaced={"mixer_ulpd": good})
    for name, text in (("mixer_ulpd", good.replace("A K VSS", "K A VSS")), ("mixer_ulpd", "R1 A K 1k\n"),
                       ("mixer_trim", good.replace("mixer_ulpd", "mixer_trim"))):
        with pytest.raises(sizes.SizesError):
            mixer.netlist(replaced={name: text})


def test_every_cell_of_the_mixer_is_drawn_with_the_schematic_ports():
    from fesmixcells.cells import CELLS
    table = sizes.read()
    schematic = mixer.cells(table)
    assert set(mixer.DRAWN) == {cell for _, cell, _ in mixer.INSTANCES}
    for name, (cell, drawer, sized) in mixer.DRAWN.items():
        assert cell in CELLS
        assert drawer.netlist(sized(table), name=name).ports == schematic[name].ports
