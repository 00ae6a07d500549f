import importlib.util
from pathlib import Path

import numpy as np
import pytest

import sympy as sp

from fesmixcells.kit import kit_root
from fesmixcells.primitives import ulpd as cell
from fesmixcells.sizing import ulpd
from fesmixcells.sizing.operating_point import (
    QUANTITIES, OperatingPointError, Instance, instances, matrix_impedance, model_parameters, read_table, read_values,
    required, run, small_signal, totals, wiring)

CASE = Path(__file__).parent / "cases" / "ulpd_tt"
LIMIT = 10


def no_caps(gm1, gds1, gm2, gds2):
    return ulpd.Parameters(gm1, gm2, gds1, gds2, 0.0, 0.0, 0.0, 0.0)


def header(folder):
    path = Path(folder) / "header.spice"
    library = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    path.write_text(f".lib {library} tt\n.temp 27\n")
    return path


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The case netlist simulated at tt by ngspice, with what ngspice printed."""
    folder = tmp_path_factory.mktemp("ulpd_tt")
    result = run(folder / "run", header(folder), CASE / "netlist.spice", ulpd.MIXER_CURRENT)
    result["text"] = (CASE / "netlist.spice").read_text()
    result["printed"] = (folder / "run" / "ngspice.log").read_text()
    result["parameters"] = model_parameters(result["values"], result["devices"], result["caps"])
    return result


def error_of(case, parameters):
    """z_err_pct of the given parameters against the case's .ac run."""
    return ulpd.z_err_pct(case["frequencies"], case["impedance"], ulpd.impedance(parameters, case["frequencies"]))


def test_form_is_two_poles_and_one_zero():
    terms = ulpd.coefficients()
    assert set(terms) == {"R", "X", "A", "B", "C"}
    assert str(terms["R"]) == "r_o1 + r_o2"
    assert str(terms["C"]) == "g_m1*r_o1 + g_m2*r_o2 + 1"


def test_without_capacitance_z_is_the_hand_resistance():
    # hand: Z = (gds1 + gds2) / (gm1 gds2 + gds1 gds2 + gds1 gm2) = 3.18e-3 / 7.35e-6
    hand = 432.6531
    parameters = no_caps(1.6e-3, 2.9e-3, 2.1e-3, 2.8e-4)
    z = ulpd.impedance(parameters, [1e6, 1e9, 1e11])
    assert np.allclose(z.imag, 0)
    assert np.all(np.abs(z.real / hand - 1) < 1e-3)
    assert abs(ulpd.dc_impedance(parameters) / hand - 1) < 1e-3


def test_model_holds_the_ac_run(case):
    assert error_of(case, case["parameters"]) < LIMIT


def test_dc_value_agrees_with_the_dc_sweep(case):
    assert abs(ulpd.dc_impedance(case["parameters"]) / case["slope"] - 1) < 0.02


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the cell is the same circuit with A, K and the two devices exchanged, "
                   "so exchanging every parameter of the two devices gives the same Z")
def test_roles_swapped_fail_the_comparison(case):
    assert error_of(case, case["parameters"].swapped()) > LIMIT


def test_roles_swapped_give_the_same_z(case):
    right = ulpd.impedance(case["parameters"], case["frequencies"])
    swapped = ulpd.impedance(case["parameters"].swapped(), case["frequencies"])
    assert np.allclose(right, swapped, rtol=1e-9)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="exchanging gm and gds together keeps each gm ro and the sum of ro, "
                   "so Z moves by about 2%, under the limit")
def test_conductances_swapped_fail_the_comparison(case):
    p = case["parameters"]
    wrong = ulpd.Parameters(p.gm2, p.gm1, p.gds2, p.gds1, p.cgs1, p.cgs2, p.cgd1, p.cgd2)
    assert error_of(case, wrong) > LIMIT


def test_transconductances_swapped_fail_the_comparison(case):
    p = case["parameters"]
    wrong = ulpd.Parameters(p.gm2, p.gm1, p.gds1, p.gds2, p.cgs1, p.cgs2, p.cgd1, p.cgd2)
    assert error_of(case, wrong) > LIMIT


@pytest.mark.parametrize("cgs, cgd", [(2, 1), (1, 2)])
def test_capacitance_doubled_fails_the_comparison(case, cgs, cgd):
    p = case["parameters"]
    wrong = ulpd.Parameters(p.gm1, p.gm2, p.gds1, p.gds2, p.cgs1 * cgs, p.cgs2 * cgs, p.cgd1 * cgd, p.cgd2 * cgd)
    assert error_of(case, wrong) > LIMIT


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="exchanging the two gate-drain slots moves |Z| by about 2% at 10 GHz")
def test_gate_drain_capacitances_exchanged_fail_the_comparison(case):
    p = case["parameters"]
    wrong = ulpd.Parameters(p.gm1, p.gm2, p.gds1, p.gds2, p.cgs1, p.cgs2, p.cgd2, p.cgd1)
    assert error_of(case, wrong) > LIMIT


@pytest.mark.parametrize("low, high", [(1, 3), (3, 1)])
@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0), (-7.0, 3.0), (3.0, -7.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_z_err_pct_is_the_largest_error_in_either_order(low, high, first, second, order):
    # |Z| falls a hundredfold over the sweep, so the larger relative error is not always the larger error in ohms
    frequencies = np.logspace(7, 10, 5)
    simulated = 1000 / (1 + 1j * frequencies / 1e8)
    modelled = simulated.copy()
    modelled[low] *= 1 + first / 100
    modelled[high] *= 1 + second / 100
    result = ulpd.z_err_pct(frequencies[::order], simulated[::order], modelled[::order])
    assert result == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("simulated, modelled", [
    ([], []), ([1.0, 2.0], [1.0]), ([0.0, 1.0], [1.0, 1.0]), ([np.nan, 1.0], [1.0, 1.0])])
def test_z_err_pct_refuses_bad_input(simulated, modelled):
    with pytest.raises(ulpd.ModelError):
        ulpd.z_err_pct(np.arange(1, len(simulated) + 1), simulated, modelled)


def test_missing_operating_point_value_fails(case):
    devices = case["devices"]
    name = f"{devices[0].name}_gds"
    cut = "\n".join(line for line in case["printed"].splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(OperatingPointError, match=name):
        read_values(cut, required(devices))


@pytest.mark.parametrize("word", ["0.00x1", "nan", "inf"])
def test_garbled_operating_point_value_fails(case, word):
    text = case["printed"].replace("v_m = ", f"v_m = {word}\nignored = ", 1)
    with pytest.raises(OperatingPointError, match="v_m"):
        read_values(text, required(case["devices"]))


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="wrote no"):
        read_table(tmp_path / "ac.txt", 3)
    (tmp_path / "ac.txt").write_text("1e7 -400 0.3\n1e8 garbled\n")
    with pytest.raises(OperatingPointError):
        read_table(tmp_path / "ac.txt", 3)


def test_device_on_the_wrong_nets_fails(case):
    wrong = Instance("x2", "nfet", "M", "K", "A", "K")
    with pytest.raises(OperatingPointError, match="wired"):
        model_parameters(case["values"], case["devices"][:2] + [wrong])


def test_capacitance_on_an_unknown_net_fails(case):
    with pytest.raises(OperatingPointError, match="no place"):
        model_parameters(case["values"], case["devices"], {frozenset(("K", "OTHER")): 1e-15})


def test_live_run_agrees_at_dc(tmp_path):
    from fesmixcells.primitives import ulpd as cell

    netlist = tmp_path / "ulpd.spice"
    netlist.write_text(cell.netlist().spice())
    result = run(tmp_path / "run", header(tmp_path), netlist, ulpd.MIXER_CURRENT)
    parameters = model_parameters(result["values"], result["devices"], result["caps"])
    assert abs(ulpd.dc_impedance(parameters) / result["slope"] - 1) < 0.02
    assert np.isfinite(ulpd.z_err_pct(result["frequencies"], result["impedance"],
                                      ulpd.impedance(parameters, result["frequencies"])))


def test_matrix_model_holds_the_ac_run(case):
    z = matrix_impedance(case["values"], case["devices"], wiring(case["text"]), case["frequencies"])
    assert ulpd.z_err_pct(case["frequencies"], case["impedance"], z) < 2


def test_matrix_model_with_reciprocal_capacitances_equals_the_symbolic_one(case):
    text = case["text"]
    values = dict(case["values"])
    for device in case["devices"]:
        values[f"{device.name}_cdg"] = values[f"{device.name}_cgd"]
        values[f"{device.name}_cdd"] = -values[f"{device.name}_cgd"]
    frequencies = case["frequencies"]
    matrix = matrix_impedance(values, case["devices"], wiring(text), frequencies)
    symbolic = ulpd.impedance(model_parameters(values, case["devices"], wiring(text)), frequencies)
    # printed to 6 digits, so cgg and -(cgs + cgd + cgb) differ in the last one
    assert np.allclose(matrix, symbolic, rtol=1e-5)


def test_garbled_capacitor_fails():
    text = (CASE / "netlist.spice").read_text().replace("8e-15", "8fF?", 1)
    with pytest.raises(OperatingPointError, match="capacitor"):
        wiring(text)


def test_netlist_without_the_cell_fails():
    with pytest.raises(OperatingPointError, match="no devices"):
        instances((CASE / "netlist.spice").read_text(), cell="other")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OperatingPointError, match="not on PATH"):
        run(tmp_path / "run", tmp_path / "header.spice", CASE / "netlist.spice", ulpd.MIXER_CURRENT)


def test_case_netlist_is_what_its_generator_writes():
    spec = importlib.util.spec_from_file_location("generate", CASE / "generate.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (CASE / "netlist.spice").read_text() == generator.text()


def test_fingers_of_one_device_add_up(case):
    values = dict(case["values"])
    nfet = next(d for d in case["devices"] if d.kind == "nfet")
    twin = Instance("xtwin", nfet.kind, nfet.drain, nfet.gate, nfet.source, nfet.body)
    for quantity in QUANTITIES:
        values[f"xtwin_{quantity}"] = values[f"{nfet.name}_{quantity}"]
    one = totals(case["values"], case["devices"])["nfet"]
    two = totals(values, case["devices"] + [twin])["nfet"]
    assert two["gm"] == pytest.approx(2 * one["gm"], rel=1e-12)
    assert two["cgd"] == pytest.approx(2 * one["cgd"], rel=1e-12)


def test_second_derivation_from_the_cell_netlist_equals_the_first():
    symbols = {"MN": (ulpd.gm1, 1 / ulpd.ro1, ulpd.cgs1, ulpd.cgd1), "MP": (ulpd.gm2, 1 / ulpd.ro2, ulpd.cgs2, ulpd.cgd2)}
    elements = []
    for device in cell.netlist().devices:
        drain, gate, source, _ = device.nodes
        gm, gds, cgs, cgd = symbols[device.name]
        elements += [("gm", drain, source, gate, source, gm), ("g", drain, source, gds),
                     ("c", gate, source, cgs), ("c", gate, drain, cgd)]
    first, second = ulpd.scaled(ulpd.coefficients()), ulpd.nodal(elements)
    for name in first:
        assert sp.simplify(first[name] - second[name]) == 0, name


def test_small_signal_netlist_agrees_with_the_model_parameters(case):
    first = ulpd.scaled(ulpd.values(case["parameters"]))
    second = ulpd.nodal(small_signal(case["values"], case["devices"], case["caps"]))
    for name in first:
        assert float(first[name]) == pytest.approx(float(second[name]), rel=1e-6), name


def mapped(p, mistake):
    return {
        "transconductances": ulpd.Parameters(p.gm2, p.gm1, p.gds1, p.gds2, p.cgs1, p.cgs2, p.cgd1, p.cgd2),
        "conductances": ulpd.Parameters(p.gm2, p.gm1, p.gds2, p.gds1, p.cgs1, p.cgs2, p.cgd1, p.cgd2),
        "gate_drain": ulpd.Parameters(p.gm1, p.gm2, p.gds1, p.gds2, p.cgs1, p.cgs2, p.cgd2, p.cgd1),
        "every_role": p.swapped(),
    }[mistake]


def coefficient_error(case, parameters):
    first = ulpd.scaled(ulpd.values(parameters))
    second = ulpd.nodal(small_signal(case["values"], case["devices"], case["caps"]))
    return max(abs(float(first[name] / second[name]) - 1) for name in "RXAB")


@pytest.mark.parametrize("mistake", ["transconductances", "conductances", "gate_drain"])
def test_small_signal_netlist_catches_a_mapping_mistake(case, mistake):
    assert coefficient_error(case, mapped(case["parameters"], mistake)) > 0.01


def test_small_signal_netlist_cannot_tell_every_role_swapped(case):
    assert coefficient_error(case, mapped(case["parameters"], "every_role")) < 1e-9


@pytest.mark.parametrize("elements, message", [
    ([("g", "K", "A", 1e-3), ("r", "K", "M", 1e3)], "unknown small-signal element"),
    ([("g", "K", "A", 1e-3), ("c", "K", "A")], "unknown small-signal element"),
    ([("g", "K", "A", 1e-3), ("gm", "M", "K", "A", 1e-3)], "unknown small-signal element"),
    ([("g", "M", "A", 1e-3)], "not a node"),
    ([("g", "K", "A", 1e-3), ("c", "K", "A", 1e-15)], "two poles and one zero"),
    ([("g", "K", "A", 1e-3), ("c", "K", "A", np.nan)], "not a finite number"),
    ([("g", "K", "A", "1e-3"), ("c", "K", "A", 1e-15)], "not a finite number"),
    ([("g", "K", "A", sp.oo), ("c", "K", "A", 1e-15)], "not a finite number"),
    ([("g", "K", "A", 1e-3), ("c", "K", "A", 1e-15), ("gm", "M", "A", "K", "A", 1e-3)], "cannot solve"),
    ([("c", "K", "A", 1e-15), ("c", "K", "M", 2e-15), ("c", "M", "A", 3e-15), ("g", "K", "M", 1e-3)],
     "no path to ground at DC"),
])
def test_nodal_refuses_a_garbled_netlist(elements, message):
    with pytest.raises(ulpd.ModelError, match=message):
        ulpd.nodal(elements)

