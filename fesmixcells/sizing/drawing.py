"""The drawing study for X: capacitance and balance, source, source path and gate resistance, and area of drawings
of the rows at X."""

import argparse
import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import magic, sizes
from ..mixer import bleed_sizes, pair_sizes, quad_sizes
from ..primitives import bleed, mos, pair, quad, stack
from ..rules import rule


class StudyError(RuntimeError):
    pass


# the kit's Magic extraction style: ohm a square and ohm a cut
SHEET = {"li": 12.8, "m1": 0.125, "poly": 48.2}
CUT_RESISTANCE = {"ndc": 185.0, "pdc": 585.0, "pc": 152.0, "mcon": 9.3}
# cut pitch along a contact, as Magic writes the cuts to GDS
CUT_PITCH = {"licon": 340, "mcon": 360}
CUT = stack.CUT

FREQUENCY = 2.5e9
# the pair's C_gate at tt in the mixer sizing (182 fF over 140 um), taken for every gate
GATE_CAPACITANCE = 1.3e-15

# on each X node of a row: the devices' other terminals and gates; and the source whose series R is given
ROWS = {
    "pair": ({"XP": (("SP",), ("GP",)), "XN": (("SN",), ("GN",))}, "SP"),
    "quad": ({"XP": (("IFP", "IFN"), ("LOP", "LON")), "XN": (("IFP", "IFN"), ("LOP", "LON"))}, "XP"),
    "bleed": ({"XP": (("CP",), ("VBC",)), "XN": (("CN",), ("VBC",))}, "CP"),
}
BODY = ("VSS", "VDD", "VSUBS")

# each row's nets whose totals, and pairs of nets whose coupling, the balance tables give
BALANCE = {
    "pair": (("GP", "GN"), (("GP", "SP"), ("GP", "SN"), ("GN", "SP"), ("GN", "SN"))),
    "quad": ((), (("LOP", "IFP"), ("LOP", "IFN"), ("LON", "IFP"), ("LON", "IFN"))),
}


@dataclass(frozen=True)
class Strips:
    """One diffusion of a drawing as the resistance estimate sees it."""

    kind: str
    width: int
    length: int
    strips: tuple
    gates: tuple
    # gates that carry current; a dummy does not
    active: tuple
    li_only: frozenset
    gap: int
    # a plain row's gate bar runs the whole row to one end; a stacked row's bar has exits every other strip
    plain_bar: bool = False


@dataclass(frozen=True)
class Variant:
    row: str
    name: str
    chosen: bool
    # devices on X over devices drawn: a plain row draws one device of the several on X
    scale: int = 1


def label_all(cell, nets):
    return replace(cell, labels={**cell.labels, **{net: 0 for net in nets}})


def stacked(cell):
    drawn = stack.draw(cell)
    diffusions = []
    for row in cell.rows:
        for isle in row.islands:
            active = tuple(0 < j < len(isle.gates) - 1 for j in range(len(isle.gates)))
            diffusions.append(Strips(row.kind, row.width, row.length, isle.strips, isle.gates, active,
                                     cell.drawing.li_only, cell.drawing.gap))
    return drawn, diffusions


def plain(name, kind, width, length, fingers, drain, gate, source, well=False):
    """The library's plain row of one device, its drain bus, source bus and gate pad labelled."""
    drawn = mos.row(kind, width, length, fingers, name)
    layout = drawn.layout
    layout.label(drain, drawn.drain)
    layout.label(source, drawn.source)
    layout.label(gate, drawn.gate)
    if well:
        box = layout.bbox()
        grow = 500
        layout.add("nwell", box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)
    strips = tuple(source if j % 2 == 0 else drain for j in range(fingers + 1))
    diffusion = Strips(kind, width, length, strips, (gate,) * fingers, (True,) * fingers, frozenset(),
                       rule("licon.11"), plain_bar=True)
    return stack.Drawn(layout), [diffusion]


# the drawings are described in the drawing study
VARIANTS = (
    Variant("pair", "plain", False),
    Variant("pair", "m1", False),
    Variant("pair", "li_drains", True),
    Variant("pair", "li_sources", False),
    Variant("pair", "wide", False),
    Variant("pair", "wide_li_drains", False),
    Variant("quad", "plain", False, scale=2),
    Variant("quad", "m1", True),
    Variant("quad", "li_sources", False),
    Variant("bleed", "plain", False),
    Variant("bleed", "m1", False),
    Variant("bleed", "li_drains", True),
)

WIDE = 155


def drawing_of(variant):
    x_nets = frozenset({"XP", "XN"})
    return {
        "m1": stack.Drawing(),
        "li_drains": stack.Drawing(li_only=x_nets),
        "li_sources": stack.Drawing(li_only=frozenset({"SP", "SN"}) if variant.row == "pair" else x_nets),
        "wide": stack.Drawing(gap=WIDE),
        "wide_li_drains": stack.Drawing(gap=WIDE, li_only=x_nets),
    }[variant.name]


def make(variant, table):
    """The drawing of a variant and its diffusions."""
    name = f"{variant.row}_{variant.name}"
    if variant.row == "pair":
        s = pair_sizes(table)
        if variant.name == "plain":
            return plain(name, "n", s.finger_width, s.length, s.fingers, "XP", "GP", "SP")
        return stacked(pair.cell(s, name, drawing_of(variant)))
    if variant.row == "quad":
        s = quad_sizes(table)
        if variant.name == "plain":
            return plain(name, "n", s.finger_width, s.length, s.fingers, "IFP", "LOP", "XP")
        return stacked(quad.cell(s, name, drawing_of(variant)))
    if variant.row == "bleed":
        s = bleed_sizes(table)
        if variant.name == "plain":
            return plain(name, "p", s.cascode_finger_width, s.cascode_length, s.fingers, "XP", "VBC", "CP", well=True)
        return stacked(label_all(bleed.cell(s, name, drawing_of(variant)), ("CP", "CN")))
    raise StudyError(f"unknown row {variant.row!r}")


def x_width(variant, table):
    """Width in um of the devices on one X node."""
    if variant.row == "pair":
        s = pair_sizes(table)
        return s.finger_width * s.fingers / 1000
    if variant.row == "quad":
        s = quad_sizes(table)
        return 2 * s.finger_width * s.fingers / 1000
    s = bleed_sizes(table)
    return s.cascode_finger_width * s.fingers / 1000


SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise StudyError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def read_netlist(text):
    """Capacitances in fF between pairs of nets, and each device's terminals and parameters."""
    capacitances = {}
    devices = []
    ends = 0
    for number, line in enumerate(text.splitlines(), start=1):
        # magic marks a floating node after a dollar sign
        fields = line.split("$")[0].split()
        if not fields or line.startswith("*") or fields[0] in (".subckt", ".ends", ".end"):
            ends += fields[:1] == [".ends"]
            continue
        if fields[0][0] in "Cc":
            if len(fields) != 4:
                raise StudyError(f"line {number}: a capacitor needs two nets and a value: {line!r}")
            key = tuple(sorted(fields[1:3]))
            capacitances[key] = capacitances.get(key, 0.0) + value(fields[3]) * 1e15
        elif fields[0][0] in "Xx":
            parameters = {}
            for field in fields[6:]:
                name, sep, text = field.partition("=")
                if not sep:
                    raise StudyError(f"line {number}: unread device field {field!r}")
                parameters[name] = value(text)
            if len(fields) < 6 or any(key not in parameters for key in ("ad", "as", "pd", "ps", "w")):
                raise StudyError(f"line {number}: a device needs four terminals, a model, ad, as, pd, ps and w")
            devices.append((tuple(fields[1:5]), fields[5], parameters))
        else:
            raise StudyError(f"line {number}: unread line {line!r}")
    if ends != 1:
        raise StudyError("the netlist holds no complete subcircuit")
    return capacitances, devices


def split(capacitances, x, other_x, terminals, gates):
    """The capacitance on x in fF by what it meets."""
    parts = {"terminal": 0.0, "gate": 0.0, "body": 0.0, "other_x": 0.0, "rest": 0.0}
    found = False
    for (a, b), c in capacitances.items():
        if x not in (a, b) or a == b:
            continue
        found = True
        other = b if a == x else a
        if other in terminals:
            parts["terminal"] += c
        elif other in gates:
            parts["gate"] += c
        elif other in BODY or other.startswith("w_"):
            parts["body"] += c
        elif other == other_x:
            parts["other_x"] += c
        else:
            parts["rest"] += c
    if not found:
        raise StudyError(f"no capacitance on {x} in the extraction")
    parts["total"] = sum(parts.values())
    return parts


def balance(capacitances, row):
    """The totals and couplings in fF that BALANCE names for a row."""
    nets, pairs = BALANCE[row]
    found = {}
    for net in nets:
        touching = [c for key, c in capacitances.items() if net in key and key[0] != key[1]]
        if not touching:
            raise StudyError(f"no capacitance on {net} in the extraction")
        found[net] = sum(touching)
    for a, b in pairs:
        found[f"{a}-{b}"] = capacitances.get(tuple(sorted((a, b))), 0.0)
    return found


def junction(devices, x):
    """Diffusion area (um2) and perimeter (um) of x over all devices whose drain or source it is.

    The kit's models take lengths in um, so Magic writes ad and pd in um2 and um.
    """
    area = perimeter = 0.0
    for (drain, _, source, _), _, p in devices:
        if drain == x:
            area += p["ad"]
            perimeter += p["pd"]
        if source == x:
            area += p["as"]
            perimeter += p["ps"]
    if area == 0:
        raise StudyError(f"no device has {x} as drain or source")
    return area, perimeter


def cuts(length, pitch):
    """Cuts that Magic writes along a contact of this length."""
    if length < CUT:
        return 0
    return (length + pitch - CUT) // pitch


def strip_resistance(strip, li_only):
    """Series resistance in ohm of one contacted strip, current entering along its width and leaving at one end."""
    contact = strip.width - 2 * stack.CONTACT_END
    n = cuts(contact, CUT_PITCH["licon"])
    if n == 0:
        raise StudyError(f"a strip of {strip.width} nm holds no contact")
    diffusion = "ndc" if strip.kind == "n" else "pdc"
    resistance = CUT_RESISTANCE[diffusion] / n
    if li_only:
        # along the local interconnect to one mcon
        return resistance + SHEET["li"] * strip.width / CUT / 3 + CUT_RESISTANCE["mcon"]
    return (resistance + CUT_RESISTANCE["mcon"] / cuts(contact, CUT_PITCH["mcon"])
            + SHEET["m1"] * strip.width / stack.STRIPE / 3)


def source_resistance(diffusions, source, gates):
    """Series resistance in ohm of a source over all fingers of the given gates, weighted by each strip's current."""
    shares = []
    for d in diffusions:
        for j, net in enumerate(d.strips):
            if net != source:
                continue
            k = sum(1 for g in (j - 1, j) if 0 <= g < len(d.gates) and d.active[g] and d.gates[g] in gates)
            if k:
                shares.append((k, strip_resistance(d, net in d.li_only)))
    fingers = sum(k for k, _ in shares)
    if not fingers:
        raise StudyError(f"no finger of {', '.join(gates)} has a source strip on {source}")
    return sum((k / fingers) ** 2 * r for k, r in shares)


def line_impedance(resistance, capacitance, frequency):
    """Input impedance of an RC line open at its far end: (R / t) coth t with t = sqrt(j w R C)."""
    theta = cmath.sqrt(1j * 2 * math.pi * frequency * resistance * capacitance)
    if abs(theta) < 1e-9:
        return complex(resistance / 3)
    return resistance / theta / cmath.tanh(theta)


def runs(d, gate, x):
    """Runs of adjacent active fingers of a gate that have a strip on x."""
    on = [d.active[j] and d.gates[j] == gate and x in d.strips[j:j + 2] for j in range(len(d.gates))]
    found = []
    j = 0
    while j < len(on):
        if on[j]:
            k = j
            while k + 1 < len(on) and on[k + 1]:
                k += 1
            found.append((j, k))
            j = k + 1
        else:
            j += 1
    return found


def gate_resistance(diffusions, gate, x, frequency=FREQUENCY):
    """Real part in ohm of the input impedance at the frequency of the fingers of a gate on x, in parallel."""
    admittance = 0
    for d in diffusions:
        pitch = d.length + 2 * d.gap + CUT
        finger = SHEET["poly"] * d.width / d.length
        capacitance = GATE_CAPACITANCE * d.width / 1000
        for j, k in runs(d, gate, x):
            count = k - j + 1
            bar = (k - j) * pitch + d.length
            contacts = cuts(bar - 2 * rule("licon.8a"), CUT_PITCH["licon"])
            if d.plain_bar:
                # poly from the diffusion to the bar, and the bar to its one exit under local interconnect
                extension = SHEET["poly"] * mos.GAP / d.length
                along = 1 / (CUT / SHEET["li"] + stack.BAR / SHEET["poly"])
                bar_resistance = along * bar / 3
            else:
                gap = stack.PC_GAP[d.kind] - rule("licon.8")
                extension = SHEET["poly"] * gap / d.length
                bar_resistance = 0
            each = line_impedance(finger, capacitance, frequency) + extension + CUT_RESISTANCE["pc"] * count / contacts
            admittance += count / each
            if bar_resistance:
                admittance = 1 / (1 / admittance + bar_resistance)
    if admittance == 0:
        raise StudyError(f"no active finger of {gate} on {x}")
    return (1 / admittance).real


def gds_area(gds, cell):
    """Area in um2 of a cell's bounding box in its GDS."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise StudyError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise StudyError(f"no cell {cell} in {gds}")
    box = layout.cell(cell).bbox()
    return box.width() * box.height() * layout.dbu ** 2


def study(variant, table, folder):
    folder = Path(folder) / f"{variant.row}_{variant.name}"
    drawn, diffusions = make(variant, table)
    layout = drawn.layout
    magic.write(layout, folder)
    gds = folder / "gds" / f"{layout.name}.gds"
    netlist = magic.extract(gds, layout.name, folder / "extract")
    capacitances, devices = read_netlist(netlist.read_text())
    nets, source = ROWS[variant.row]
    terminals, gates = nets["XP"]
    parts = split(capacitances, "XP", "XN", terminals, gates)
    area, perimeter = junction(devices, "XP")
    result = {
        "variant": variant,
        "width": x_width(variant, table),
        "parts": {k: v * variant.scale for k, v in parts.items()},
        "x_area": area * variant.scale,
        "x_perimeter": perimeter * variant.scale,
        # a plain row's source R is one of the X node's equal devices
        "source_resistance": source_resistance(diffusions, source, gates) / variant.scale,
        "gate_resistance": gate_resistance(diffusions, gates[0], "XP"),
        "area": gds_area(gds, layout.name),
    }
    # a plain row draws one side only, and only the pair cell joins its sources to pins of their own
    if variant.name != "plain":
        result["other_total"] = split(capacitances, "XN", "XP", *nets["XN"])["total"]
        if variant.row == "pair":
            result["path_resistance"] = {net: stack.resistance(drawn, net) for net in ("SP", "SN")}
        if variant.row in BALANCE:
            result["balance"] = balance(capacitances, variant.row)
    return result


def report(results):
    lines = [
        "| Row | Drawing | Chosen | To other terminal (aF/um) | To gate (aF/um) | To body (aF/um) "
        "| To other X (fF) | Rest (fF) | On X (fF) | On X (aF/um) | XN - XP (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        v, p, w = r["variant"], r["parts"], r["width"]
        difference = f"{r['other_total'] - p['total']:+.2f}" if "other_total" in r else "-"
        lines.append(
            f"| {v.row} | {v.name} | {'yes' if v.chosen else 'no'} | {1000 * p['terminal'] / w:.0f} "
            f"| {1000 * p['gate'] / w:.0f} | {1000 * p['body'] / w:.0f} | {p['other_x']:.2f} | {p['rest']:.2f} "
            f"| {p['total']:.2f} | {1000 * p['total'] / w:.0f} | {difference} |")
    lines += [
        "",
        "| Row | Drawing | X diffusion (um2) | X perimeter (um) | Source R (ohm) | Source path SP, SN (ohm) "
        "| Gate R (ohm) | Area (um2) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        v = r["variant"]
        path = ", ".join(f"{r['path_resistance'][net]:.3f}" for net in ("SP", "SN")) if "path_resistance" in r else "-"
        lines.append(f"| {v.row} | {v.name} | {r['x_area']:.2f} | {r['x_perimeter']:.1f} "
                     f"| {r['source_resistance']:.2f} | {path} | {r['gate_resistance']:.2f} | {r['area']:.1f} |")
    for row, (nets, pairs) in BALANCE.items():
        names = [f"On {net}" for net in nets] + [f"{a}-{b}" for a, b in pairs]
        keys = list(nets) + [f"{a}-{b}" for a, b in pairs]
        lines += ["", f"| Row | Drawing | {' | '.join(name + ' (fF)' for name in names)} |",
                  "|---|---|" + "---|" * len(names)]
        for r in results:
            if "balance" in r and r["variant"].row == row:
                values = " | ".join(f"{r['balance'][key]:.2f}" for key in keys)
                lines.append(f"| {row} | {r['variant'].name} | {values} |")
    lines += ["", "| Rows | On XP (fF) | On XN (fF) |", "|---|---|---|"]
    for label, pick in (("chosen", lambda v: v.chosen), ("plain", lambda v: v.name == "plain")):
        picked = [r for r in results if pick(r["variant"])]
        xp = sum(r["parts"]["total"] for r in picked)
        xn = sum(r.get("other_total", r["parts"]["total"]) for r in picked)
        lines.append(f"| {label} ({', '.join(r['variant'].row for r in picked)}) | {xp:.2f} | {xn:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fesmixcells.sizing.drawing")
    parser.add_argument("folder", help="run folder for the layouts and extractions")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    table = sizes.read()
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda v: study(v, table, args.folder), VARIANTS))
    text = report(results)
    Path(args.folder, "drawing.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
