"""Mixer sizing: the sizes table from the design targets, and the gain predicted at every corner."""

import argparse
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import extraction, magic, measure, mixer, sizes
from ..geometry import GeometryError
from ..kit import KitError, kit_root
from ..primitives import gate_bias, lo_replica, replica
from . import operating_point, ulpd

BOLTZMANN = 1.380649e-23
# res_high_po_1p41 unit at tt: end resistance and resistance per um of length
UNIT_END_OHM = 278.0
UNIT_OHM_PER_UM = 230.0
# cap_mim_m3_2: capacitance per um2 and the growth of each side in the model
MIM_F_PER_UM2 = 2e-15
MIM_SIDE_GROWTH_UM = 0.15

# wiring capacitances, which may be zero
ALLOWANCES = ("wiring_at_x", "route_x", "route_if", "route_gate")


class SizingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Design:
    """The sizing's targets and choices; currents in A, resistances in ohm, capacitances in F."""
    reference_current: float = 100e-6
    pair_current: float = 1.8e-3
    pair_finger_width_um: float = 2.5
    pair_width_um: float = 140.0
    pair_length_um: float = 0.15
    degeneration: float = 10.0
    degeneration_units: int = 56
    replica_ratio: int = 28
    replica_cascode_finger_um: float = 1.25
    quad_current: float = 0.79e-3
    quad_finger_width_um: float = 4.0
    quad_fingers: int = 4
    ulpd_nfet_um: float = 7.0
    ulpd_nfet_fingers: int = 1
    ulpd_pfet_um: float = 16.0
    ulpd_pfet_fingers: int = 4
    mirror_finger_width_um: float = 4.0
    mirror_length_um: float = 2.0
    mirror_reference_fingers: int = 8
    pfet_bias_fingers: int = 2
    pfet_reference_fingers: int = 4
    bleed_bias_fingers: int = 4
    bleed_reference_fingers: int = 2
    bleed_finger_width_um: float = 5.0
    bleed_length_um: float = 1.0
    bleed_cascode_finger_um: float = 1.0
    bleed_cascode_length_um: float = 0.15
    lo_replica_current: float = 25e-6
    lo_replica_finger_um: float = 1.25
    lo_replica_drop: float = 0.35
    gate_bias: float = 80e3
    coupling: float = 2e-12
    coupling_units: int = 4
    wiring_at_x: float = 15e-15
    # routes of the floorplan outside the drawn rows, each net to VSS: two routes of about 47 um on X (quad to
    # pair, quad to bleed), and the floorplan's budgets less what lies inside the cells on the IF and gate nets
    route_x: float = 8e-15
    route_if: float = 13e-15
    route_gate: float = 7e-15

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type in (int, "int"):
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise SizingError(f"{field.name} must be a whole number of 1 or more, not {value!r}")
                continue
            allowance = field.name in ALLOWANCES
            if (not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)
                    or value < 0 or (value == 0 and not allowance)):
                least = "of zero or more" if allowance else "over zero"
                raise SizingError(f"{field.name} must be a finite number {least}, not {value!r}")


DESIGN = Design()


def resistor_length(resistance, units=1):
    """Length in um of each of `units` parallel res_high_po_1p41 that give `resistance` at tt."""
    return (resistance * units - UNIT_END_OHM) / UNIT_OHM_PER_UM


def series_length(resistance, segments):
    """Whole length in um of `segments` equal res_high_po_1p41 in series that give `resistance` at tt.

    Every segment brings its own two heads, and each segment is rounded to the generator's grid.
    """
    step = replica.LENGTH_GRID / 1000
    segment = round((resistance - segments * UNIT_END_OHM) / UNIT_OHM_PER_UM / segments / step) * step
    least = sizes.LIMITS["resistor_length"][0]
    if segment < least:
        raise sizes.SizesError(f"{segments} segments of {resistance:g} ohm are {segment:.3f} um each, under the "
                               f"kit's {least} um")
    return round(segments * segment, 3)


def grid(um, up=False):
    steps = um / 0.005
    return round((math.ceil(steps - 1e-9) if up else round(steps)) * 0.005, 3)


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_F_PER_UM2) - MIM_SIDE_GROWTH_UM


def derive(design=DESIGN):
    """The sizes table, with every count and length worked from the design targets."""
    try:
        return sizes.check(worked(design))
    except ArithmeticError as error:
        raise sizes.SizesError(f"the design targets give no sizes table ({error})") from None


def worked(design):
    pair_fingers = round(design.pair_width_um / design.pair_finger_width_um)
    if pair_fingers % design.replica_ratio:
        raise sizes.SizesError(f"{pair_fingers} pair fingers do not divide by the replica ratio {design.replica_ratio}")
    replica_fingers = pair_fingers // design.replica_ratio
    if design.degeneration_units % design.replica_ratio:
        raise sizes.SizesError("the degeneration units do not divide by the replica ratio")

    # the pfet side of the mirror carries this much per finger
    pfet_bias = design.reference_current * design.pfet_bias_fingers / design.mirror_reference_fingers
    pfet_finger = pfet_bias / design.pfet_reference_fingers
    rf_replica_fingers = round(design.pair_current / design.replica_ratio / pfet_finger)
    lo_replica_fingers = round(design.lo_replica_current / pfet_finger)
    if lo_replica_fingers < 1:
        raise sizes.SizesError(f"lo_replica_current = {design.lo_replica_current:g} A rounds to no mirror finger "
                               f"of {pfet_finger:g} A, so the LO replica carries nothing")

    # each bleed is the pair current less the quad current, counted in reference fingers
    bleed_bias = design.reference_current * design.bleed_bias_fingers / design.mirror_reference_fingers
    bleed_finger = bleed_bias / design.bleed_reference_fingers
    bleed_fingers = round((design.pair_current - design.quad_current) / bleed_finger)

    # the trim returns the current into ITRIM over the bleed ratio to the bleed reference,
    # so that each bleed drops by about the current into ITRIM
    bleed_ratio = bleed_fingers // design.bleed_reference_fingers

    lo_current = lo_replica_fingers * pfet_finger
    table = {
        "mirror": {
            "finger_width_um": design.mirror_finger_width_um, "length_um": design.mirror_length_um,
            "reference_fingers": design.mirror_reference_fingers, "pfet_bias_fingers": design.pfet_bias_fingers,
            "bleed_bias_fingers": design.bleed_bias_fingers, "cascode_bias_fingers": 1,
            "pfet_reference_fingers": design.pfet_reference_fingers,
            "rf_replica_fingers": rf_replica_fingers, "lo_replica_fingers": lo_replica_fingers,
        },
        "cascode_bias": {"width_um": 1.0, "length_um": 1.0},
        "bleed": {
            "finger_width_um": design.bleed_finger_width_um, "length_um": design.bleed_length_um,
            "reference_fingers": design.bleed_reference_fingers,
            "fingers": bleed_fingers, "cascode_finger_width_um": design.bleed_cascode_finger_um,
            "cascode_length_um": design.bleed_cascode_length_um,
        },
        "trim": {
            "input_fingers": bleed_ratio, "output_fingers": 2,
            "mirror_fingers": 4, "return_fingers": 2,
        },
        "pair": {"finger_width_um": design.pair_finger_width_um, "fingers": pair_fingers,
                 "length_um": design.pair_length_um},
        "rf_replica": {
            "fingers": replica_fingers, "cascode_finger_width_um": design.replica_cascode_finger_um,
            "cascode_fingers": 2, "resistor_units": design.degeneration_units // design.replica_ratio,
        },
        "degeneration": {
            "units": design.degeneration_units,
            "unit_length_um": grid(resistor_length(design.degeneration, design.degeneration_units)),
        },
        "lo_replica": {
            "finger_width_um": design.lo_replica_finger_um, "fingers": 2,
            "resistor_length_um": series_length(design.lo_replica_drop / lo_current, lo_replica.SEGMENTS),
        },
        "quad": {"finger_width_um": design.quad_finger_width_um, "fingers": design.quad_fingers, "length_um": 0.15},
        "ulpd": {
            "nfet_width_um": design.ulpd_nfet_um, "nfet_fingers": design.ulpd_nfet_fingers,
            "pfet_width_um": design.ulpd_pfet_um, "pfet_fingers": design.ulpd_pfet_fingers, "length_um": 0.15,
        },
        "gate_bias": {"length_um": series_length(design.gate_bias, gate_bias.SEGMENTS)},
        "coupling": {"units": design.coupling_units,
                     "side_um": grid(mim_side(design.coupling / design.coupling_units), up=True)},
        "decoupling": {"rf_bias_um": 20.0, "bleed_bias_um": 20.0, "cascode_bias_um": 10.0, "lo_um": 20.0},
    }
    return table


ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
SPICEINIT = operating_point.SPICEINIT
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

# operating-point quantities read from the devices of the deck
PAIR = "@m.xpair.xm1.msky130_fd_pr__nfet_01v8"
# the mixer with its LO balanced (at a crossing) and held switched (as the noise bench holds it)
MIXER = {
    f"{state}_{part}": f"@m.{instance}.{device}"
    for state, instance in (("balanced", "xdut"), ("switched", "xstatic"))
    for part, device in (("pair", "xpair.xm1.msky130_fd_pr__nfet_01v8"), ("quad1", "xquad.xm1.msky130_fd_pr__nfet_01v8"),
                         ("quad2", "xquad.xm2.msky130_fd_pr__nfet_01v8"), ("bleed", "xbleed.xmpc.msky130_fd_pr__pfet_01v8"))
}
QUANTITIES = ("id", "gm", "gmbs", "gds", "cgg", "cgd", "cdd", "cgdo", "capbd", "css", "cgso", "capbs", "vdsat", "vds")
NODES = ("xdut.xp", "xdut.sp", "ifp", "locm", "vdd", "sense_source")


def corners(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners of {path}: {error}") from None


def crossings(path=LIMITS):
    """The crossings of the passives and of the supply, run once outside CI, with the typical corner's parameters."""
    typical = next((corner for corner in corners(path) if corner["name"] == "tt"), None)
    if typical is None:
        raise SizingError(f"{path} has no corner tt")
    common = {"params": typical["params"]}
    return [
        {"name": "ss_cold_low_passives", "process": "ss", "vdd": 1.8, "temp": -40, "res": "low", "cap": "low", **common},
        {"name": "ff_hot_high_passives", "process": "ff", "vdd": 1.8, "temp": 125, "res": "high", "cap": "high", **common},
        {"name": "ff_hot_1v62", "process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low", **common},
    ]


def header(corner, seed=None):
    """Models, temperature and parameters of one corner, as signoff gives them; with a seed, one mismatch sample."""
    base = kit_root() / "libs.tech" / "combined"
    process, res, cap = corner["process"], corner.get("res", "nom"), corner.get("cap", "nom")
    lines = [f"* {corner['name']}"]
    lines.append(f".param MC_MM_SWITCH={0 if seed is None else 1}")
    lines.append(".param MC_PR_SWITCH=0")
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice", f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    lines += [f".include {base / name}" for name in files]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def planned(table, design=DESIGN):
    """Currents in A that the table's mirror ratios give: pair, bleed and quad, each a side."""
    mirror, bleed = table["mirror"], table["bleed"]
    pfet_finger = (design.reference_current * mirror["pfet_bias_fingers"] / mirror["reference_fingers"]
                   / mirror["pfet_reference_fingers"])
    pair = mirror["rf_replica_fingers"] * pfet_finger * table["pair"]["fingers"] / table["rf_replica"]["fingers"]
    bleed_finger = (design.reference_current * mirror["bleed_bias_fingers"] / mirror["reference_fingers"]
                    / bleed["reference_fingers"])
    bleed_current = bleed["fingers"] * bleed_finger
    return {"pair": pair, "bleed": bleed_current, "quad": pair - bleed_current}


def deck(currents, design=DESIGN):
    """The drawn degeneration, the pair device at its planned current and the mixer's operating points, in one run."""
    pair = currents["pair"]
    lines = [
        "mixer sizing operating points",
        ".include header.spice",
        ".include cells.spice",
        f"ISOURCE 0 sense_source DC {pair:.6g}",
        "XBANK sense_source sense_other 0 mixer_degeneration",
        f"IOTHER 0 sense_other DC {pair:.6g}",
        # pair side P at its planned current, drain at the X level that the LO replica aims at
        f"VXP pair_x 0 {design.lo_replica_drop:.6g}",
        f"BGATE pair_gate 0 V = 0.7 + 1e5 * ({pair:.6g} + i(VXP))",
        "XPAIR pair_x pair_xn pair_gate 0 pair_sp pair_sn 0 mixer_pair",
        "VXN pair_xn 0 0",
        "XPAIRBANK pair_sp pair_sn 0 mixer_degeneration",
        # the mixer with its LO held balanced at LOCM and no RF
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 100u",
        "XDUT vdd 0 iref rfp rfn lop lon locm itrim ifp ifn mixer",
        "VRFP rfp 0 0",
        "VRFN rfn 0 0",
        "ELOP lop 0 locm 0 1",
        "ELON lon 0 locm 0 1",
        "CIFP ifp 0 {c_if}",
        "CIFN ifn 0 {c_if}",
        "IREFS vdd irefs 100u",
        "XSTATIC vdd 0 irefs rfps rfns lops lons locms itrims ifps ifns mixer",
        "VRFPS rfps 0 0",
        "VRFNS rfns 0 0",
        "ELOPS lops lopa locms 0 1",
        "VLOPS lopa 0 {lo_peak / 2}",
        "ELONS lons lona locms 0 1",
        "VLONS lona 0 {-lo_peak / 2}",
        "CIFPS ifps 0 {c_if}",
        "CIFNS ifns 0 {c_if}",
        ".param lo_peak = {sqrt(2 * r_ref * 1e-3 * pow(10, p_lo_dbm / 10))}",
        ".control",
        "op",
    ]
    for node in NODES:
        name = "v_" + node.replace("xdut.", "")
        lines.append(f"echo {name} = $&v({node})")
    for quantity in QUANTITIES:
        lines.append(f"let pair_{quantity} = {PAIR}[{quantity}]")
        lines.append(f"echo pair_{quantity} = $&pair_{quantity}")
        for part, probe in MIXER.items():
            lines.append(f"let mixer_{part}_{quantity} = {probe}[{quantity}]")
            lines.append(f"echo mixer_{part}_{quantity} = $&mixer_{part}_{quantity}")
    lines += ["echo v_pair_sp = $&v(pair_sp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def required():
    names = ["v_" + node.replace("xdut.", "") for node in NODES] + ["v_pair_sp"]
    names += [f"pair_{q}" for q in QUANTITIES]
    names += [f"mixer_{part}_{q}" for part in MIXER for q in QUANTITIES]
    return names


def ngspice(folder, deck_name, timeout=600):
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice did not finish in {folder}") from None
    text = result.stdout + result.stderr
    (Path(folder) / f"{Path(deck_name).stem}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^(Error|Fatal)", text, re.M):
        raise SizingError(f"ngspice failed in {folder}; see {Path(deck_name).stem}.log")
    return result.stdout


def simulate(corner, folder, table, design=DESIGN, cells=None):
    """Every ngspice figure of one corner: the operating points and the ULPD's resistance, on the schematic or on
    the cells given."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(mixer.netlist(table) if cells is None else cells)
    currents = planned(table, design)
    (folder / "sizing.sp").write_text(deck(currents, design))
    try:
        values = operating_point.read_values(ngspice(folder, "sizing.sp"), required())
    except operating_point.OperatingPointError as error:
        raise SizingError(f"{corner['name']}: {error}") from None

    load = mixer.load(table)
    (folder / "load").mkdir(exist_ok=True)
    (folder / "load" / "ulpd.spice").write_text(load.spice())
    try:
        result = operating_point.run(folder / "load", folder / "header.spice", folder / "load" / "ulpd.spice",
                                     currents["quad"], corner["vdd"], cell=load.name)
        parameters = operating_point.model_parameters(result["values"], result["devices"], result["caps"])
    except (operating_point.OperatingPointError, ulpd.ModelError) as error:
        raise SizingError(f"{corner['name']}: {error}") from None
    values["r_load"] = ulpd.dc_impedance(parameters)
    values.update({f"planned_{name}": value for name, value in currents.items()})
    return values


BENCHES = {
    "conv": lambda folder, params: measure.conversion(folder / "conv.txt", params["f_rf"], params["f_lo"]),
    "noise": lambda folder, params: measure.noise(folder / "noise.raw"),
    "twotone": lambda folder, params: measure.twotone(folder / "twotone.txt", folder / "twotone_low.txt",
                                                      params["f_rf"], params["f_rf2"], params["f_lo"],
                                                      params["r_ref"]),
}


def run_deck(name, corner, folder, table, deck=None, seed=None, cells=None, timeout=600):
    """A bench's own deck (or a copy given as text) on the schematic, or on the cells given, at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(corner, seed))
    (folder / "cells.spice").write_text(mixer.netlist(table) if cells is None else cells)
    text = (ROOT / "benches" / name / f"{name}.sp").read_text() if deck is None else deck
    title, body = text.split("\n", 1)
    (folder / f"{name}.sp").write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    ngspice(folder, f"{name}.sp", timeout)
    return folder


def bench(name, corner, folder, table, deck=None, cells=None):
    """One bench's figures at one corner, from its own deck (or a copy given as text) on the schematic."""
    folder = run_deck(name, corner, folder, table, deck, cells=cells)
    try:
        return BENCHES[name](folder, corner["params"])
    except measure.MeasureError as error:
        raise SizingError(f"{corner['name']}: {error}") from None


# a quad that switches fully loses 2/pi of the static gain
SWITCHING_LOSS_DB = 20 * math.log10(math.pi / 2)
SWITCHING_TOLERANCE_DB = 2.0


def switching_excess(static_gain_db, conv_gain_db):
    return static_gain_db - conv_gain_db - SWITCHING_LOSS_DB


def switched(static_gain_db, conv_gain_db):
    """The static gain's excess over the conversion gain and pi/2, refused beyond the tolerance."""
    excess = switching_excess(static_gain_db, conv_gain_db)
    if not abs(excess) <= SWITCHING_TOLERANCE_DB:
        raise SizingError(f"the static gain ({static_gain_db:.2f} dB) is {excess:+.2f} dB off the conversion gain "
                          f"({conv_gain_db:.2f} dB) and pi/2, more than {SWITCHING_TOLERANCE_DB:g} dB, so the noise "
                          "bench does not hold the quad switched")
    return excess


# noise generators by the mixer instance that holds them
GROUPS = (
    ("RF pair", ("xpair",)),
    ("degeneration", ("xdegeneration",)),
    ("gate bias resistors", ("xgate_bias",)),
    ("bleed sources", ("xbleed",)),
    ("quad", ("xquad",)),
    ("ULPD nfet", ("xloadp.xmn", "xloadn.xmn")),
    ("ULPD pfet", ("xloadp.xmp", "xloadn.xmp")),
    ("mirror bank", ("xmirror_nfet", "xmirror_pfet", "xbias")),
    ("replicas and trim", ("xrf_replica", "xlo_replica", "xtrim_nfet", "xtrim_pfet")),
)


def budget(path):
    """Shares of the output noise power by group, and that of flicker noise, from a noise bench raw file."""
    try:
        shares, flicker = measure.contributions(measure.read_raw(path))
    except measure.MeasureError as error:
        raise SizingError(f"{path}: {error}") from None
    return grouped(shares, flicker)


def grouped(shares, flicker):
    """Generator shares summed into the budget's groups; a generator outside every group is refused."""
    groups = {name: 0.0 for name, _ in GROUPS}
    for generator, share in shares.items():
        where = generator.split(".", 2)[-1] if generator.startswith("onoise.") else generator.split(".", 1)[-1]
        found = [name for name, instances in GROUPS
                 if any(where.startswith(f"xdut.{instance}.") for instance in instances)]
        if len(found) != 1:
            raise SizingError(f"noise generator {generator} is in no group of the budget")
        groups[found[0]] += share
    groups["flicker, all devices"] = flicker
    return groups


def switching(amplitude, swing):
    """Fundamental of an LO switch that steers fully only past `swing`, over that of a hard switch."""
    ratio = min(1.0, swing / amplitude)
    return (math.asin(ratio) / ratio + math.sqrt(1 - ratio * ratio)) / 2


def floor(c_x, lo_amplitude, f_lo):
    """Least quad current a side: X slews at the single-ended LO peak times omega near each crossing."""
    return 1.5 * c_x * lo_amplitude / 2 * 2 * math.pi * f_lo


def predicted_gain(gm, rs, r_load, coupling, c_gate, g_quad, g_x, c_x, frequency, lo_factor):
    """Conversion gain in V/V: (2/pi) gm_eff R_load with the coupling, node-X and LO factors."""
    gm_eff = gm / (1 + gm * rs)
    divider = coupling / (coupling + c_gate)
    node_x = abs(g_quad / complex(g_quad + g_x, 2 * math.pi * frequency * c_x))
    return 2 / math.pi * gm_eff * r_load * divider * node_x * lo_factor


def figures(corner, values, design=DESIGN, wiring=None):
    """The sizing's figures of one corner from its simulated values; wiring at X in F, else the design's."""
    get = lambda part, quantity: values[f"mixer_{part}_{quantity}"]
    params = corner["params"]
    lo_amplitude = measure.peak_of_dbm(params["p_lo_dbm"], params["r_ref"])

    # capacitance and current at X near a crossing, where both quad devices conduct
    c_x = (get("balanced_pair", "cdd") + get("balanced_pair", "cgdo") + get("balanced_pair", "capbd")
           + sum(get(q, "css") + get(q, "cgso") + get(q, "capbs") for q in ("balanced_quad1", "balanced_quad2"))
           + get("balanced_bleed", "cdd") + get("balanced_bleed", "cgdo") + get("balanced_bleed", "capbd")
           + (design.wiring_at_x if wiring is None else wiring))
    quad_current = get("balanced_quad1", "id") + get("balanced_quad2", "id")
    gm_balanced = get("balanced_quad1", "gm") + get("balanced_quad2", "gm")
    swing = 2 * math.sqrt(2) * quad_current / gm_balanced
    lo_factor = switching(lo_amplitude, swing)

    # conductances at X while switched, with one quad device carrying the side's current
    g_quad = get("switched_quad1", "gm") + get("switched_quad1", "gmbs")
    g_x = get("switched_pair", "gds") + get("switched_bleed", "gds") + get("switched_quad2", "gds")

    # the gate sees its drain capacitance multiplied by the gain to X
    rs = values["v_sense_source"] / values["planned_pair"]
    gm = values["pair_gm"]
    gain_to_x = gm / (1 + gm * rs) / (g_quad + g_x)
    c_gate = values["pair_cgg"] + (values["pair_cgdo"] - values["pair_cgd"]) * gain_to_x

    gain = predicted_gain(gm, rs, values["r_load"], design.coupling, c_gate, g_quad, g_x, c_x, params["f_rf"], lo_factor)
    return {
        "rs_ohm": rs,
        "pair_gm_ms": gm * 1e3,
        "pair_gmbs_ms": values["pair_gmbs"] * 1e3,
        "coupling_factor": design.coupling / (design.coupling + c_gate),
        "r_load_ohm": values["r_load"],
        "c_gate_ff": c_gate * 1e15,
        "c_x_ff": c_x * 1e15,
        "quad_ma": quad_current * 1e3,
        "floor_ma": floor(c_x, lo_amplitude, params["f_lo"]) * 1e3,
        "lo_factor": lo_factor,
        "gain_db": 20 * math.log10(gain),
        "pair_ma": get("balanced_pair", "id") * 1e3,
        "bleed_ma": abs(get("balanced_bleed", "id")) * 1e3,
        "drop_v": values["v_vdd"] - values["v_ifp"],
        "quad_vds_v": values["v_ifp"] - values["v_xp"],
        "pair_vds_v": values["v_xp"] - values["v_sp"],
        "degeneration_v": values["v_sp"],
        "pair_vdsat_v": get("balanced_pair", "vdsat"),
        "quad_vdsat_v": get("balanced_quad1", "vdsat"),
        "pair_headroom_v": values["v_xp"] - values["v_sp"] - get("balanced_pair", "vdsat"),
        "quad_headroom_v": values["v_ifp"] - values["v_xp"] - get("balanced_quad1", "vdsat"),
        "locm_v": values["v_locm"],
    }


BUDGET_CORNERS = ("ss_hot", "ff_hot")

def allowances(design=DESIGN):
    return {"XP": design.route_x, "XN": design.route_x, "IFP": design.route_if, "IFN": design.route_if,
            "GP": design.route_gate, "GN": design.route_gate}


def named(netlist, schematic):
    """The merged extraction with each transistor that matches one schematic device by model, gate and
    channel nets named as that device, so that the sizing deck's probes find it; an internal net matches any."""
    ports = set(schematic.ports)
    keyed = lambda model, gate, ends: (model, gate if gate in ports else "*",
                                       frozenset(net if net in ports else "*" for net in ends))
    found = {}
    for device in schematic.devices:
        if len(device.nodes) == 4:
            drain, gate, source, _ = device.nodes
            found.setdefault(keyed(device.model, gate, (drain, source)), []).append(device.name)
    matched = {}
    for device in netlist.devices:
        drain, gate, source, _ = device.nodes
        names = found.get(keyed(device.model, gate, (drain, source)), [])
        matched.setdefault(names[0] if len(names) == 1 else None, []).append(device)
    for name, devices in matched.items():
        if name is not None and len(devices) == 1:
            devices[0].name = f"X{name}"
    return netlist


def drawn(folder, table):
    """Every drawn cell at the table's sizes, each merged extraction renamed to its mixer cell, and the
    capacitance in F that each cell puts on each net of the floorplan's routes."""
    folder = Path(folder).resolve()
    schematic = mixer.cells(table)
    replaced, parts = {}, {net: {} for net in mixer.ROUTES}
    for name, (cell, drawer, sized) in mixer.DRAWN.items():
        try:
            magic.write(drawer.layout(sized(table), name=cell), folder)
            path = extraction.extract(folder / "gds" / f"{cell}.gds", cell, folder / "extract",
                                      schematic[name].ports)
            netlist = named(extraction.parse(path.read_text()), schematic[name])
        except (magic.MagicError, extraction.ExtractionError, KitError, GeometryError) as error:
            raise SizingError(f"the drawn {cell}: {error}") from None
        replaced[name] = netlist.spice(name=name)
        capacitance = extraction.net_capacitance(netlist)
        for _, used, nets in mixer.INSTANCES:
            if used == name:
                for port, net in zip(schematic[name].ports, nets):
                    if net in parts and capacitance.get(port):
                        parts[net][cell] = parts[net].get(cell, 0.0) + capacitance[port]
    return replaced, parts


def totals(parts):
    return {net: sum(cells.values()) for net, cells in parts.items()}


def parts_text(parts):
    """Each route's net with its capacitance inside the drawn cells, in all and cell by cell."""
    lines = []
    for net, cells in parts.items():
        shares = ", ".join(f"{cell} {value * 1e15:.2f}" for cell, value in cells.items())
        lines.append(f"{net} = {sum(cells.values()) * 1e15:.2f} fF ({shares})")
    return "\n".join(lines) + "\n"


def wiring_at_x(inside, route):
    """C_X's wiring on the drawn cells: the larger X node's capacitance inside the cells and the X route."""
    missing = [net for net in ("XP", "XN") if not isinstance(inside.get(net), float)]
    if missing:
        raise SizingError(f"no capacitance inside the drawn cells on {' '.join(missing)}")
    return max(inside["XP"], inside["XN"]) + route


def workers(jobs=None):
    """Runs at a time: the count asked for, else one for each processor that this process may use."""
    return jobs or len(os.sched_getaffinity(0))


def progress(total):
    """A callback maker for finished runs, each of which prints its corner, its run and the count so far."""
    lock, count = threading.Lock(), itertools.count(1)

    def ended(corner, name):
        def report(future):
            state = "failed" if future.cancelled() or future.exception() else "done"
            with lock:
                print(f"{corner} {name} {state}, {next(count)} of {total}", file=sys.stderr, flush=True)
        return report
    return ended


def predict(folder, table=None, design=DESIGN, jobs=None, benches=("conv", "noise", "twotone"), found=None,
            rows=False):
    """Figures at every locked corner (or those found), one ngspice run of one thread per corner and bench at a time.

    With rows, the benches and the sizing deck run on the merged extractions of every drawn cell with the route
    allowances, and C_X takes the cells' capacitance on X and the X route in place of the design's wiring allowance.
    """
    table = sizes.read() if table is None else table
    found = corners() if found is None else found
    folder = Path(folder)
    cells, wiring = None, None
    if rows:
        replaced, parts = drawn(folder / "rows", table)
        cells = mixer.netlist(table, replaced, allowances(design))
        (folder / "rows" / "cells.spice").write_text(cells)
        (folder / "rows" / "inside.txt").write_text(parts_text(parts))
        wiring = wiring_at_x(totals(parts), design.route_x)
    ended = progress(len(found) * (len(benches) + 1))
    with ThreadPoolExecutor(max_workers=workers(jobs)) as pool:
        # longest runs first
        runs = {(corner["name"], name): pool.submit(bench, name, corner, folder / corner["name"] / name, table,
                                                    cells=cells)
                for name in sorted(benches, key=lambda name: name != "twotone") for corner in found}
        sizing_runs = {corner["name"]: pool.submit(simulate, corner, folder / corner["name"] / "sizing", table, design,
                                                   cells)
                       for corner in found}
        for (corner, name), future in runs.items():
            future.add_done_callback(ended(corner, name))
        for corner, future in sizing_runs.items():
            future.add_done_callback(ended(corner, "sizing"))
        results = {}
        for corner in found:
            row = figures(corner, sizing_runs[corner["name"]].result(), design, wiring)
            for name in benches:
                row.update({f"{name}_{key}": value for key, value in runs[corner["name"], name].result().items()
                            if isinstance(value, float)})
            if "conv" in benches and "noise" in benches:
                row["switching_excess_db"] = switching_excess(row["noise_static_gain_db"], row["conv_gain_db"])
            results[corner["name"]] = row
    # the budget groups the schematic's devices by name, which the extractions renumber
    budgets = {name: budget(folder / name / "noise" / "noise.raw") for name in BUDGET_CORNERS
               if "noise" in benches and name in results and not rows}
    for name, shares in budgets.items():
        temperature = next(corner["temp"] for corner in found if corner["name"] == name)
        shares["degeneration, closed form"] = degeneration_share(results[name], temperature)
    return results, budgets


def degeneration_share(row, temperature):
    """The degeneration's share of the noise power in closed form: 4kT Rs a side at the source, where the
    device answers with gm + gmbs, referred to the gate and through the coupling divider to the RF input."""
    gm, gmbs = row["pair_gm_ms"], row["pair_gmbs_ms"]
    referred = 2 * 4 * BOLTZMANN * (temperature + 273.15) * row["rs_ohm"] * ((gm + gmbs) / gm) ** 2
    return referred / row["coupling_factor"] ** 2 / (row["noise_vn_nv"] * 1e-9) ** 2


COLUMNS = {
    "gain": (("rs_ohm", "Rs (ohm)", 2), ("pair_gm_ms", "gm (mS)", 2), ("r_load_ohm", "R_load (ohm)", 0),
             ("c_gate_ff", "C_gate (fF)", 0), ("lo_factor", "LO factor", 3), ("gain_db", "predicted (dB)", 2),
             ("conv_gain_db", "conv (dB)", 2), ("conv_idd_ma", "supply (mA)", 2), ("conv_lo_if_db", "LO to IF (dB)", 1)),
    "quad": (("pair_ma", "pair (mA)", 3), ("bleed_ma", "bleed (mA)", 3), ("quad_ma", "quad (mA)", 3),
             ("c_x_ff", "C_X (fF)", 1), ("floor_ma", "floor (mA)", 3)),
    "noise": (("noise_vn_nv", "noise (nV/sqrt(Hz))", 2), ("noise_static_gain_db", "static gain (dB)", 2),
              ("switching_excess_db", "static less conv and pi/2 (dB)", 2), ("twotone_iip3_dbm", "IIP3 (dBm)", 2),
              ("twotone_im3_slope", "IM3 slope", 2), ("twotone_floor_margin_db", "IM3 over floor (dB)", 1)),
    "headroom": (("drop_v", "ULPD drop (V)", 3), ("quad_vds_v", "quad VDS (V)", 3), ("quad_vdsat_v", "quad Vdsat (V)", 3),
                 ("pair_vds_v", "pair VDS (V)", 3), ("pair_vdsat_v", "pair Vdsat (V)", 3),
                 ("degeneration_v", "degeneration (V)", 3), ("locm_v", "LOCM (V)", 3),
                 ("pair_headroom_v", "pair VDS less Vdsat (V)", 3), ("quad_headroom_v", "quad VDS less Vdsat (V)", 3)),
}

# the Budgets' least drain-to-source voltage of the pair and of the quad's on device, and the least margin of
# each over its saturation voltage
HEADROOM_FLOORS = {"pair_vds_v": ("pair VDS", 0.20), "quad_vds_v": ("quad VDS", 0.15),
                   "pair_headroom_v": ("pair VDS less Vdsat", 0.0), "quad_headroom_v": ("quad VDS less Vdsat", 0.0)}


# worst corner of each trade figure, and whether the least or the greatest value is the worse
TRADE = (("conv_gain_db", "gain (dB)", 2), ("conv_idd_ma", "supply (mA)", 2), ("noise_vn_nv", "noise (nV/sqrt(Hz))", 2),
         ("noise_ff_hot", "noise at ff_hot (nV/sqrt(Hz))", 2),
         ("twotone_iip3_dbm", "IIP3 (dBm)", 2), ("quad_margin", "quad over floor", 3))
WORSE = {"conv_gain_db": min, "conv_idd_ma": max, "noise_vn_nv": max, "twotone_iip3_dbm": min, "quad_margin": min}


PREDICTION_TOLERANCE_DB = 1.5
CHECKED = ("gain_db", "conv_gain_db", "noise_static_gain_db")


def refusals(results):
    """One line for each corner whose static or predicted gain lies past its tolerance against the conv figure."""
    lines = []
    for corner, row in results.items():
        garbled = [key for key in CHECKED
                   if not isinstance(row.get(key), (int, float)) or isinstance(row.get(key), bool)]
        if garbled:
            lines.append(f"{corner}: {', '.join(garbled)} missing or not a number, so its gain is not checked")
            continue
        reasons = []
        excess = switching_excess(row["noise_static_gain_db"], row["conv_gain_db"])
        if not abs(excess) <= SWITCHING_TOLERANCE_DB:
            reasons.append(f"static gain {excess:+.2f} dB off conv and pi/2 (tolerance {SWITCHING_TOLERANCE_DB:g} dB)")
        difference = row["gain_db"] - row["conv_gain_db"]
        if not abs(difference) <= PREDICTION_TOLERANCE_DB:
            reasons.append(f"prediction {difference:+.2f} dB off conv (bound {PREDICTION_TOLERANCE_DB:g} dB)")
        for key, (part, least) in HEADROOM_FLOORS.items():
            value = row.get(key)
            if value is None:
                continue
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                reasons.append(f"{part} {value!r} is not a number")
            elif not value >= least:
                reasons.append(f"{part} {value:.3f} V under its {least:.2f} V floor")
        if reasons:
            lines.append(f"{corner}: " + ", ".join(reasons))
    return lines


def worst(results):
    """The worst value of each trade figure over the corners, with the corner that gave it, and the noise at ff_hot."""
    row, where = {}, {}
    if "noise_vn_nv" in results.get("ff_hot", {}):
        row["noise_ff_hot"], where["noise_ff_hot"] = results["ff_hot"]["noise_vn_nv"], "ff_hot"
    for key, pick in WORSE.items():
        values = {corner: (figures["quad_ma"] / figures["floor_ma"] if key == "quad_margin" else figures.get(key))
                  for corner, figures in results.items()}
        missing = [corner for corner, value in values.items() if value is None]
        if len(missing) == len(values):
            continue
        if missing:
            raise SizingError(f"{key} is missing at {', '.join(missing)}")
        corner = pick(values, key=values.get)
        row[key], where[key] = values[corner], corner
    row["corners"] = where
    return row


def trade_line(label, row):
    cells = [f"{row[key]:.{digits}f} at {row['corners'][key]}" for key, _, digits in TRADE if key in row]
    return "| " + " | ".join([label] + cells) + " |"


def budget_table(budgets):
    lines = ["| Group | " + " | ".join(budgets) + " |", "|---|" + "---|" * len(budgets)]
    for group in next(iter(budgets.values())):
        lines.append(f"| {group} | " + " | ".join(f"{100 * shares[group]:.1f}" for shares in budgets.values()) + " |")
    return "\n".join(lines)


def markdown(results, columns):
    present = [column for column in columns if column[0] in next(iter(results.values()))]
    lines = ["| Corner | " + " | ".join(title for _, title, _ in present) + " |",
             "|---|" + "---|" * len(present)]
    for corner, row in results.items():
        lines.append(f"| {corner} | " + " | ".join(f"{row[key]:.{digits}f}" for key, _, digits in present) + " |")
    return "\n".join(lines)


def overrides(settings):
    """Design fields from NAME=VALUE words."""
    changes = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        if name not in Design.__dataclass_fields__ or not value:
            raise SizingError(f"{setting!r} does not set a field of the design")
        whole = Design.__dataclass_fields__[name].type in (int, "int")
        try:
            changes[name] = int(value) if whole else float(value)
        except ValueError:
            raise SizingError(f"{setting!r} is not {'a whole number' if whole else 'a number'}, "
                              f"which {name} takes") from None
    return dataclasses.replace(DESIGN, **changes)


def write(path=sizes.TABLE, design=DESIGN):
    text = sizes.dumps(derive(design))
    Path(path).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=sizes.GENERATOR,
                                     epilog="--set takes these names: " + ", ".join(Design.__dataclass_fields__))
    parser.add_argument("--predict", metavar="FOLDER", help="simulate every corner in FOLDER and print the report's tables")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change a design target; the table then goes to FOLDER, not into the library")
    parser.add_argument("--crossings", action="store_true",
                        help="with --predict, simulate the crossings of the passives and the supply instead")
    parser.add_argument("--rows", action="store_true",
                        help="with --predict, run the benches on the drawn rows' merged extractions and the routes")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs at a time (default: one for each processor that the process may use)")
    args = parser.parse_args(argv)
    try:
        design = overrides(args.set)
        if args.set and not args.predict:
            raise SizingError("--set needs --predict, so that the library's table is left as it is")
        if (args.crossings or args.rows) and not args.predict:
            raise SizingError("--crossings and --rows need --predict")
        if args.jobs is not None and args.jobs < 1:
            raise SizingError(f"--jobs {args.jobs} is not a count of runs")
        path = Path(args.predict) / "sizes.toml" if args.set else sizes.TABLE
        path.parent.mkdir(parents=True, exist_ok=True)
        write(path, design)
        print(f"wrote {path}", flush=True)
        if args.predict:
            results, budgets = predict(args.predict, sizes.read(path), design, jobs=args.jobs,
                                       found=crossings() if args.crossings else None, rows=args.rows)
            for name, columns in COLUMNS.items():
                print(f"\n{name}\n{markdown(results, columns)}")
            if budgets:
                print(f"\nnoise budget, share of the output noise power (%)\n{budget_table(budgets)}")
            print(f"\ntrade\n{trade_line(Path(args.predict).name, worst(results))}", flush=True)
            if args.rows:
                inside = (Path(args.predict) / "rows" / "inside.txt").read_text()
                print(f"\ncapacitance inside the drawn cells\n{inside}", end="", flush=True)
            refused = refusals(results)
            for line in refused:
                print(f"sizing: {line}", file=sys.stderr)
            if refused:
                return 1
    except (SizingError, sizes.SizesError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
