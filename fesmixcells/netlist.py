"""SPICE subcircuits, written from the same parameters as the layouts."""

from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_2"


def microns(nm):
    return f"{nm / 1000:g}"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: tuple = ()

    def line(self):
        params = " ".join(f"{key}={value}" for key, value in self.params)
        return f"X{self.name} {' '.join(self.nodes)} {self.model} {params}".rstrip()


def mosfet(name, kind, drain, gate, source, body, width, length, fingers, junctions=None):
    """One device of `fingers` fingers; width is the total in nm, as the kit's symbols take it.

    junctions are its drawn ad, as, pd and ps in um2 and um, totals over the fingers; without them the kit's
    model takes no junction capacitance.
    """
    if kind not in MODELS:
        raise NetlistError(f"unknown device kind {kind!r}")
    params = (("L", microns(length)), ("W", microns(width)), ("nf", fingers))
    if junctions is not None:
        if len(junctions) != 4 or not all(isinstance(v, (int, float)) and v > 0 for v in junctions):
            raise NetlistError(f"{name}: junctions {junctions!r} are not four positive areas and perimeters")
        params += tuple((key, f"{value:.6g}") for key, value in zip(("ad", "as", "pd", "ps"), junctions))
    return Device(name, MODELS[kind], (drain, gate, source, body), params)


def resistor(name, first, second, body, length):
    """One res_high_po_1p41 of `length` in nm; the kit's mult= does not put units in parallel."""
    return Device(name, RESISTOR, (first, second, body), (("l", microns(length)),))


def capacitor(name, top, bottom, width, length):
    """One cap_mim_m3_2 of width by length in nm, top plate first."""
    return Device(name, CAPACITOR, (top, bottom), (("W", microns(width)), ("L", microns(length))))


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [d.line() for d in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def connections(self, device_name):
        for device in self.devices:
            if device.name == device_name:
                return dict(zip(("d", "g", "s", "b"), device.nodes))
        raise NetlistError(f"{self.name} has no device {device_name}")
