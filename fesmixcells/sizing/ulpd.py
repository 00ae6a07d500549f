"""Small-signal impedance of the ULPD load, Z(s) = (R + sX) / (As^2 + Bs + C).

Device 1 is the nfet (drain M, gate A, source and body K) and device 2 the pfet
(drain M, gate K, source and body A). Z is the impedance between K and A, found
by nodal analysis of the two devices' gm, ro = 1/gds, Cgs and Cgd with sympy.

The result has the reference paper's form (Section II.A) and agrees with its
R = ro1 + ro2, X = (Cgd1 + Cgd2) ro1 ro2, C = 1 + gm1 ro1 + gm2 ro2 and with
B = (Cgs1 + Cgs2)(ro1 + ro2) + Cgd1 ro2 (1 + gm1 ro1) + Cgd2 ro1 (1 + gm2 ro2),
as far as the broken equations of the copy can be read. For A the nodal
solution gives ((Cgd1 + Cgd2)(Cgs1 + Cgs2) + Cgd1 Cgd2) ro1 ro2, which is
symmetric in the two devices. The copy reads (Cgd1 + Cgd2)(Cgs1 + Cgs2 + Cgd2)
ro1 ro2, which has an extra Cgd2^2 ro1 ro2 that the circuit does not produce.

Because each body sits on its own source, every other capacitance of the cell
lies across one of the model's node pairs. The caller folds them in (see
operating_point.model_parameters): gate-to-body into Cgs, each drain junction
into the other device's Cgd slot (pfet drain junction M-A with Cgd1, nfet drain
junction M-K with Cgd2), and extracted wiring by the nodes it joins.

Exchanging the two devices' parameters leaves Z unchanged, because the cell is
the same circuit with A and K exchanged, and Z between A and K does not depend
on which terminal is driven.
"""

from dataclasses import dataclass, fields
from functools import lru_cache

import numpy as np
import sympy as sp

s = sp.symbols("s")
gm1, gm2, ro1, ro2, cgs1, cgs2, cgd1, cgd2 = sp.symbols(
    "g_m1 g_m2 r_o1 r_o2 C_gs1 C_gs2 C_gd1 C_gd2", positive=True)
SYMBOLS = (gm1, gm2, ro1, ro2, cgs1, cgs2, cgd1, cgd2)

# provisional ULPD current in the mixer, from the architecture's operating point
MIXER_CURRENT = 375e-6


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Small-signal parameters in SI units; 1 is the nfet, 2 the pfet."""
    gm1: float
    gm2: float
    gds1: float
    gds2: float
    cgs1: float
    cgs2: float
    cgd1: float
    cgd2: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ModelError(f"{field.name} is not a finite number: {value!r}")
            if field.name.startswith(("gm", "gds")) and value <= 0:
                raise ModelError(f"{field.name} must be positive, not {value}")
            if field.name.startswith("c") and value < 0:
                raise ModelError(f"{field.name} must not be negative, not {value}")

    def swapped(self):
        return Parameters(self.gm2, self.gm1, self.gds2, self.gds1, self.cgs2, self.cgs1, self.cgd2, self.cgd1)

    def values(self):
        return (self.gm1, self.gm2, 1 / self.gds1, 1 / self.gds2, self.cgs1, self.cgs2, self.cgd1, self.cgd2)


@lru_cache(maxsize=1)
def coefficients():
    """R, X, A, B and C as sympy expressions, normalised so that the numerator is R + sX."""
    vk, vm, current = sp.symbols("v_K v_M I")
    drain1 = gm1 * (0 - vk) + (vm - vk) / ro1
    drain2 = gm2 * (vk - 0) + (vm - 0) / ro2
    node_m = sp.Eq(drain1 + drain2 + s * cgd2 * (vm - vk) + s * cgd1 * vm, 0)
    node_k = sp.Eq(current, s * (cgs1 + cgs2) * vk + s * cgd2 * (vk - vm) - drain1)
    solution = sp.solve([node_m, node_k], [vm, vk], dict=True)[0]
    numerator, denominator = sp.fraction(sp.together(solution[vk] / current))
    numerator = sp.Poly(sp.expand(numerator), s)
    denominator = sp.Poly(sp.expand(denominator), s)
    if numerator.degree() != 1 or denominator.degree() != 2:
        raise ModelError(f"impedance is not two poles and one zero: {numerator} / {denominator}")

    x, r = numerator.all_coeffs()
    scale = sp.simplify(r / (ro1 + ro2))
    a, b, c = (sp.factor(sp.simplify(k / scale)) for k in denominator.all_coeffs())
    return {"R": sp.simplify(r / scale), "X": sp.factor(x / scale), "A": a, "B": b, "C": c}


def nodal(elements, port="K", grounds=("A", "VSS")):
    """R, X, A, B and C of the impedance at `port`, solved from a small-signal netlist and scaled so that C is 1.

    Elements are ("g", a, b, value) conductances, ("c", a, b, value) capacitors and
    ("gm", drain, source, gate, control, value) transconductances, with sympy or
    float values. Each element is stamped where the netlist puts it, so this second
    derivation does not rely on the roles that coefficients() gives the devices.
    """
    nodes = sorted({node for element in elements for node in element[1:-1]} - set(grounds))
    if port not in nodes:
        raise ModelError(f"{port} is not a node of the small-signal netlist")
    index = {node: i for i, node in enumerate(nodes)}
    matrix = sp.zeros(len(nodes))

    def stamp(row, column, value):
        if row in index and column in index:
            matrix[index[row], index[column]] += value

    for element in elements:
        kind, value = element[0], element[-1]
        if kind in ("g", "c") and len(element) == 4:
            a, b = element[1:3]
            admittance = value if kind == "g" else s * value
            stamp(a, a, admittance)
            stamp(b, b, admittance)
            stamp(a, b, -admittance)
            stamp(b, a, -admittance)
        elif kind == "gm" and len(element) == 6:
            drain, source, gate, control = element[1:5]
            for row, row_sign in ((drain, 1), (source, -1)):
                for column, column_sign in ((gate, 1), (control, -1)):
                    stamp(row, column, row_sign * column_sign * value)
        else:
            raise ModelError(f"unknown small-signal element {element!r}")

    k = index[port]
    numerator = sp.Poly(sp.expand(matrix.adjugate()[k, k]), s)
    denominator = sp.Poly(sp.expand(matrix.det()), s)
    if numerator.degree() != 1 or denominator.degree() != 2:
        raise ModelError(f"impedance is not two poles and one zero: {numerator} / {denominator}")
    x, r = numerator.all_coeffs()
    a, b, c = denominator.all_coeffs()
    return {"R": r / c, "X": x / c, "A": a / c, "B": b / c, "C": c / c}


def scaled(terms):
    """Coefficients divided by C, as nodal() gives them."""
    return {name: value / terms["C"] for name, value in terms.items()}


@lru_cache(maxsize=1)
def _numeric():
    terms = coefficients()
    return {name: sp.lambdify(SYMBOLS, expr, "numpy") for name, expr in terms.items()}


def values(parameters):
    """R, X, A, B and C as numbers."""
    return {name: float(f(*parameters.values())) for name, f in _numeric().items()}


def impedance(parameters, frequencies):
    """Z(j 2 pi f) in ohms at each frequency in Hz."""
    k = values(parameters)
    s_values = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return (k["R"] + s_values * k["X"]) / (k["A"] * s_values**2 + k["B"] * s_values + k["C"])


def dc_impedance(parameters):
    k = values(parameters)
    return k["R"] / k["C"]


def z_err_pct(frequencies, simulated, modelled):
    """Largest error of |Z| in percent over the frequency points, whatever their order."""
    frequencies = np.asarray(frequencies, dtype=float)
    simulated = np.asarray(simulated, dtype=complex)
    modelled = np.asarray(modelled, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise ModelError("no frequency points")
    if simulated.shape != frequencies.shape or modelled.shape != frequencies.shape:
        raise ModelError(f"{frequencies.size} frequencies, {simulated.size} simulated and {modelled.size} modelled points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(simulated)) and np.all(np.isfinite(modelled))):
        raise ModelError("a frequency or impedance point is not finite")
    if np.any(np.abs(simulated) == 0):
        raise ModelError("a simulated impedance is zero")
    return float(np.max(np.abs(np.abs(modelled) / np.abs(simulated) - 1)) * 100)
