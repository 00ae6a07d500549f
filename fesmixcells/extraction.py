"""The project's merged extraction: Magic in c mode with coupling, parallel fingers merged, mult on every merge."""

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import magic
from .netlist import CAPACITOR, MODELS, RESISTOR

JUNCTIONS = ("ad", "as", "pd", "ps")
# Magic's name for a substrate that no port ties
SUBSTRATE = "VSUBS"
# terminals and required parameters of each kit device that a cell may hold
KINDS = {model: (4, ("w", "l")) for model in MODELS.values()}
KINDS[RESISTOR] = (3, ("l",))
KINDS[CAPACITOR] = (2, ("w", "l"))


class ExtractionError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    @property
    def count(self):
        return int(float(self.params.get("M", 1)))

    def key(self):
        drain, gate, source, body = self.nodes
        return self.model, gate, frozenset((drain, source)), body, self.params["w"], self.params["l"]

    def line(self):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {params}"


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    capacitors: list
    resistors: list = field(default_factory=list)
    # the kit's resistors and MIM capacitors, never merged
    passives: list = field(default_factory=list)

    def spice(self, name=None):
        lines = [f".subckt {name or self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [device.line() for device in self.passives]
        lines += [f"{cap} {a} {b} {value}" for cap, a, b, value in self.capacitors]
        lines += [f"{res} {a} {b} {value}" for res, a, b, value in self.resistors]
        lines.append(f".ends {name or self.name}")
        return "\n".join(lines) + "\n"


def parse(text):
    """One flat subcircuit of the kit's devices and capacitors, as Magic or signoff writes it."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ExtractionError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name = ports = None
    devices, capacitors, resistors, passives = [], [], [], []
    ended = False
    for line in lines:
        # Magic marks a net of device terminals and capacitors alone with "$ **FLOATING"
        words = line.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ExtractionError(f"a second subcircuit {words[1]} in one netlist")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            ended = True
        elif name is None or ended:
            raise ExtractionError(f"a line outside the subcircuit: {line!r}")
        elif head.startswith("x"):
            device = kit_device(words, line)
            (devices if len(device.nodes) == 4 else passives).append(device)
        elif head.startswith("c") and len(words) == 4:
            farads(words[3])
            capacitors.append((words[0], words[1], words[2], words[3]))
        elif head.startswith("r") and len(words) == 4:
            resistors.append(tuple(words))
        else:
            raise ExtractionError(f"unread line {line!r}")
    if name is None or not ended:
        raise ExtractionError("no whole subcircuit in the netlist")
    return Netlist(name, ports, devices, capacitors, resistors, passives)


def kit_device(words, line):
    """One instance of a kit device: its terminals, its model (the last word without '=') and its parameters."""
    named = [index for index, word in enumerate(words) if index and "=" not in word]
    if not named:
        raise ExtractionError(f"no model in {line!r}")
    at = named[-1]
    model = words[at]
    if model not in KINDS:
        raise ExtractionError(f"unknown device model {model!r} in {line!r}")
    terminals, required = KINDS[model]
    if at - 1 != terminals:
        raise ExtractionError(f"{model} has {terminals} terminals, and {line!r} gives {at - 1}")
    params = {}
    for word in words[at + 1:]:
        key, sep, value = word.partition("=")
        if not sep or not value or not key:
            raise ExtractionError(f"unreadable parameter {word!r} in {line!r}")
        params[key] = value
    for key in required:
        if key not in params:
            raise ExtractionError(f"device without {key}: {line!r}")
        number(params[key], key)
    return Device(words[0], words[1:at], model, params)


SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?")


def number(value, what):
    """A number as SPICE writes it, with a scale (13.4f, 2.04822k) or without (1.34e-14)."""
    found = NUMBER.fullmatch(str(value).lower())
    if found is None:
        raise ExtractionError(f"unreadable {what} {value!r}")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def farads(value):
    """A capacitance as Magic (13.4f, 0.169p) or signoff (1.34e-14) writes it."""
    return number(value, "capacitance")


def net_capacitance(netlist):
    """Each net's total of the capacitors that touch it, in F."""
    totals = defaultdict(float)
    for _, a, b, value in netlist.capacitors:
        totals[a] += farads(value)
        totals[b] += farads(value)
    return dict(totals)


def junction_totals(netlist):
    """Junction area (um2) and perimeter (um) on each net, over every device and its count."""
    totals = defaultdict(lambda: [0.0, 0.0])
    for device in netlist.devices:
        drain, _, source, _ = device.nodes
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals[net][0] += number(device.params.get(area, 0), "junction area") * device.count
            totals[net][1] += number(device.params.get(perimeter, 0), "junction perimeter") * device.count
    return {net: tuple(values) for net, values in totals.items()}


def combine(merged, fingers):
    """Magic's merged netlist with each merged device's junctions summed over its fingers, and mult on it.

    Magic's merge keeps the first finger's areas and multiplies them by M, which loses the wider end strips
    of a row and multiplies a dummy that carries its whole node's area.
    """
    groups = defaultdict(list)
    for device in fingers.devices:
        if device.count != 1:
            raise ExtractionError(f"{device.name} of the unmerged netlist is already merged")
        groups[device.key()].append(device)
    devices = []
    for device in merged.devices:
        members = groups.pop(device.key(), None)
        if members is None or len(members) != device.count:
            found = 0 if members is None else len(members)
            raise ExtractionError(f"{device.name} merges {device.count} fingers, and the unmerged netlist has {found}")
        drain, _, source, _ = device.nodes
        sums = {key: 0.0 for key in JUNCTIONS}
        for member in members:
            if member.nodes[0] == drain:
                pairs = (("ad", "ad"), ("as", "as"), ("pd", "pd"), ("ps", "ps"))
            else:
                pairs = (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd"))
            for own, into in pairs:
                sums[into] += number(member.params.get(own, 0), f"junction {own}")
        if drain == source:
            # a dummy: both terminals on one net, so only the net's total counts
            total_area, total_perimeter = sums["ad"] + sums["as"], sums["pd"] + sums["ps"]
            sums = {"ad": total_area / 2, "as": total_area / 2, "pd": total_perimeter / 2, "ps": total_perimeter / 2}
        params = {key: value for key, value in device.params.items() if key not in JUNCTIONS + ("M", "mult")}
        count = device.count
        params.update({key: f"{sums[key] / count:.6g}" for key in JUNCTIONS})
        if count > 1:
            params["M"] = str(count)
            params["mult"] = str(count)
        devices.append(Device(device.name, device.nodes, device.model, params))
    if groups:
        left = sorted(member.name for members in groups.values() for member in members)
        raise ExtractionError(f"fingers that no merged device holds: {', '.join(left[:5])}")
    # the substrate of a cell without a VSS port, such as the bleed's, is the benches' ground
    capacitors = [(cap, *("0" if net == SUBSTRATE else net for net in (a, b)), value)
                  for cap, a, b, value in merged.capacitors]
    return Netlist(merged.name, merged.ports, devices, capacitors, merged.resistors, unmerged(merged, fingers))


def unmerged(merged, fingers):
    """The kit's resistors and MIM capacitors one instance a unit, from the unmerged netlist, since the kit's mult
    does not put them in parallel; the merged netlist must hold as many units of each model."""
    counts = defaultdict(int)
    for device in merged.passives:
        counts[device.model] += device.count
    for device in fingers.passives:
        if device.count != 1:
            raise ExtractionError(f"{device.name} of the unmerged netlist is already merged")
        counts[device.model] -= 1
    differ = sorted(model for model, count in counts.items() if count)
    if differ:
        raise ExtractionError(f"the merged and unmerged netlists hold different numbers of {', '.join(differ)}")
    passives = []
    for device in fingers.passives:
        nodes = ["0" if net == SUBSTRATE else net for net in device.nodes]
        passives.append(Device(device.name, nodes, device.model, dict(device.params)))
    return passives


def check(netlist):
    """Refuse a merged device whose mult is not its count, since the kit scales mismatch by mult alone."""
    for device in netlist.devices:
        count = device.count
        mult = device.params.get("mult")
        if count > 1 and (mult is None or int(float(mult)) != count):
            raise ExtractionError(f"{device.name} merges {count} fingers with mult={mult}, so it would draw the "
                                  "mismatch of one finger")
    return netlist


def ordered(netlist, ports, cell):
    """The netlist with its ports in the order given; Magic numbers them in the order of their labels, so only
    the set must agree."""
    if sorted(netlist.ports) != sorted(ports) or len(set(ports)) != len(ports):
        raise ExtractionError(f"{cell}'s extracted ports {' '.join(netlist.ports)} are not {' '.join(ports)}")
    netlist.ports = list(ports)
    return netlist


def extract(gds, cell, folder, ports):
    """CELL's merged extraction as folder/CELL.spice, from one Magic run that writes it merged and unmerged."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractionError(f"no GDS at {gds}")
    outputs = {"none": folder / f"{cell}_fingers.spice", "conservative": folder / f"{cell}_merged.spice"}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    lines = magic.extraction_lines(gds, cell, folder)
    for merge, path in outputs.items():
        lines += [f"ext2spice merge {merge}", f"ext2spice -o {path.as_posix()}"]
    lines.append("quit -noprompt")
    script = folder / f"{cell}_merged.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = folder / f"{cell}_merged.log"
    magic.run_script(script, log)
    for path in outputs.values():
        if not path.is_file() or path.stat().st_size == 0:
            raise ExtractionError(f"Magic wrote no {path.name}; see {log}")
    fingers = parse(outputs["none"].read_text())
    result = check(combine(parse(outputs["conservative"].read_text()), fingers))
    result = ordered(result, ports, cell)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(result.spice())
    return netlist
