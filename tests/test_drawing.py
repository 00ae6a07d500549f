import math

import pytest

from fesmixcells import magic, sizes
from fesmixcells.geometry import Layout
from fesmixcells.mixer import pair_sizes
from fesmixcells.primitives import bleed, pair, quad, stack
from fesmixcells.sizing import drawing
from fesmixcells.sizing.drawing import StudyError
from fesmixcells.sizing.mixer import ngspice
from fesmixcells.sizing.operating_point import SPICEINIT


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawing")
    table = sizes.read()
    return {(v.row, v.name): drawing.study(v, table, folder) for v in drawing.VARIANTS}


def test_drain_to_source_against_sidewall_hand_calculation(results):
    # plain pair row: 28 drain strips, each beside two source strips on li and on metal 1
    # magic's sidewall coupling is cap * length / (separation + offset), in aF with um
    li = 25.5 * 2.54 / (0.26 + 0.14)
    m1 = 44 * 2.5 / (0.20 + 0.25)
    hand = 28 * 2 * (li + m1) / 1000
    extracted = results[("pair", "plain")]["parts"]["terminal"]
    assert hand == pytest.approx(22.75, abs=0.01)
    assert extracted == pytest.approx(hand, rel=0.15)
    # per um of the 140 um device
    assert 1000 * extracted / 140 == pytest.approx(1000 * hand / 140, rel=0.15)


def test_drain_diffusion_against_hand_calculation(results):
    # 28 drain strips of 2.5 um by the 0.28 um between two gates
    assert results[("pair", "plain")]["x_area"] == pytest.approx(28 * 2.5 * 0.28, rel=1e-6)


def test_chosen_rows_equal_on_both_x_and_under_the_plain_rows(results):
    chosen = [r for r in results.values() if r["variant"].chosen]
    assert sorted(r["variant"].row for r in chosen) == ["bleed", "pair", "quad"]
    xp = sum(r["parts"]["total"] for r in chosen)
    xn = sum(r["other_total"] for r in chosen)
    assert abs(xp - xn) < 1.0
    plain = sum(r["parts"]["total"] for (row, name), r in results.items() if name == "plain")
    assert xp < plain


def test_chosen_drawings_are_the_cells_drawings():
    cells = {"pair": pair, "quad": quad, "bleed": bleed}
    chosen = [v for v in drawing.VARIANTS if v.chosen]
    assert len(chosen) == 3
    for v in chosen:
        assert drawing.drawing_of(v) == cells[v.row].DRAWING


def test_source_strip_against_hand_calculation():
    strip = drawing.Strips("n", 2500, 150, ("S", "D", "S"), ("G", "G"), (True, True), frozenset(), 55)
    # 7 contact and 7 mcon cuts along 2.38 um, metal 1 of 0.23 um, current leaving at one end
    metal = 185 / 7 + 9.3 / 7 + 0.125 * 2.5 / 0.23 / 3
    li = 185 / 7 + 12.8 * 2.5 / 0.17 / 3 + 9.3
    assert drawing.strip_resistance(strip, False) == pytest.approx(metal, rel=1e-9)
    assert drawing.strip_resistance(strip, True) == pytest.approx(li, rel=1e-9)
    # two fingers into two outer strips: half the current each
    assert drawing.source_resistance([strip], "S", ("G",)) == pytest.approx(metal / 2, rel=1e-9)


def test_pair_source_and_gate_against_hand_calculation(results):
    # each device: 4 island ends carry one finger and 52 inner strips two, of 56 fingers
    metal = 185 / 7 + 9.3 / 7 + 0.125 * 2.5 / 0.23 / 3
    assert results[("pair", "li_drains")]["source_resistance"] == pytest.approx(
        metal * (4 * 1 + 26 * 4) / 56 ** 2, rel=1e-6)
    # finger poly over 3, 0.15 um of poly to the bar, 34 poly contacts on a bar of 28 fingers
    finger = 48.2 * 2.5 / 0.15 / 3 + 48.2 + 152 * 28 / 34
    assert results[("pair", "li_drains")]["gate_resistance"] == pytest.approx(finger / 56, rel=0.01)


def test_pair_source_path_is_the_cells_own_count(results):
    drawn = stack.draw(pair.cell(pair_sizes(sizes.read()), "pair_li_drains", pair.DRAWING))
    found = results[("pair", "li_drains")]["path_resistance"]
    assert found == {net: pytest.approx(stack.resistance(drawn, net), rel=1e-9) for net in ("SP", "SN")}
    assert max(found.values()) <= 0.25
    for key in (("pair", "plain"), ("quad", "m1"), ("bleed", "li_drains")):
        assert "path_resistance" not in results[key]
    assert "| pair | li_drains | 19.60 | 155.7 | 0.97 | " in drawing.report(list(results.values()))


def test_contact_cuts_against_the_gds(tmp_path):
    layout = pair.layout(pair_sizes(sizes.read()), "pair_cuts")
    magic.write(layout, tmp_path)
    import klayout.db as db

    gds = db.Layout()
    gds.read(str(tmp_path / "gds" / "pair_cuts.gds"))
    top = gds.cell("pair_cuts")
    licon = db.Region(top.begin_shapes_rec(gds.layer(66, 44)))
    diffusion = db.Region(top.begin_shapes_rec(gds.layer(65, 20)))
    # four islands of 28 fingers and two dummies hold 31 strips each
    assert (licon & diffusion).count() == 4 * 31 * drawing.cuts(2500 - 120, drawing.CUT_PITCH["licon"])
    assert drawing.cuts(2380, 340) == 7


def test_line_impedance_against_ladder(tmp_path):
    resistance, capacitance, frequency = 10e3, 20e-15, 2.5e9
    sections = 400
    lines = ["rc line", "iin 0 n0 dc 0 ac 1"]
    for k in range(sections):
        lines.append(f"r{k} n{k} n{k + 1} {resistance / sections}")
        # half a section's capacitance at each end of the line
        share = 0.5 if k == 0 else 1.0
        lines.append(f"c{k} n{k} 0 {share * capacitance / sections}")
    lines.append(f"c{sections} n{sections} 0 {0.5 * capacitance / sections}")
    lines += [".control", f"ac lin 1 {frequency} {frequency}", "print real(v(n0)) imag(v(n0))", ".endc", ".end"]
    (tmp_path / "line.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    out = ngspice(tmp_path, "line.sp")
    values = {}
    for line in out.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in ("real(v(n0))", "imag(v(n0))"):
            values[fields[0][:4]] = float(fields[2])
    assert set(values) == {"real", "imag"}, out
    z = drawing.line_impedance(resistance, capacitance, frequency)
    assert z.real == pytest.approx(values["real"], rel=0.01)
    assert z.imag == pytest.approx(values["imag"], rel=0.01)
    assert drawing.line_impedance(resistance, capacitance, 1.0).real == pytest.approx(resistance / 3, rel=1e-6)


def test_area_against_the_drawn_box(tmp_path):
    layout = Layout("box_area")
    layout.add("m1", 0, 0, 4000, 2500)
    layout.add("li", -500, 1000, 1000, 3000)
    magic.write(layout, tmp_path)
    x0, y0, x1, y1 = layout.bbox()
    assert drawing.gds_area(tmp_path / "gds" / "box_area.gds", "box_area") == pytest.approx(
        (x1 - x0) * (y1 - y0) / 1e6, rel=1e-9)
    assert drawing.gds_area(tmp_path / "gds" / "box_area.gds", "box_area") == pytest.approx(4.5 * 3.0)


def test_capacitance_split_by_what_it_meets():
    capacitances = {("SP", "XP"): 3.0, ("GP", "XP"): 2.0, ("VSS", "XP"): 1.0, ("XN", "XP"): 0.5,
                    ("GN", "XP"): 0.25, ("GN", "SP"): 9.0}
    parts = drawing.split(capacitances, "XP", "XN", ("SP",), ("GP",))
    assert parts == {"terminal": 3.0, "gate": 2.0, "body": 1.0, "other_x": 0.5, "rest": 0.25, "total": 6.75}
    with pytest.raises(StudyError, match="no capacitance on XQ"):
        drawing.split(capacitances, "XQ", "XN", ("SP",), ("GP",))


def test_balance_against_the_capacitances():
    capacitances = {("GP", "SP"): 3.0, ("GN", "GP"): 2.0, ("GP", "VSS"): 1.0, ("GN", "SN"): 4.0, ("GN", "SP"): 0.5}
    assert drawing.balance(capacitances, "pair") == {"GP": 6.0, "GN": 6.5, "GP-SP": 3.0, "GP-SN": 0.0,
                                                     "GN-SP": 0.5, "GN-SN": 4.0}
    quad_caps = {("IFP", "LOP"): 1.5, ("IFN", "LOP"): 1.25, ("IFN", "LON"): 1.0}
    assert drawing.balance(quad_caps, "quad") == {"LOP-IFP": 1.5, "LOP-IFN": 1.25, "LON-IFP": 0.0, "LON-IFN": 1.0}
    with pytest.raises(StudyError, match="no capacitance on GN"):
        drawing.balance({("GP", "SP"): 3.0}, "pair")


NETLIST = """* NGSPICE file created from pair.ext - technology: sky130A

.subckt pair XP XN GP SP VSS
X0 XP GP SP VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
C0 SP XP 0.25846f
C1 XP SP 1.5f
C2 w_1_2# VSUBS 9.2f $ **FLOATING
.ends
"""


def test_netlist_read():
    capacitances, devices = drawing.read_netlist(NETLIST)
    assert capacitances[("SP", "XP")] == pytest.approx(1.75846)
    assert capacitances[("VSUBS", "w_1_2#")] == pytest.approx(9.2)
    assert drawing.junction(devices, "XP") == (pytest.approx(0.35), pytest.approx(2.78))
    assert drawing.junction(devices, "SP") == (pytest.approx(0.35), pytest.approx(2.78))


@pytest.mark.parametrize("old, new, message", [
    ("0.25846f", "0.25846x", "cannot read the value"),
    ("C0 SP XP 0.25846f", "C0 SP XP", "two nets and a value"),
    ("C1 XP SP 1.5f", "R1 XP SP 1.5", "unread line"),
    ("ad=0.35 ", "", "ad, as, pd, ps and w"),
    ("ad=0.35", "ad0.35", "unread device field"),
    (".ends\n", "", "no complete subcircuit"),
])
def test_garbled_netlist_refused(old, new, message):
    assert old in NETLIST
    with pytest.raises(StudyError, match=message):
        drawing.read_netlist(NETLIST.replace(old, new))


def test_missing_inputs_refused(tmp_path):
    with pytest.raises(StudyError, match="no GDS"):
        drawing.gds_area(tmp_path / "none.gds", "none")
    with pytest.raises(magic.MagicError, match="no GDS"):
        magic.extract(tmp_path / "none.gds", "none", tmp_path)
    layout = Layout("lonely")
    layout.add("m1", 0, 0, 1000, 1000)
    magic.write(layout, tmp_path)
    with pytest.raises(StudyError, match="no cell other"):
        drawing.gds_area(tmp_path / "gds" / "lonely.gds", "other")
    with pytest.raises(magic.MagicError, match="no netlist"):
        magic.extract(tmp_path / "gds" / "lonely.gds", "other", tmp_path / "extract")
    with pytest.raises(StudyError, match="no device"):
        drawing.junction([], "XP")


def test_strip_without_contact_refused():
    strip = drawing.Strips("n", 250, 150, ("S", "D", "S"), ("G", "G"), (True, True), frozenset(), 55)
    with pytest.raises(StudyError, match="holds no contact"):
        drawing.strip_resistance(strip, False)
    with pytest.raises(StudyError, match="no finger"):
        drawing.source_resistance([strip], "S", ("H",))
    assert math.isfinite(drawing.gate_resistance([strip], "G", "D"))
