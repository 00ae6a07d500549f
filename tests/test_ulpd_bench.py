import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from fesmixcells import sizes
from fesmixcells.kit import kit_root
from fesmixcells.sizing import mixer, ulpd
from fesmixcells.sizing.operating_point import run
from tests import post_command

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ulpd.py"
CASE = Path(__file__).parent / "cases" / "ulpd_tt" / "netlist.spice"

NAMES = {"z_err_pct", "z_err_1g_pct", "z_err_matrix_pct", "z_dc_ohm", "z_slope_ohm", "dc_err_pct", "z_10g_ohm",
         "coefficient_r", "coefficient_x", "coefficient_a", "coefficient_b", "coefficient_c",
         "model_gm1", "model_gm2", "model_gds1", "model_gds2", "model_cgs1", "model_cgs2", "model_cgd1", "model_cgd2"}

spec = importlib.util.spec_from_file_location("ulpd_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def header(folder):
    path = Path(folder) / "header.spice"
    library = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    path.write_text(f".lib {library} tt\n.temp 27\n")
    return path


def invoke(folder, **settings):
    """The bench as signoff starts it, with a made-up run folder under the test's own."""
    return post_command.run(BENCH, {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(folder / "header.spice"),
                                    "SIGNOFF_NETLIST": str(CASE), "SIGNOFF_VDD": "1.8", **settings})


def refused(result, code, words):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == code, result.stderr
    assert len(lines) == 1 and lines[0].startswith("ulpd bench: ") and words in lines[0], result.stderr
    assert result.stdout == ""


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The case netlist run by operating_point at tt and at the bench's own current."""
    folder = tmp_path_factory.mktemp("ulpd_bench")
    current = mixer.planned(sizes.read())["quad"]
    return run(folder / "run", header(folder), CASE, current)


def changed(case, **arrays):
    return {**case, **arrays}


def test_case_gives_every_figure_within_the_stretch_limit(case):
    found = bench.figures(case)
    assert set(found) == NAMES
    assert all(math.isfinite(value) for value in found.values())
    assert found["z_err_pct"] < 10
    assert found["z_err_1g_pct"] <= found["z_err_pct"]
    assert found["dc_err_pct"] < 2
    assert found["z_10g_ohm"] == pytest.approx(abs(case["impedance"][-1]), rel=1e-12)


def test_error_at_1ghz_counts_in_the_if_band(case):
    impedance = case["impedance"].copy()
    point = int(np.flatnonzero(case["frequencies"] == 1e9)[0])
    impedance[point] *= 0.5
    found = bench.figures(changed(case, impedance=impedance))
    assert found["z_err_1g_pct"] > 50
    assert found["z_err_pct"] == found["z_err_1g_pct"]


def test_error_just_above_1ghz_stays_out_of_the_if_band(case):
    impedance = case["impedance"].copy()
    point = int(np.flatnonzero(case["frequencies"] > 1e9)[0])
    impedance[point] *= 0.5
    found = bench.figures(changed(case, impedance=impedance))
    assert found["z_err_1g_pct"] == bench.figures(case)["z_err_1g_pct"]
    assert found["z_err_pct"] > 50


def test_figures_do_not_depend_on_the_order_of_the_sweep(case):
    forward = bench.figures(case)
    backward = bench.figures(changed(case, frequencies=case["frequencies"][::-1], impedance=case["impedance"][::-1]))
    assert backward == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize("top", [5e9, None])
def test_sweep_without_its_10ghz_point_fails(case, top):
    keep = case["frequencies"] <= (top or 0)
    with pytest.raises(ulpd.ModelError, match="does not end"):
        bench.figures(changed(case, frequencies=case["frequencies"][keep], impedance=case["impedance"][keep]))


def test_bench_prints_the_figures_of_its_run(case, tmp_path):
    header(tmp_path)
    result = invoke(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert printed == pytest.approx(bench.figures(case), rel=1e-5)


@pytest.mark.parametrize("supply", ["1.8V", "", "nan", "inf", "0", "-1.8"])
def test_garbled_supply_is_refused(tmp_path, supply):
    refused(invoke(tmp_path, SIGNOFF_VDD=supply), 2, "SIGNOFF_VDD")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("setting", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_unset_setting_is_refused(tmp_path, setting):
    refused(invoke(tmp_path, **{setting: None}), 2, f"'{setting}' is not set")
    assert not (tmp_path / "run").exists()


def test_missing_netlist_is_refused(tmp_path):
    refused(invoke(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "ulpd.spice")), 1, "no netlist")
    assert not (tmp_path / "run").exists()


def test_netlist_without_the_cell_is_refused(tmp_path):
    netlist = tmp_path / "ulpd.spice"
    netlist.write_text(CASE.read_text().replace(".subckt ulpd", ".subckt other"))
    refused(invoke(tmp_path, SIGNOFF_NETLIST=str(netlist)), 1, "no devices of ulpd")


# a shorted dummy at each end of both rows, as Magic extracts them from the drawn cell
DUMMIES = """XD1 A A A A sky130_fd_pr__pfet_01v8 L=0.15 W=2.5
XD2 A A A A sky130_fd_pr__pfet_01v8 L=0.15 W=2.5
XD3 K K K K sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XD4 M M M K sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
"""


def test_bench_runs_on_a_netlist_with_shorted_dummies(case, tmp_path):
    header(tmp_path)
    netlist = tmp_path / "ulpd.spice"
    netlist.write_text(CASE.read_text().replace(".ends ulpd", DUMMIES + ".ends ulpd"))
    result = invoke(tmp_path, SIGNOFF_NETLIST=str(netlist))
    assert result.returncode == 0, result.stderr
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert set(printed) == NAMES

    # the dummy on M loads K and M, as the model must count
    assert printed["model_cgd2"] > bench.figures(case)["model_cgd2"]
