import math
import numbers
from dataclasses import dataclass, fields
from functools import lru_cache

import lcapy
import numpy as np
import sympy as sp

s = sp.symbols("s")
gm1, gm2, ro1, ro2, cgs1, cgs2, cgd1, cgd2 = sp.symbols(
    "g_m1 g_m2 r_o1 r_o2 C_gs1 C_gs2 C_gd1 C_gd2", positive=True)
SYMBOLS = (gm1, gm2, ro1, ro2, cgs1, cgs2, cgd1, cgd2)

# provisional ULPD current in the mixer, from the architecture's operating point
MIXER_CURRENT = 375e-6

# lcapy's netlist letter and the tuple length of each small-signal element
ELEMENTS = {"g": ("Y", 4), "c": ("C", 4), "gm": ("G", 6)}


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

    # nfet: gate A, drain M, source K; pfet: gate K, drain M, source A; A at AC ground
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
    """R, X, A, B and C of the impedance at `port`, solved by lcapy from a small-signal netlist and scaled so that C is 1.

    Elements are ("g", a, b, value) conductances, ("c", a, b, value) capacitors and
    ("gm", drain, source, gate, control, value) transconductances, with sympy or
    float values. Each element goes into lcapy's netlist where it is connected, so this
    second derivation does not rely on the roles that coefficients() gives the devices.
    """
    names = {}

    def node(net):
        return "0" if net in grounds else names.setdefault(net, f"n{len(names) + 1}")

    # Numbers are written into lcapy's netlist. A symbolic value is left to the element's name and put in
    # after the analysis, because with a symbol for every value lcapy sometimes takes minutes on the case.
    circuit = lcapy.Circuit()
    later = {}
    for number, element in enumerate(elements, 1):
        kind = ELEMENTS.get(element[0]) if isinstance(element, (tuple, list)) else None
        if kind is None or len(element) != kind[1]:
            raise ModelError(f"unknown small-signal element {element!r}")
        name = f"{kind[0]}{number}"
        value = element_value(element)
        nets = element[1:-1]
        if kind[0] == "G":
            # lcapy's G drives its current into its first node, the opposite of SPICE, so the source goes first
            nets = (nets[1], nets[0], *nets[2:])
        words = [name, *map(node, nets)]
        if value.is_Rational:
            words.append(str(value))
        else:
            later[name] = value
        circuit.add(" ".join(words))
    if port not in names:
        raise ModelError(f"{port} is not a node of the small-signal netlist")

    try:
        impedance = circuit.impedance(names[port], 0).sympy
    except ValueError as error:
        raise ModelError(f"lcapy cannot solve the small-signal netlist: {str(error).splitlines()[0]}") from None
    symbols = {symbol.name: symbol for symbol in impedance.free_symbols}

    laplace = symbols.get("s", s)
    numerator, denominator = sp.fraction(sp.cancel(impedance))
    substitution = {symbols[name]: later[name] for name in symbols if name in later}
    numerator = sp.Poly(sp.expand(numerator.subs(substitution)), laplace)
    denominator = sp.Poly(sp.expand(denominator.subs(substitution)), laplace)
    if numerator.degree() != 1 or denominator.degree() != 2:
        raise ModelError(f"impedance is not two poles and one zero: {numerator.as_expr()} / {denominator.as_expr()}")
    x, r = numerator.all_coeffs()
    a, b, c = denominator.all_coeffs()
    if c == 0:
        raise ModelError(f"{port} has no path to ground at DC")
    return {"R": r / c, "X": x / c, "A": a / c, "B": b / c, "C": c / c}


def element_value(element):
    """The value of an element in sympy, a float as the exact decimal that lcapy reads from its repr."""
    value = element[-1]
    if isinstance(value, numbers.Real) and not isinstance(value, (bool, sp.Basic)):
        value = sp.Rational(repr(float(value))) if math.isfinite(value) else None
    if not isinstance(value, sp.Expr) or value.has(sp.nan, sp.zoo, sp.oo, -sp.oo):
        raise ModelError(f"the value of {element!r} is not a finite number or expression")
    return value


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
