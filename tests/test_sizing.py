import dataclasses
import math
import subprocess

import numpy as np
import pytest

from fesmixcells import mixer, sizes
from fesmixcells.sizing import mixer as sizing

CORNERS = {corner["name"]: corner for corner in sizing.corners()}


def slope_of_bank(folder, corner, table):
    """Rs of the drawn bank from the slope of a DC sweep, apart from the sizing's deck."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(sizing.SPICEINIT)
    (folder / "header.spice").write_text(sizing.header(corner))
    (folder / "cells.spice").write_text(mixer.degeneration(table).spice())
    (folder / "bank.sp").write_text("\n".join((
        "degeneration bank slope", ".include header.spice", ".include cells.spice",
        "I1 0 a DC 1m", "I2 0 b DC 1m", "X1 a b 0 mixer_degeneration",
        ".control", "dc I1 1.5m 2m 0.5m", "wrdata bank.txt v(a)", ".endc", ".end", "")))
    subprocess.run(["ngspice", "-b", "bank.sp"], cwd=folder, check=True, capture_output=True)
    table = np.loadtxt(folder / "bank.txt")
    return (table[1, 1] - table[0, 1]) / (table[1, 0] - table[0, 0])


@pytest.mark.parametrize("name", ["ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_drawn_rs_agrees_with_a_sweep_of_the_bank(tmp_path, name):
    table = sizes.read()
    values = sizing.simulate(CORNERS[name], tmp_path / "sizing", table)
    drawn = sizing.figures(CORNERS[name], values)["rs_ohm"]
    assert drawn == pytest.approx(slope_of_bank(tmp_path / "sweep", CORNERS[name], table), rel=0.02)


def test_drawn_rs_moves_with_the_resistor_corner(tmp_path):
    table = sizes.read()
    high = sizing.figures(CORNERS["ss_cold"], sizing.simulate(CORNERS["ss_cold"], tmp_path / "ss", table))["rs_ohm"]
    low = sizing.figures(CORNERS["ff_cold"], sizing.simulate(CORNERS["ff_cold"], tmp_path / "ff", table))["rs_ohm"]
    nominal = sizing.DESIGN.degeneration
    assert high > 1.05 * nominal > 0.95 * nominal > low


def test_gain_formula_against_a_hand_calculation():
    # gm_eff = 20m / 1.5 = 13.333 mS; divider 2 / 2.2 = 0.90909; node X 8m / |10m + j 1.885m| = 0.78616
    # gain = 0.63662 * 13.333e-3 * 400 * 0.90909 * 0.78616 * 0.95 = 2.3052
    arguments = dict(gm=20e-3, rs=25, r_load=400, coupling=2e-12, c_gate=200e-15, g_quad=8e-3, g_x=2e-3,
                     c_x=120e-15, frequency=2.5e9, lo_factor=0.95)
    hand = 2.3052
    assert sizing.predicted_gain(**arguments) == pytest.approx(hand, rel=2e-4)

    # a swapped divider or a node-X factor on the wrong conductance lies far outside
    swapped = dict(arguments, coupling=200e-15, c_gate=2e-12)
    wrong = dict(arguments, g_quad=2e-3, g_x=8e-3)
    for mistaken in (swapped, wrong):
        assert abs(sizing.predicted_gain(**mistaken) / hand - 1) > 0.1


def test_floor_against_a_hand_calculation():
    # 1.5 * 120 fF * 0.281 V * 2 pi * 2.25 GHz = 0.7150 mA, with the single-ended LO peak
    assert sizing.floor(120e-15, 0.562, 2.25e9) == pytest.approx(0.7150e-3, rel=1e-3)


def test_switching_factor_ends():
    assert sizing.switching(0.562, 1e-6) == pytest.approx(1, abs=1e-9)
    assert sizing.switching(0.562, 0.562) == pytest.approx(math.pi / 4)
    assert sizing.switching(0.562, 0.2) > sizing.switching(0.562, 0.3)


def test_planned_currents_from_the_mirror_ratios():
    # 100 uA * 2 / 8 / 4 = 6.25 uA a finger; 10 fingers into a 1 to 28 replica gives 1.75 mA
    currents = sizing.planned(sizes.read())
    assert currents["pair"] == pytest.approx(1.75e-3)
    assert currents["bleed"] == pytest.approx(40 * 25e-6)
    assert currents["quad"] == pytest.approx(1.75e-3 - 1.0e-3)


def test_derive_refuses_a_replica_ratio_that_does_not_divide():
    with pytest.raises(sizes.SizesError, match="replica ratio"):
        sizing.derive(sizing.Design(replica_ratio=27))


def test_overrides_refuse_unknown_names_and_words():
    assert sizing.overrides(["quad_current=0.7e-3"]).quad_current == 0.7e-3
    with pytest.raises(sizing.SizingError, match="does not set a field"):
        sizing.overrides(["quad=1"])
    with pytest.raises(sizing.SizingError, match="is not a number"):
        sizing.overrides(["quad_current=small"])


WHOLE = [field.name for field in dataclasses.fields(sizing.Design) if field.type is int]
REAL = [field.name for field in dataclasses.fields(sizing.Design) if field.type is float]


@pytest.mark.parametrize("name", WHOLE)
def test_every_count_needs_a_whole_number(name):
    assert getattr(sizing.overrides([f"{name}=2"]), name) == 2
    with pytest.raises(sizing.SizingError, match=f"is not a whole number, which {name} takes"):
        sizing.overrides([f"{name}=2.5"])


@pytest.mark.parametrize("name", WHOLE)
def test_count_just_under_one_is_refused(name):
    assert getattr(sizing.Design(**{name: 1}), name) == 1
    for value in (0, -1, 1.0, True):
        with pytest.raises(sizing.SizingError, match=f"{name} must be a whole number of 1 or more"):
            sizing.Design(**{name: value})


@pytest.mark.parametrize("name", REAL)
def test_every_real_value_must_be_finite(name):
    for value in (math.nan, math.inf, -math.inf, "1", True):
        with pytest.raises(sizing.SizingError, match=f"{name} must be a finite number"):
            sizing.Design(**{name: value})


@pytest.mark.parametrize("name", [name for name in REAL if name not in sizing.ALLOWANCES])
def test_zero_is_refused_where_a_value_must_be_over_it(name):
    assert getattr(sizing.Design(**{name: 1e-300}), name) == 1e-300
    with pytest.raises(sizing.SizingError, match=f"{name} must be a finite number over zero, not 0.0"):
        sizing.Design(**{name: 0.0})


@pytest.mark.parametrize("name", sizing.ALLOWANCES)
def test_an_allowance_may_be_zero_but_not_negative(name):
    assert getattr(sizing.Design(**{name: 0.0}), name) == 0.0
    with pytest.raises(sizing.SizingError, match=f"{name} must be a finite number of zero or more"):
        sizing.Design(**{name: -1e-18})


def test_every_field_is_a_count_a_value_or_an_allowance():
    assert set(WHOLE) | set(REAL) == set(sizing.Design.__dataclass_fields__)
    assert set(sizing.ALLOWANCES) <= set(REAL)


@pytest.mark.parametrize("setting, message", [
    ("quad_fingers=2.5", "is not a whole number, which quad_fingers takes"),
    ("quad_fingers=0", "quad_fingers must be a whole number of 1 or more"),
    ("degeneration=0", "degeneration must be a finite number over zero"),
    ("degeneration=nan", "degeneration must be a finite number over zero"),
    ("pair_width_um=inf", "pair_width_um must be a finite number over zero"),
    ("route_x=-1e-15", "route_x must be a finite number of zero or more"),
    ("wiring_at_x=-1e-15", "wiring_at_x must be a finite number of zero or more"),
    ("lo_replica_current=3.1e-6", "lo_replica_current = 3.1e-06 A rounds to no mirror finger"),
    ("pair_finger_width_um=1e-310", "the design targets give no sizes table"),
])
def test_bad_setting_ends_in_one_line(tmp_path, capsys, setting, message):
    assert sizing.main(["--predict", str(tmp_path / "run"), "--set", setting]) == 1
    captured = capsys.readouterr()
    assert captured.err.splitlines() == [captured.err.strip()]
    assert captured.err.startswith("sizing: ") and message in captured.err
    assert not (tmp_path / "run" / "sizes.toml").exists()


def test_lo_replica_just_over_half_a_finger_is_sized():
    table = sizing.derive(sizing.Design(lo_replica_current=3.2e-6))
    assert table["mirror"]["lo_replica_fingers"] == 1
    with pytest.raises(sizes.SizesError, match="lo_replica_current"):
        sizing.derive(sizing.Design(lo_replica_current=3.1e-6))


def test_corners_are_the_locked_seven():
    assert list(CORNERS) == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_garbled_corners_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(sizing.SizingError, match="cannot read the corners"):
        sizing.corners(tmp_path / "limits.toml")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="ngspice is not on PATH"):
        sizing.simulate(CORNERS["tt"], tmp_path / "run", sizes.read())


def test_itrim_lowers_each_bleed_by_its_current(tmp_path):
    corner = CORNERS["tt"]
    tmp_path.joinpath(".spiceinit").write_text(sizing.SPICEINIT)
    tmp_path.joinpath("header.spice").write_text(sizing.header(corner))
    tmp_path.joinpath("cells.spice").write_text(mixer.netlist())
    probe = "@m.x{0}.xbleed.xmpc.msky130_fd_pr__pfet_01v8[id]"
    lines = ["trim", ".include header.spice", ".include cells.spice", "VDD vdd 0 1.8"]
    for name, trim in (("open", ""), ("trim", "ITRIM vdd itrim_trim 50u")):
        lines += [f"IREF{name} vdd iref_{name} 100u",
                  f"X{name} vdd 0 iref_{name} 0 0 locm_{name} locm_{name} locm_{name} itrim_{name} ifp_{name} "
                  f"ifn_{name} mixer", trim]
    lines += [".control", "op", f"echo drop = $&{probe.format('open')} $&{probe.format('trim')}", ".endc", ".end", ""]
    tmp_path.joinpath("trim.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    open_bleed, trimmed = (abs(float(word)) for word in result.stdout.split("drop = ")[1].split()[:2])
    assert open_bleed - trimmed == pytest.approx(50e-6, rel=0.1)


def test_replica_and_pair_share_a_bin(tmp_path):
    table = sizes.read()
    tmp_path.joinpath(".spiceinit").write_text(sizing.SPICEINIT)
    tmp_path.joinpath("header.spice").write_text(sizing.header(CORNERS["tt"]))
    tmp_path.joinpath("cells.spice").write_text(mixer.netlist(table))
    replica = table["rf_replica"]["fingers"]
    width = table["pair"]["finger_width_um"]
    tmp_path.joinpath("bin.sp").write_text("\n".join((
        "bin", ".include header.spice", "VG g 0 0.75", "VD d 0 0.25",
        f"XPAIR d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width * table['pair']['fingers']:g} nf={table['pair']['fingers']}",
        f"XREPLICA d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width * replica:g} nf={replica}",
        ".control", "op",
        "echo currents = $&@m.xpair.msky130_fd_pr__nfet_01v8[id] $&@m.xreplica.msky130_fd_pr__nfet_01v8[id]",
        ".endc", ".end", "")))
    result = subprocess.run(["ngspice", "-b", "bin.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    pair, copy = (float(word) for word in result.stdout.split("currents = ")[1].split()[:2])
    assert pair / table["pair"]["fingers"] == pytest.approx(copy / replica, rel=0.01)


@pytest.mark.parametrize("first, second", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_of_each_trade_figure(first, second):
    low = {"conv_gain_db": 4.5, "conv_idd_ma": 3.9, "noise_vn_nv": 2.7, "twotone_iip3_dbm": 2.5, "quad_ma": 0.74,
           "floor_ma": 0.70}
    high = {"conv_gain_db": 6.0, "conv_idd_ma": 4.1, "noise_vn_nv": 3.2, "twotone_iip3_dbm": 4.0, "quad_ma": 0.78,
            "floor_ma": 0.71}
    row = sizing.worst({first: low, second: high})
    assert row["corners"] == {"conv_gain_db": first, "conv_idd_ma": second, "noise_vn_nv": second,
                              "twotone_iip3_dbm": first, "quad_margin": first, "noise_ff_hot": "ff_hot"}
    assert row["noise_ff_hot"] == (high if second == "ff_hot" else low)["noise_vn_nv"]
    assert row["quad_margin"] == pytest.approx(0.74 / 0.70)


def test_trade_figure_missing_at_one_corner_fails():
    figures = {"conv_gain_db": 4.5, "quad_ma": 0.74, "floor_ma": 0.70}
    with pytest.raises(sizing.SizingError, match="conv_gain_db is missing at ff_hot"):
        sizing.worst({"tt": figures, "ff_hot": {"quad_ma": 0.74, "floor_ma": 0.70}})


def test_noise_groups_by_instance():
    shares = {"onoise.m.xdut.xpair.xm1.msky130_fd_pr__nfet_01v8": 0.5,
              "onoise.m.xdut.xloadp.xmn.msky130_fd_pr__nfet_01v8": 0.1,
              "onoise.m.xdut.xloadn.xmn.msky130_fd_pr__nfet_01v8": 0.1,
              "onoise.m.xdut.xloadp.xmp.msky130_fd_pr__pfet_01v8": 0.05,
              "onoise_r.xdut.xdegeneration.xrp0.x0.rbody": 0.25}
    groups = sizing.grouped(shares, 0.2)
    assert groups["RF pair"] == 0.5 and groups["ULPD nfet"] == pytest.approx(0.2)
    assert groups["ULPD pfet"] == 0.05 and groups["degeneration"] == 0.25
    assert groups["flicker, all devices"] == 0.2 and groups["quad"] == 0


def test_noise_outside_every_group_fails():
    with pytest.raises(sizing.SizingError, match="in no group"):
        sizing.grouped({"onoise_r.rsource": 1.0}, 0.0)


def test_crossings_take_the_typical_parameters():
    found = {corner["name"]: corner for corner in sizing.crossings()}
    assert (found["ss_cold_low_passives"]["res"], found["ff_hot_high_passives"]["res"]) == ("low", "high")
    assert found["ff_hot_1v62"]["vdd"] == 1.62
    assert all(corner["params"] == CORNERS["tt"]["params"] for corner in found.values())


def test_crossings_without_a_typical_corner_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(sizing.SizingError, match="has no corner tt"):
        sizing.crossings(path)


def test_degeneration_share_in_closed_form():
    # 8kT Rs at 27 C is 6.630e-19 V2/Hz for 20 ohm; (24/20)^2 = 1.44; over 0.9^2 and 3 nV squared
    row = {"pair_gm_ms": 20.0, "pair_gmbs_ms": 4.0, "rs_ohm": 20.0, "coupling_factor": 0.9, "noise_vn_nv": 3.0}
    assert sizing.degeneration_share(row, 27) == pytest.approx(6.6304e-19 * 1.44 / 0.81 / 9e-18, rel=1e-4)


def test_drawn_rows_replace_their_cells(tmp_path):
    table = sizes.read()
    replaced, parts = sizing.drawn(tmp_path, table)
    assert set(replaced) == set(mixer.DRAWN)
    pair = replaced["mixer_pair"]
    assert pair.startswith(".subckt mixer_pair XP XN GP GN SP SN VSS")
    assert sum(" M=56 mult=56" in line for line in pair.splitlines()) == 2
    named = {line.split()[0]: line.split()[1:4] for line in pair.splitlines() if line.startswith("XM")}
    assert sorted(named["XM1"][::2]) == ["SP", "XP"] and named["XM1"][1] == "GP"
    assert sorted(named["XM2"][::2]) == ["SN", "XN"] and named["XM2"][1] == "GN"
    # the pair, the quad and the bleed put 33.51 fF on XP and 33.58 fF on XN
    wiring = sizing.totals(parts)
    assert set(parts["XP"]) == {"pair", "quad", "bleed"}
    assert wiring["XP"] == pytest.approx(33.51e-15, abs=0.05e-15)
    assert wiring["XN"] == pytest.approx(33.58e-15, abs=0.05e-15)
    assert set(parts["GP"]) == {"pair", "gate_bias", "coupling"}
    text = mixer.netlist(table, replaced, sizing.allowances())
    assert "Croute_XP XP VSS 8e-15" in text and text.count(".subckt mixer_pair ") == 1
    # the degeneration's units and its 16 dummy units, the gate bias strings and the replicas' units
    assert text.count("sky130_fd_pr__res_high_po_1p41") == 2 * 56 + 16 + 16 + 2 + 4


def test_parts_text_gives_each_cell_and_the_sum():
    parts = {"XP": {"pair": 18e-15, "quad": 6e-15}, "GP": {"pair": 27e-15}}
    assert sizing.parts_text(parts) == "XP = 24.00 fF (pair 18.00, quad 6.00)\nGP = 27.00 fF (pair 27.00)\n"
    assert sizing.totals(parts) == pytest.approx({"XP": 24e-15, "GP": 27e-15})


def test_rows_and_crossings_need_predict():
    assert sizing.main(["--rows"]) == 1
    assert sizing.main(["--crossings"]) == 1
    assert sizing.main(["--predict", "x", "--jobs", "0"]) == 1
