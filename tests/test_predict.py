import math
import re

import pytest

from fesmixcells import sizes
from fesmixcells.sizing import mixer as sizing


def row(excess=1.0, difference=0.5, conv=6.0):
    """A corner's checked figures with the switching excess and the prediction's difference from conv given."""
    return {"gain_db": conv + difference, "conv_gain_db": conv,
            "noise_static_gain_db": conv + sizing.SWITCHING_LOSS_DB + excess, "switching_excess_db": excess,
            "quad_ma": 0.75, "floor_ma": 0.9}


@pytest.mark.parametrize("excess", [1.99, -1.99, 0.0])
def test_switching_excess_inside_its_tolerance_passes(excess):
    assert sizing.refusals({"tt": row(excess=excess)}) == []


@pytest.mark.parametrize("excess", [2.01, -2.01])
def test_switching_excess_past_its_tolerance_is_refused(excess):
    assert sizing.refusals({"ff_hot": row(excess=excess)}) == [
        f"ff_hot: static gain {excess:+.2f} dB off conv and pi/2 (tolerance 2 dB)"]


@pytest.mark.parametrize("difference", [1.49, -1.49])
def test_prediction_inside_its_bound_passes(difference):
    assert sizing.refusals({"tt": row(difference=difference)}) == []


@pytest.mark.parametrize("difference", [1.51, -1.51])
def test_prediction_past_its_bound_is_refused(difference):
    assert sizing.refusals({"ss_cold": row(difference=difference)}) == [
        f"ss_cold: prediction {difference:+.2f} dB off conv (bound 1.5 dB)"]


def test_both_checks_past_their_limits_give_one_line():
    assert sizing.refusals({"ff_hot": row(excess=2.12, difference=1.86)}) == [
        "ff_hot: static gain +2.12 dB off conv and pi/2 (tolerance 2 dB), prediction +1.86 dB off conv (bound 1.5 dB)"]


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_only_the_corner_past_its_limit_is_named(order):
    results = {name: row(excess=2.05, difference=1.55) if name == "ff_hot" else row(excess=1.95, difference=1.45)
               for name in order}
    lines = sizing.refusals(results)
    assert len(lines) == 1 and lines[0].startswith("ff_hot: ")


def test_every_corner_past_its_limit_has_its_own_line():
    results = {"tt": row(), "ss_hot": row(excess=2.05), "ff_cold": row(difference=1.66), "ff_hot": row(excess=2.12)}
    assert [line.split(":")[0] for line in sizing.refusals(results)] == ["ss_hot", "ff_cold", "ff_hot"]


@pytest.mark.parametrize("key", sizing.CHECKED)
def test_missing_figure_is_refused(key):
    figures = row()
    del figures[key]
    assert sizing.refusals({"tt": figures}) == [f"tt: {key} missing or not a number, so its gain is not checked"]


@pytest.mark.parametrize("value", [math.nan, "6.0", None])
def test_garbled_figure_is_refused(value):
    figures = dict(row(), conv_gain_db=value)
    lines = sizing.refusals({"tt": figures})
    assert len(lines) == 1 and lines[0].startswith("tt: ")


def fake_predict(results):
    def predict(folder, table, design, jobs=None, found=None, rows=False):
        return results, {}
    return predict


def test_report_ends_with_a_line_for_each_refused_corner(tmp_path, monkeypatch, capsys):
    results = {"tt": row(), "ss_hot": row(excess=2.05), "ff_hot": row(excess=2.12, difference=1.86)}
    monkeypatch.setattr(sizing, "predict", fake_predict(results))
    assert sizing.main(["--predict", str(tmp_path), "--set", "pair_current=1.8e-3"]) == 1
    captured = capsys.readouterr()
    assert "predicted (dB)" in captured.out and "static less conv and pi/2 (dB)" in captured.out
    assert "\ntrade\n" in captured.out
    assert captured.err.splitlines() == [
        "sizing: ss_hot: static gain +2.05 dB off conv and pi/2 (tolerance 2 dB)",
        "sizing: ff_hot: static gain +2.12 dB off conv and pi/2 (tolerance 2 dB), "
        "prediction +1.86 dB off conv (bound 1.5 dB)"]


def test_report_inside_every_limit_ends_well(tmp_path, monkeypatch, capsys):
    results = {"tt": row(excess=1.99, difference=-1.49), "ff_hot": row(excess=-1.99, difference=1.49)}
    monkeypatch.setattr(sizing, "predict", fake_predict(results))
    assert sizing.main(["--predict", str(tmp_path), "--set", "pair_current=1.8e-3"]) == 0
    assert capsys.readouterr().err == ""


def fake_runs(monkeypatch, failing=None):
    def bench(name, corner, folder, table, cells=None):
        if (corner["name"], name) == failing:
            raise sizing.SizingError(f"{corner['name']}: {name} did not run")
        return {"conv": {"gain_db": 6.0}, "noise": {"static_gain_db": 11.0}, "twotone": {"iip3_dbm": 2.0}}[name]

    monkeypatch.setattr(sizing, "bench", bench)
    monkeypatch.setattr(sizing, "simulate", lambda corner, folder, table, design, cells: {})
    monkeypatch.setattr(sizing, "figures", lambda corner, values, design, wiring: {"gain_db": 6.5})


CORNERS = [{"name": "slow"}, {"name": "fast"}]


def test_predict_prints_a_line_as_each_run_ends(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch)
    results, _ = sizing.predict(tmp_path, sizes.read(), found=CORNERS, jobs=2)
    assert set(results) == {"slow", "fast"}
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 8
    found = [re.fullmatch(r"(slow|fast) (conv|noise|twotone|sizing) done, (\d) of 8", line) for line in lines]
    assert all(found)
    assert sorted(int(match[3]) for match in found) == list(range(1, 9))
    assert sorted((match[1], match[2]) for match in found) == sorted(
        (corner["name"], run) for corner in CORNERS for run in ("conv", "noise", "twotone", "sizing"))


def test_predict_names_a_failed_run(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, failing=("fast", "noise"))
    with pytest.raises(sizing.SizingError, match="fast: noise did not run"):
        sizing.predict(tmp_path, sizes.read(), found=CORNERS, jobs=2)
    lines = capsys.readouterr().err.splitlines()
    assert "fast noise failed" in "\n".join(lines)
    assert sum(" failed, " in line for line in lines) == 1


def test_workers_follow_the_processors_this_process_may_use(monkeypatch):
    monkeypatch.setattr(sizing.os, "sched_getaffinity", lambda pid: {2, 5})
    monkeypatch.setattr(sizing.os, "cpu_count", lambda: 64)
    assert sizing.workers() == 2
    assert sizing.workers(3) == 3


def test_predict_takes_its_workers_from_the_affinity(tmp_path, monkeypatch):
    fake_runs(monkeypatch)
    monkeypatch.setattr(sizing.os, "sched_getaffinity", lambda pid: {2, 5})
    monkeypatch.setattr(sizing.os, "cpu_count", lambda: 64)
    sizes_seen = []
    real = sizing.ThreadPoolExecutor

    def pool(max_workers):
        sizes_seen.append(max_workers)
        return real(max_workers=max_workers)

    monkeypatch.setattr(sizing, "ThreadPoolExecutor", pool)
    sizing.predict(tmp_path, sizes.read(), found=CORNERS)
    assert sizes_seen == [2]


def test_help_lists_every_name_that_set_takes(capsys):
    with pytest.raises(SystemExit) as exit:
        sizing.main(["--help"])
    assert exit.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    listed = text.split("--set takes these names: ")[1]
    assert [name.strip() for name in listed.split(",")] == list(sizing.Design.__dataclass_fields__)


HEADROOM = {"pair_vds_v": 0.25, "quad_vds_v": 0.30, "pair_headroom_v": 0.12, "quad_headroom_v": 0.18}


@pytest.mark.parametrize("key, value, part, floor", [
    ("pair_vds_v", 0.199, "pair VDS", 0.20), ("quad_vds_v", 0.149, "quad VDS", 0.15),
    ("pair_headroom_v", -0.001, "pair VDS less Vdsat", 0.0), ("quad_headroom_v", -0.001, "quad VDS less Vdsat", 0.0)])
def test_headroom_just_under_its_floor_is_refused(key, value, part, floor):
    assert sizing.refusals({"tt": {**row(), **HEADROOM, key: value + 0.002}}) == []
    assert sizing.refusals({"ss_cold": {**row(), **HEADROOM, key: value}}) == [
        f"ss_cold: {part} {value:.3f} V under its {floor:.2f} V floor"]


def test_garbled_headroom_is_refused():
    assert sizing.refusals({"tt": {**row(), **HEADROOM, "quad_vds_v": "0.3"}}) == [
        "tt: quad VDS '0.3' is not a number"]


@pytest.mark.parametrize("xp, xn", [(30e-15, 20e-15), (20e-15, 30e-15)])
def test_rows_take_the_larger_x_node_and_the_route(xp, xn):
    assert sizing.wiring_at_x({"XP": xp, "XN": xn, "IFP": 1e-12}, 8e-15) == pytest.approx(38e-15)


@pytest.mark.parametrize("inside", [{"XP": 30e-15}, {"XP": 30e-15, "XN": "20f"}, {}])
def test_rows_without_both_x_nodes_are_refused(inside):
    with pytest.raises(sizing.SizingError, match="no capacitance inside the drawn cells"):
        sizing.wiring_at_x(inside, 8e-15)


def test_merged_devices_take_the_names_of_their_schematic_devices():
    from fesmixcells import extraction
    from fesmixcells.netlist import Subcircuit, mosfet
    schematic = Subcircuit("cell", ("XP", "XN", "VBB", "VBC", "VDD"))
    for name, drain, gate, source in (("MP", "CP", "VBB", "VDD"), ("MPC", "XP", "VBC", "CP"),
                                      ("MN", "CN", "VBB", "VDD"), ("MNC", "XN", "VBC", "CN")):
        schematic.devices.append(mosfet(name, "pfet", drain, gate, source, "VDD", 1000, 150, 1))
    merged = extraction.parse(".subckt cell XP XN VBB VBC VDD\n"
                              "X0 a_1# VBB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                              "X1 XP VBC a_1# VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                              "X2 VDD VBB a_2# VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                              "X3 a_2# VBC XN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    names = [device.name for device in sizing.named(merged, schematic).devices]
    # the two main devices match each other's key, so neither is renamed
    assert names == ["X0", "XMPC", "X2", "XMNC"]
