import math
from pathlib import Path

import pytest

from fesmixcells import extraction, magic
from fesmixcells.cells import CELLS
from fesmixcells.extraction import ExtractionError
from fesmixcells.primitives import pair
from fesmixcells.sizing import extraction_study as study
from fesmixcells.sizing.extraction_study import StudyError
from fesmixcells.sizing.mixer import SizingError

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# three fingers of one device, the middle one drawn the other way round, and a dummy of two fingers on S
FINGERS = f"""* row, unmerged
.subckt row D G S VSS
X0 D G S VSS {NFET} ad=0.35 pd=2.78 as=0.7125 ps=5.57 w=2.5 l=0.15
X1 S G D VSS {NFET} ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X2 D G S VSS {NFET} ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X3 S S S VSS {NFET} ad=0.7125 pd=5.57 as=23.85 ps=189.08 w=2.5 l=0.15
X4 S S S VSS {NFET} ad=0.35 pd=2.78 as=0 ps=0 w=2.5 l=0.15
C0 D G 13.4f
C1 S VSUBS 0.169p
.ends row
"""

MERGED = f""".subckt row D G S VSS
X0 D G S VSS {NFET} ad=0.35 pd=2.78 as=0.7125 ps=5.57 w=2.5 l=0.15 M=3
X1 S S S VSS {NFET} ad=0.7125 pd=5.57 as=23.85 ps=189.08 w=2.5 l=0.15 M=2
C0 D G 13.4f
C1 S VSUBS 0.169p
.ends row
"""


def merged_device(params):
    words = " ".join(f"{key}={value}" for key, value in params.items())
    return extraction.parse(f".subckt row D G S VSS\nX0 D G S VSS {NFET} w=2.5 l=0.15 {words}\n.ends row\n")


def test_merged_pair_carries_its_count_as_mult(tmp_path):
    draw, _ = CELLS["pair"]
    magic.write(draw(), tmp_path)
    path = extraction.extract(tmp_path / "gds" / "pair.gds", "pair", tmp_path / "merged", pair.PORTS)
    devices = extraction.parse(path.read_text()).devices
    for device in devices:
        assert device.params["mult"] == device.params["M"]
    active = [device for device in devices if device.nodes[1] in ("GP", "GN")]
    assert [int(device.params["mult"]) for device in active] == [56, 56]


@pytest.mark.parametrize("params, message", [({"M": 56}, "mult=None"), ({"M": 56, "mult": 28}, "mult=28")])
def test_check_refuses_a_merged_device_without_its_mult(params, message):
    with pytest.raises(ExtractionError, match=message):
        extraction.check(merged_device(params))


def test_check_passes_single_and_matched_devices():
    extraction.check(merged_device({}))
    extraction.check(merged_device({"M": 56, "mult": 56}))


def test_combine_sums_the_fingers_junctions():
    combined = extraction.combine(extraction.parse(MERGED), extraction.parse(FINGERS))
    device, dummy = combined.devices
    # D: 0.35 + 0.35 + 0.35 and S: 0.7125 + 0.35 + 0.35, each over 3 fingers
    assert float(device.params["ad"]) * 3 == pytest.approx(1.05, rel=1e-5)
    assert float(device.params["as"]) * 3 == pytest.approx(1.4125, rel=1e-5)
    assert float(device.params["ps"]) * 3 == pytest.approx(11.13, rel=1e-5)
    assert device.params["mult"] == "3"
    # the dummy's 0.7125 + 23.85 + 0.35 + 0 split over both terminals of 2 fingers
    assert float(dummy.params["ad"]) == float(dummy.params["as"]) == pytest.approx(24.9125 / 4, rel=1e-5)
    assert extraction.junction_totals(combined)["S"][0] == pytest.approx(1.4125 + 24.9125, rel=1e-5)
    assert combined.capacitors[1] == ("C1", "S", "0", "0.169p")


def test_combine_refuses_a_count_that_disagrees():
    with pytest.raises(ExtractionError, match="merges 4 fingers, and the unmerged netlist has 3"):
        extraction.combine(extraction.parse(MERGED.replace("M=3", "M=4")), extraction.parse(FINGERS))


@pytest.mark.parametrize("text, message", [
    (MERGED.replace("C0 D G 13.4f", "C0 D G"), "unread line"),
    (MERGED.replace(".ends row\n", ""), "no whole subcircuit"),
])
def test_parse_refuses_a_garbled_netlist(text, message):
    with pytest.raises(ExtractionError, match=message):
        extraction.parse(text)


@pytest.mark.parametrize("text, value", [("13.4f", 13.4e-15), ("0.169p", 0.169e-12), ("1.3e-14", 1.3e-14)])
def test_farads(text, value):
    assert extraction.farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["13.4x", "f", "", "1.3e-14f0"])
def test_farads_refuses_garbage(text):
    with pytest.raises(ExtractionError, match="unreadable capacitance"):
        extraction.farads(text)


@pytest.mark.parametrize("a, b, expected", [(1000.0, 999.0005, True), (1000.0, 998.9995, False),
                                             (-2.0, -2.0019, True), (0.0, 0.0, True)])
def test_agree_at_its_bound_in_both_orders(a, b, expected):
    assert study.agree(a, b, 1e-3) is expected
    assert study.agree(b, a, 1e-3) is expected


@pytest.mark.parametrize("value", [None, "1.0", math.nan, math.inf, True])
def test_agree_refuses_a_garbled_value(value):
    with pytest.raises(StudyError, match="not a finite number"):
        study.agree(value, 1.0, 1e-3)


def test_capacitances_agree_at_their_bound_in_both_orders():
    reference = {"XP": 18.77191e-15, "0": 174.79617e-15}
    inside = {"XP": 18.77191e-15 * (1 + 0.9e-6), "0": 174.79617e-15}
    outside = {"XP": 18.77191e-15 * (1 + 1.1e-6), "0": 174.79617e-15}
    for first, second in ((reference, inside), (inside, reference)):
        assert study.capacitances_agree(first, second)
    for first, second in ((reference, outside), (outside, reference)):
        assert not study.capacitances_agree(first, second)
    assert study.differences(reference, outside, 1e-6) == ["XP"]


def test_capacitances_refuse_a_missing_net_or_garbled_value():
    reference = {"XP": 1e-15, "XN": 1e-15}
    assert study.differences(reference, {"XP": 1e-15}, 1e-6) == ["XN"]
    assert not study.capacitances_agree({"XP": 1e-15}, reference)
    with pytest.raises(StudyError):
        study.capacitances_agree(reference, {"XP": 1e-15, "XN": "1f"})
    with pytest.raises(StudyError):
        study.capacitances_agree(reference, None)


def test_sigma_bound_against_a_hand_calculation():
    # exp(1.96 sqrt(1/78 + 1/78)) = exp(0.313851)
    assert study.sigma_bound(40, 40) == pytest.approx(1.368686, rel=1e-6)
    for count in (1, 40.0, "40", None):
        with pytest.raises(StudyError):
            study.sigma_bound(count, 40)


def test_sigmas_agree_at_the_bound_in_both_orders():
    base = [-1.0, 1.0] * 20
    bound = study.sigma_bound(40, 40)
    for scale, expected in ((bound * (1 - 1e-6), True), (bound * (1 + 1e-6), False)):
        scaled = [scale * value for value in base]
        assert study.sigmas_agree(scaled, base) is expected
        assert study.sigmas_agree(base, scaled) is expected


def test_sigmas_refuse_missing_or_garbled_samples():
    with pytest.raises(StudyError, match="two samples"):
        study.sigmas_agree([1.0], [1.0, 2.0])
    with pytest.raises(StudyError, match="not a finite number"):
        study.sigmas_agree([1.0, math.nan, 2.0], [1.0, 2.0])


def test_internal_nets_pair_by_their_devices():
    signoff = extraction.parse(f""".subckt ulpd A K VSS
X0 m K A A {PFET} w=4 l=0.15
X1 A K m A {PFET} w=4 l=0.15
X2 m A K K {NFET} w=7 l=0.15
C0 A m 3.33075e-15
.ends ulpd
""")
    merged = extraction.parse(f""".subckt ulpd A K VSS
X0 a_87_0# K A A {PFET} w=4 l=0.15 M=2 mult=2
X1 a_87_0# A K K {NFET} w=7 l=0.15
C0 A a_87_0# 3.33075f
.ends ulpd
""")
    names = study.internal_names(signoff, merged)
    assert names == {"a_87_0#": "m"}
    capacitances = study.renamed(extraction.net_capacitance(merged), names)
    assert capacitances == pytest.approx(extraction.net_capacitance(signoff))


def test_internal_nets_that_do_not_pair_are_refused():
    signoff = extraction.parse(f".subckt row D G VSS\nX0 D G m VSS {NFET} w=2.5 l=0.15\n"
                               f"X1 D G n VSS {NFET} w=2.5 l=0.15\n.ends row\n")
    merged = extraction.parse(f".subckt row D G VSS\nX0 D G a_1_1# VSS {NFET} w=2.5 l=0.15\n"
                              f"X1 D G a_2_2# VSS {NFET} w=2.5 l=0.15\n.ends row\n")
    with pytest.raises(StudyError, match="do not pair one to one"):
        study.internal_names(signoff, merged)


def test_untied_substrate_counts_as_ground():
    assert study.renamed({"untied_substrate": 1e-15, "0": 2e-15, "VSUBS": 1e-15}) == {"0": 4e-15}


def test_stripped_mult_is_refused_by_the_check():
    with pytest.raises(ExtractionError):
        extraction.check(study.without_mult(merged_device({"M": 56, "mult": 56})))


def test_twotone_cut_to_one_short_run():
    cut = study.cut_twotone((ROOT / "benches" / "twotone" / "twotone.sp").read_text())
    lines = [line.strip() for line in cut.splitlines()]
    assert [line for line in lines if line.startswith("tran")] == ["tran 1p 41n 0 2p"]
    assert "wrdata twotone.txt vif vrf" in lines
    assert not any("alterparam" in line or "twotone_low" in line for line in lines)
    assert lines[-2:] == [".endc", ".end"]


def test_twotone_cut_refuses_a_changed_deck():
    deck = (ROOT / "benches" / "twotone" / "twotone.sp").read_text()
    with pytest.raises(StudyError, match="two runs"):
        study.cut_twotone(deck.replace("tran 1p 400n 300n 2p", "tran 1p 200n 100n 2p", 1))


def test_study_fails_without_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert study.main([str(tmp_path / "run")]) == 1
    assert "extraction: signoff is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("a, b, expected", [(10.0, 10.0999, True), (10.0, 10.1001, False),
                                             (-12.25, -12.3499, True), (-12.25, -12.3501, False)])
def test_decibels_agree_at_their_bound_in_both_orders(a, b, expected):
    assert study.decibels_agree(a, b) is expected
    assert study.decibels_agree(b, a) is expected


@pytest.mark.parametrize("value", [None, "1.0", math.nan, -math.inf, True])
def test_decibels_agree_refuses_a_missing_or_garbled_value(value):
    for first, second in ((value, 1.0), (1.0, value)):
        with pytest.raises(StudyError, match="not a finite number"):
            study.decibels_agree(first, second)


def test_samples_come_in_seed_order():
    assert study.samples({2: 0.5, 1: -0.25}, range(1, 3)) == [-0.25, 0.5]


def test_samples_refuse_a_missing_seed_or_garbled_value():
    with pytest.raises(StudyError, match="no value for seed 2, 3"):
        study.samples({1: 0.1}, range(1, 4))
    with pytest.raises(StudyError, match="not a finite number"):
        study.samples({1: 0.1, 2: math.nan}, range(1, 3))


def fake_mixer(monkeypatch, failing=(), iip3=None):
    """The mixer section with its runs replaced: each way's cells are the way's name, and the
    runs named in failing raise as ngspice would."""
    iip3 = iip3 or {"signoff": 1.0, "merged": 1.05}

    def run(name, corner, folder, table, cells, seed=None):
        if (cells, name, seed) in failing:
            raise SizingError(f"ngspice failed in {folder}")
        if name == "offset":
            figures = {"vos_mv": (-1) ** seed * seed / 10}
        else:
            figures = {"conv": {"gain_db": 6.0}, "twotone": {"iip3_dbm": iip3[cells]}}[name]
        return figures, 1.0 if cells == "merged" else 2.0

    monkeypatch.setattr(study, "mixer_run", run)
    monkeypatch.setattr(study, "mixer_cells", lambda netlists, way, table: way)
    monkeypatch.setattr(study.sizes, "read", lambda: {})
    return study.mixer_study({}, {"name": "tt", "params": {}}, "unused")


def test_mixer_section_passes_when_every_run_agrees(monkeypatch):
    result = fake_mixer(monkeypatch)
    assert result["failed"] == []
    assert result["offset"]["ratio"] == pytest.approx(1.0)
    assert result["seconds"]["offset"] == {"signoff": 80.0, "merged": 40.0}
    tables = study.mixer_tables(result)
    assert "| IIP3 (dBm) | 1.000 | 1.050 | +0.050 | yes |" in tables
    assert "| offset, 40 runs | 80.0 | 40.0 | 2.00 |" in tables


def test_mixer_section_fails_on_a_figure_apart(monkeypatch):
    result = fake_mixer(monkeypatch, iip3={"signoff": 1.0, "merged": 0.85})
    assert result["failed"] == ["iip3_dbm differs by more than 0.1 dB"]
    assert "| IIP3 (dBm) | 1.000 | 0.850 | -0.150 | NO |" in study.mixer_tables(result)


def test_mixer_section_fails_on_a_failed_run(monkeypatch):
    result = fake_mixer(monkeypatch, failing={("signoff", "twotone", None), ("merged", "offset", 7)})
    assert result["failed"] == ["signoff twotone: ngspice failed in unused/mixer/signoff/twotone",
                                "merged offset seed 7: ngspice failed in unused/mixer/merged/offset/seed7",
                                "iip3_dbm: None is not a finite number", "vos_mv: no value for seed 7"]
    tables = study.mixer_tables(result)
    assert "| IIP3 (dBm) | missing | 1.050 | - | NO |" in tables
    assert "| sigma of vos (mV) | missing | missing | - | NO |" in tables
    assert "| twotone, whole deck | missing | 1.0 | - |" in tables
    assert "| offset, 40 runs | 80.0 | missing | - |" in tables


@pytest.mark.parametrize("text, value", [("13.4f", 13.4e-15), ("1.34e-14", 1.34e-14), ("2.04822k", 2048.22),
                                         ("1.79622K", 1796.22), ("0.5", 0.5)])
def test_numbers_with_a_spice_scale_are_read(text, value):
    assert extraction.number(text, "perimeter") == pytest.approx(value)


@pytest.mark.parametrize("text", ["1x", "k", "1.2.3f", "nan", ""])
def test_unreadable_number_is_refused(text):
    with pytest.raises(extraction.ExtractionError, match="unreadable perimeter"):
        extraction.number(text, "perimeter")


def test_junction_perimeter_in_kilo_is_summed():
    netlist = extraction.parse(".subckt c A B\nX0 A G B B sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.78 as=213.2 "
                               "ps=1.79622k w=1.5 l=0.5\n.ends c\n")
    assert extraction.junction_totals(netlist)["B"] == pytest.approx((213.2, 1796.22))


def test_parse_reads_a_resistor_a_capacitor_and_a_transistor():
    netlist = extraction.parse((Path(__file__).parent / "cases" / "kit_devices.spice").read_text())
    assert [(d.name, d.nodes, d.model) for d in netlist.devices] == [
        ("X0", ["SP", "GP", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8")]
    assert [(d.name, d.nodes, d.params) for d in netlist.passives] == [
        ("X1", ["SP", "VSS", "VSS"], {"l": "1.23"}), ("X2", ["GP", "RFP"], {"l": "15.67", "w": "15.67"})]
    assert netlist.capacitors == [("C0", "GP", "SP", "1.2f")]
    assert "X1 SP VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.23" in netlist.spice()


@pytest.mark.parametrize("line, message", [
    ("X1 SP VSS sky130_fd_pr__res_high_po_1p41 l=1.23", "has 3 terminals"),
    ("X1 SP VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41", "without l"),
    ("X1 SP VSS VSS sky130_fd_pr__res_high_po_1p41 l=abc", "unreadable l"),
    ("X2 GP RFP VSS sky130_fd_pr__cap_mim_m3_2 l=2 w=2", "has 2 terminals"),
    ("X3 GP RFP nokit_cap l=2 w=2", "unknown device model"),
    ("X4 l=2 w=2", "no model")])
def test_parse_refuses_a_garbled_kit_device(line, message):
    with pytest.raises(ExtractionError, match=message):
        extraction.parse(f".subckt probe SP GP RFP VSS\n{line}\n.ends\n")


def test_combine_keeps_every_resistor_unit_and_refuses_a_lost_one():
    head = ".subckt probe SP VSS\n"
    fingers = extraction.parse(head + "X0 SP VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.23\n"
                               "X1 SP VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.23\n.ends\n")
    merged = extraction.parse(head + "X0 SP VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.23 M=2\n.ends\n")
    combined = extraction.combine(merged, fingers)
    assert [d.name for d in combined.passives] == ["X0", "X1"]
    assert "M=" not in combined.spice()
    short = extraction.parse(head + "X0 SP VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.23\n.ends\n")
    with pytest.raises(ExtractionError, match="different numbers of sky130_fd_pr__res_high_po_1p41"):
        extraction.combine(merged, short)


def test_ports_take_the_order_given_and_a_missing_or_extra_port_is_refused():
    netlist = extraction.parse(".subckt coupling GP RFP GN RFN\nC0 GP RFP 1f\n.ends\n")
    assert extraction.ordered(netlist, ("RFP", "RFN", "GP", "GN"), "coupling").spice().startswith(
        ".subckt coupling RFP RFN GP GN\n")
    for ports in (("RFP", "RFN", "GP"), ("RFP", "RFN", "GP", "GN", "VSS"), ("RFP", "RFP", "GP", "GN")):
        netlist = extraction.parse(".subckt coupling GP RFP GN RFN\nC0 GP RFP 1f\n.ends\n")
        with pytest.raises(ExtractionError, match="extracted ports"):
            extraction.ordered(netlist, ports, "coupling")
