"""Each side's resistance of the drawn degeneration against the sizes table's schematic, by an .op at the locked
corners."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import mixer, sizes
from ..geometry import GeometryError
from ..kit import KitError
from ..primitives import degeneration
from ..sizes import SizesError
from ..sizing.mixer import SPICEINIT, SizingError, corners, header, ngspice
from ..sizing.operating_point import OperatingPointError, read_values

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "degeneration.spice"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SIDES = ("SP", "SN")
DRIVE_A = 1e-3
TABLE_LIMIT = 0.02
BALANCE_LIMIT = 0.005


class CharacterisationError(RuntimeError):
    pass


def subcircuit(text):
    """The name of the netlist's first subcircuit, which must open with the ports SP, SN and VSS."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if [word.upper() for word in words[2:5]] != ["SP", "SN", "VSS"] or len(words) != 5:
                raise CharacterisationError(f"subcircuit {words[1] if len(words) > 1 else ''} does not have the "
                                            "ports SP SN VSS")
            return words[1]
    raise CharacterisationError("the netlist holds no subcircuit")


def deck(text, corner):
    """One .op for each side, driven alone, so that the VSS wiring that both sides share counts once in each."""
    name = subcircuit(text)
    lines = [f"degeneration at {corner['name']}", header(corner), text,
             f"XDUT sp sn 0 {name}", "ISP 0 sp DC 0", "ISN 0 sn DC 0", ".control"]
    for net in SIDES:
        node = net.lower()
        other = "sn" if node == "sp" else "sp"
        lines += [f"alter i{node} dc = {DRIVE_A}", f"alter i{other} dc = 0", "op",
                  f"let r_{node} = v({node}) / {DRIVE_A}", f"echo r_{node} = $&r_{node}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(text, corner, folder):
    """Each side's resistance to VSS in ohm."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "degeneration.sp").write_text(deck(text, corner))
    values = read_values(ngspice(folder, "degeneration.sp"), [f"r_{net.lower()}" for net in SIDES])
    found = {net: values[f"r_{net.lower()}"] for net in SIDES}
    for net, value in found.items():
        if not value > 0:
            raise CharacterisationError(f"{folder}: {net} reads {value} ohm, not a resistance")
    return found


def errors(drawn, schematic):
    """Each side's drawn resistance over the schematic's, less one, and the difference of the two sides over the
    smaller; a side missing or not a positive number is refused."""
    for name, values in (("drawn", drawn), ("schematic", schematic)):
        for net in SIDES:
            value = values.get(net) if isinstance(values, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                raise CharacterisationError(f"the {name} resistance of {net} is {value!r}, not a positive number")
    found = {net: drawn[net] / schematic[net] - 1 for net in SIDES}
    found["balance"] = abs(drawn["SP"] - drawn["SN"]) / min(drawn["SP"], drawn["SN"])
    return found


def misses(drawn, schematic):
    found = errors(drawn, schematic)
    lines = [f"{net} is {found[net]:+.2%} from the schematic, beyond {TABLE_LIMIT:.0%}" for net in SIDES
             if abs(found[net]) > TABLE_LIMIT]
    if found["balance"] > BALANCE_LIMIT:
        lines.append(f"SP and SN differ by {found['balance']:.3%}, beyond {BALANCE_LIMIT:.1%}")
    return lines


def locked():
    found = {corner["name"]: corner for corner in corners(LIMITS)}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise CharacterisationError(f"{LIMITS} has no corner {', '.join(missing)}")
    return [found[name] for name in CORNERS]


def run(extracted, folder):
    """Rows of corner, drawn and schematic resistances."""
    path = Path(extracted)
    try:
        drawn_text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read the extracted degeneration {path}: {error.strerror}") from None
    subcircuit(drawn_text)
    schematic_text = mixer.degeneration(sizes.read()).spice()

    def one(corner):
        base = Path(folder) / corner["name"]
        return (corner["name"], resistances(drawn_text, corner, base / "drawn"),
                resistances(schematic_text, corner, base / "schematic"))

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        return list(pool.map(one, locked()))


def table(rows):
    lines = ["| Corner | SP drawn (ohm) | SN drawn (ohm) | Schematic (ohm) | SP error | SN error | SP against SN |",
             "|---|---|---|---|---|---|---|"]
    for name, drawn, schematic in rows:
        found = errors(drawn, schematic)
        lines.append(f"| {name} | {drawn['SP']:.4f} | {drawn['SN']:.4f} | {schematic['SP']:.4f} | "
                     f"{found['SP']:+.3%} | {found['SN']:+.3%} | {found['balance']:.4%} |")
    return "\n".join(lines)


def joining_table(counted):
    parts = ("trunk", "via4", "via3", "strips", "units", "total")
    lines = ["| Side | " + " | ".join(f"{part} (mohm)" for part in parts) + " |", "|---" * (len(parts) + 1) + "|"]
    for net in SIDES:
        lines.append(f"| {net} | " + " | ".join(f"{counted[net][part] * 1000:.2f}" for part in parts) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fesmixcells.characterisation.degeneration")
    parser.add_argument("folder", help="a folder for the runs")
    parser.add_argument("--extracted", default=EXTRACTED,
                        help="the drawn cell's extracted netlist (signoff extract CONFIG degeneration writes it)")
    args = parser.parse_args(argv)
    try:
        rows = run(args.extracted, args.folder)
    except (CharacterisationError, SizingError, SizesError, KitError, OperatingPointError, GeometryError) as error:
        print(f"degeneration: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print()
    print(joining_table(degeneration.joining(mixer.degeneration_sizes(sizes.read()))))
    found = [f"{name}: {line}" for name, drawn, schematic in rows for line in misses(drawn, schematic)]
    for line in found:
        print(f"degeneration: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
