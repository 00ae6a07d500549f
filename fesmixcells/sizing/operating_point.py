"""The ULPD's operating point from ngspice, and the model parameters taken from it."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .ulpd import Parameters

MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}

# per device: drain current, conductances, internal voltages and BSIM4 capacitances
QUANTITIES = ("id", "gm", "gds", "gmbs", "vds", "vbs", "cgg", "cgs", "cgd", "cgb", "cdg", "cdd",
              "cgso", "cgdo", "cgbo", "capbd", "capbs")

# where the model expects each device: gate, the two channel ends, body
ROLES = {"nfet": ("A", {"M", "K"}, "K"), "pfet": ("K", {"M", "A"}, "A")}

# the kit's models pick their bins by finger width only in this mode, and each run keeps to one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class OperatingPointError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


def body(netlist_text, cell):
    """Word lists of the element lines inside one subcircuit."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head.startswith(".ends"):
            inside = False
        elif inside:
            yield words


def instances(netlist_text, cell="ulpd"):
    """MOS instances of one subcircuit of a flat netlist, with nets in upper case."""
    found = []
    for words in body(netlist_text, cell):
        if not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if w in MODELS), None)
        if model is None:
            raise OperatingPointError(f"{words[0]} is not a device of this model: {' '.join(words)}")
        nets = [w.upper() for w in words[1:5]]
        found.append(Instance(words[0].lower(), MODELS[model], *nets))
    if not found:
        raise OperatingPointError(f"no devices of {cell} in the netlist")
    return found


def wiring(netlist_text, cell="ulpd"):
    """Capacitances of a subcircuit by the pair of nets they join."""
    caps = {}
    for words in body(netlist_text, cell):
        if not words[0].lower().startswith("c"):
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise OperatingPointError(f"unreadable capacitor: {' '.join(words)}") from None
        pair = frozenset((words[1].upper(), words[2].upper()))
        caps[pair] = caps.get(pair, 0.0) + value
    return caps


def probe(instance):
    model = next(m for m, k in MODELS.items() if k == instance.kind)
    return f"@m.x1.{instance.name}.m{model}"


def deck(header, netlist, devices, current, vdd=1.8, cell="ulpd"):
    """Operating point, impedance from 10 MHz to 10 GHz and a DC slope, in one run."""
    lines = [
        "ulpd operating point, impedance and slope",
        f".include {header}",
        f".include {netlist}",
        f"VA A 0 {vdd}",
        "VS VSS 0 0",
        f"IK K 0 DC {current:.6g} AC 1",
        f"X1 A K VSS {cell}",
        ".control",
        "op",
        "echo v_a = $&v(A)",
        "echo v_k = $&v(K)",
        "echo v_m = $&v(x1.m)",
    ]
    for device in devices:
        for quantity in QUANTITIES:
            name = f"{device.name}_{quantity}"
            lines.append(f"let {name} = {probe(device)}[{quantity}]")
            lines.append(f"echo {name} = $&{name}")
    lines += [
        "ac dec 20 10meg 10g",
        "wrdata ac.txt v(K)",
        f"dc IK {0.99 * current:.6g} {1.01 * current:.6g} {0.01 * current:.6g}",
        "wrdata dc.txt v(K)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_values(text, required):
    """Values printed as 'name = number'; a missing, repeated or unparsed one is an error."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in required:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise OperatingPointError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise OperatingPointError(f"{name} is not finite: {word!r}")
        if name in values:
            raise OperatingPointError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise OperatingPointError(f"missing operating-point values: {', '.join(missing[:6])}")
    return values


def required(devices):
    return ["v_a", "v_k", "v_m"] + [f"{d.name}_{q}" for d in devices for q in QUANTITIES]


def terminal(device, values, nodes):
    """gm, gds and the capacitances of one device at its terminals, with its effective orientation.

    ngspice gives gm and gds at the internal drain and source, behind the
    diffusion resistances. Those follow from the internal vbs and vds against the
    terminal voltages (the body carries no current), and refer gm and gds out.
    Conductances and BSIM4 capacitances are given in the effective orientation,
    while vds, vbs and the junction capacitances follow the netlist's names.
    """
    get = lambda q: values[f"{device.name}_{q}"]
    sign = 1 if device.kind == "nfet" else -1
    gate, ends, bulk = ROLES[device.kind]
    if device.gate != gate or {device.drain, device.source} != ends or device.body != bulk:
        raise OperatingPointError(f"{device.name} is not wired as the model's {device.kind}")

    current = abs(get("id"))
    if current == 0:
        raise OperatingPointError(f"{device.name} carries no current")
    vbs = sign * (nodes[device.body] - nodes[device.source])
    vds = sign * (nodes[device.drain] - nodes[device.source])
    drop_source = vbs - get("vbs")
    drop_drain = vds - get("vds") - drop_source
    forward = get("vds") >= 0
    source, drain = (drop_source, drop_drain) if forward else (drop_drain, drop_source)
    r_source, r_drain = abs(source) / current, abs(drain) / current
    scale = 1 + (get("gm") + get("gmbs")) * r_source + get("gds") * (r_source + r_drain)
    return {
        "gm": get("gm") / scale,
        "gds": get("gds") / scale,
        "cgs": -get("cgs") - get("cgb") + get("cgso") + get("cgbo"),
        "cgd": -get("cgd") + get("cgdo"),
        "cdb": get("capbd") if forward else get("capbs"),
        # gate and drain rows of the full capacitance matrix, body on source
        "gate_gate": get("cgg") + get("cgso") + get("cgdo") + get("cgbo"),
        "gate_drain": get("cgd") - get("cgdo"),
        "drain_gate": get("cdg") - get("cgdo"),
        "drain_drain": get("cdd") + get("cgdo"),
    }


def totals(values, devices):
    """Terminal quantities summed over the fingers of each device."""
    nodes = {"A": values["v_a"], "K": values["v_k"], "M": values["v_m"], "VSS": 0.0}
    total = {}
    for device in devices:
        group = total.setdefault(device.kind, {})
        for key, value in terminal(device, values, nodes).items():
            group[key] = group.get(key, 0.0) + value
    for kind in ("nfet", "pfet"):
        if kind not in total:
            raise OperatingPointError(f"no {kind} in the cell")
    return total


def slots(caps):
    """Wiring by the model's node pairs; A and VSS are both AC ground in the load's use."""
    found = {"cgs1": 0.0, "cgd1": 0.0, "cgd2": 0.0}
    where = {
        frozenset(("A", "K")): "cgs1", frozenset(("K", "VSS")): "cgs1",
        frozenset(("A", "M")): "cgd1", frozenset(("M", "VSS")): "cgd1",
        frozenset(("K", "M")): "cgd2",
    }
    for pair, value in (caps or {}).items():
        if pair == frozenset(("A", "VSS")):
            continue
        if pair not in where:
            raise OperatingPointError(f"a capacitance joins {' and '.join(sorted(pair))}, which the model has no place for")
        found[where[pair]] += value
    return found


def model_parameters(values, devices, caps=None):
    """Parameters of the model, with junctions and wiring folded into the node pairs they join."""
    total = totals(values, devices)
    wires = slots(caps)
    n, p = total["nfet"], total["pfet"]
    return Parameters(
        gm1=n["gm"], gm2=p["gm"], gds1=n["gds"], gds2=p["gds"],
        cgs1=n["cgs"] + wires["cgs1"], cgs2=p["cgs"],
        cgd1=n["cgd"] + p["cdb"] + wires["cgd1"],
        cgd2=p["cgd"] + n["cdb"] + wires["cgd2"],
    )


def small_signal(values, devices, caps=None):
    """Each device's gm, gds and capacitances, and the wiring, as elements of ulpd.nodal at the nodes they join."""
    nodes = {"A": values["v_a"], "K": values["v_k"], "M": values["v_m"], "VSS": 0.0}
    elements = []
    for device in devices:
        t = terminal(device, values, nodes)
        forward = values[f"{device.name}_vds"] >= 0
        drain, source = (device.drain, device.source) if forward else (device.source, device.drain)
        elements += [
            ("gm", drain, source, device.gate, source, t["gm"]),
            ("g", drain, source, t["gds"]),
            ("c", device.gate, source, t["cgs"]),
            ("c", device.gate, drain, t["cgd"]),
            ("c", drain, device.body, t["cdb"]),
        ]
    elements += [("c", *sorted(pair), value) for pair, value in (caps or {}).items()]
    return elements


def matrix_impedance(values, devices, caps, frequencies):
    """Z from the same conductances with each device's full, non-reciprocal capacitance matrix.

    A second model beside the paper's form, to tell how much of its error comes
    from the reciprocal Cgd that the form assumes (BSIM4's cdg differs from cgd).
    """
    total = totals(values, devices)
    wires = slots(caps)
    w = 2j * np.pi * np.asarray(frequencies, dtype=float)
    # nodes K and M, with A and VSS at AC ground; device: gate, drain, source
    admittance = np.zeros((w.size, 2, 2), dtype=complex)
    index = {"K": 0, "M": 1}
    for kind, (gate, drain, source) in {"nfet": ("A", "M", "K"), "pfet": ("K", "M", "A")}.items():
        t = total[kind]
        stamp = [[w * t["gate_gate"], w * t["gate_drain"]],
                 [t["gm"] + w * t["drain_gate"], t["gds"] + w * (t["drain_drain"] + t["cdb"])]]
        terminals = (gate, drain)
        for a in range(2):
            for b in range(2):
                for row, row_sign in ((terminals[a], 1), (source, -1)):
                    for column, column_sign in ((terminals[b], 1), (source, -1)):
                        if row in index and column in index:
                            admittance[:, index[row], index[column]] += row_sign * column_sign * stamp[a][b]
    admittance[:, 0, 0] += w * wires["cgs1"]
    admittance[:, 1, 1] += w * (wires["cgd1"] + wires["cgd2"])
    admittance[:, 0, 0] += w * wires["cgd2"]
    admittance[:, 0, 1] -= w * wires["cgd2"]
    admittance[:, 1, 0] -= w * wires["cgd2"]
    return np.linalg.solve(admittance, np.broadcast_to([1.0, 0.0], (w.size, 2))[..., None])[:, 0, 0]


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise OperatingPointError(f"{path.name} is not a table of numbers: {error}") from None
    if table.shape[1] != columns or table.shape[0] == 0:
        raise OperatingPointError(f"{path.name} has {table.shape} values, not rows of {columns}")
    return table


def read_sweeps(folder):
    """Frequencies, impedance and DC slope from the tables that the deck writes."""
    ac = read_table(Path(folder) / "ac.txt", 3)
    dc = read_table(Path(folder) / "dc.txt", 2)
    if dc.shape[0] != 3:
        raise OperatingPointError(f"the DC sweep has {dc.shape[0]} points, not 3")
    # the source sinks current from K, so v(K) = -Z for a unit AC current
    return {
        "frequencies": ac[:, 0],
        "impedance": -(ac[:, 1] + 1j * ac[:, 2]),
        "slope": -(dc[2, 1] - dc[0, 1]) / (dc[2, 0] - dc[0, 0]),
    }


def run(folder, header, netlist, current, vdd=1.8, cell="ulpd"):
    """Run the deck in `folder` and return the values, the impedance and the DC slope."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    devices = instances(text, cell)
    (folder / "ulpd.sp").write_text(deck(header, netlist, devices, current, vdd, cell))
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", "ulpd.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise OperatingPointError("ngspice is not on PATH") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise OperatingPointError(f"ngspice failed in {folder}; see ngspice.log")

    values = read_values(result.stdout, required(devices))
    caps = wiring(text, cell)
    # a shorted dummy carries no current, so the model leaves it out and takes its gate to body capacitance
    # as wiring
    active = [device for device in devices if len({device.drain, device.gate, device.source}) > 1]
    for device in devices:
        if device in active or device.gate == device.body:
            continue
        get = lambda quantity: values[f"{device.name}_{quantity}"]
        pair = frozenset((device.gate, device.body))
        caps[pair] = caps.get(pair, 0.0) - get("cgb") + get("cgbo") + get("capbd") + get("capbs")
    return {
        "values": values,
        "devices": active,
        "caps": caps,
        **read_sweeps(folder),
    }
