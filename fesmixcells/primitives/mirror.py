"""The mirror bank: a reference and its outputs on one diffusion, interleaved about the centre, in one ring."""

from dataclasses import dataclass

from ..geometry import GeometryError, positive
from ..kit import check_kit
from ..netlist import Subcircuit, mosfet
from ..rules import GRID, rule
from . import diffusion, stack

RAIL = {"n": "VSS", "p": "VDD"}
KINDS = {"n": "nfet", "p": "pfet"}


@dataclass(frozen=True)
class Sizes:
    """finger_width is the table's finger, which is drawn as two fingers of half its width on one drain strip.

    reference and each output are (device name, drain net, fingers); the reference's drain is the gate net.
    """

    kind: str = "n"
    finger_width: int = 4000
    length: int = 2000
    reference: tuple = ("MREF", "IREF", 8)
    outputs: tuple = (("MN1", "VBP", 2), ("MN2", "VBB", 4), ("MN3", "VBC", 1))
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        if self.kind not in RAIL:
            raise GeometryError(f"unknown device kind {self.kind!r}")
        positive("finger width", self.finger_width)
        positive("length", self.length)
        half = self.finger_width // 2
        if self.finger_width % (2 * GRID) or half < rule("difftap.2"):
            raise GeometryError(f"finger width {self.finger_width} nm does not halve into fingers on the grid "
                                f"of at least {rule('difftap.2')} nm (difftap.2)")
        if self.length % GRID or self.length < rule("poly.1a"):
            raise GeometryError(f"length {self.length} nm is off the grid or under {rule('poly.1a')} nm (poly.1a)")
        if not self.outputs:
            raise GeometryError("a mirror bank needs at least one output")
        names, nets = set(), set()
        for device in self.devices:
            if len(device) != 3:
                raise GeometryError(f"{device!r} is not a device name, a drain net and a finger count")
            name, net, fingers = device
            positive(f"fingers of {name}", fingers)
            if name in names or net in nets or net == RAIL[self.kind]:
                raise GeometryError(f"{name} on {net} repeats a device or net of the bank, or its rail")
            names.add(name)
            nets.add(net)

    @property
    def devices(self):
        return (self.reference,) + tuple(self.outputs)

    @property
    def gate(self):
        return self.reference[1]

    @property
    def ports(self):
        return (RAIL[self.kind],) + tuple(net for _, net, _ in self.devices)


def order(counts):
    """The devices' drain strips along the island, symmetric about its centre.

    counts gives each device's fingers. Half of each device's fingers fill one half of the island in smooth
    weighted round robin, which spreads every device evenly, and the other half mirrors it. A device with an
    odd count takes the centre, so at most one device may have one.
    """
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise GeometryError(f"fingers {tuple(counts)} have more than one odd count, so no order is symmetric")
    weights = [count // 2 for count in counts]
    credit = [0] * len(counts)
    half = []
    for _ in range(sum(weights)):
        credit = [c + w for c, w in zip(credit, weights)]
        # ties go to the earlier device, the reference first
        device = max(range(len(counts)), key=lambda index: (credit[index], -index))
        credit[device] -= sum(weights)
        half.append(device)
    return half + odd + half[::-1]


def island(sizes):
    rail = RAIL[sizes.kind]
    nets = [net for _, net, _ in sizes.devices]
    strips = [rail, rail]
    gates = [rail]
    for device in order([fingers for *_, fingers in sizes.devices]):
        strips += [nets[device], rail]
        gates += [sizes.gate, sizes.gate]
    strips.append(rail)
    gates.append(rail)
    return stack.Island(tuple(strips), tuple(gates))


def cell(sizes=Sizes(), name="mirror"):
    rail = RAIL[sizes.kind]
    nets = tuple(net for _, net, _ in sizes.devices)
    # drains above, the gate bar below with its stubs beside the drain strips, the sources down to the ring
    row = stack.Row(sizes.kind, sizes.finger_width // 2, sizes.length, (island(sizes),), frozenset(nets), "down")
    channels = (tuple(stack.Level((net,)) for net in nets), (stack.Level((sizes.gate,)),))
    # the rail first, so that Magic's port order is the netlist's
    labels = {rail: "ring", **{net: 0 for net in nets}}
    return stack.Cell(name, sizes.kind, (row,), channels, {sizes.gate: ("left", 0)}, rail, labels)


def netlist(sizes=Sizes(), name="mirror"):
    rail = RAIL[sizes.kind]
    circuit = Subcircuit(name, sizes.ports)
    found = stack.junctions(cell(sizes, name))
    for device, drain, fingers in sizes.devices:
        circuit.devices.append(mosfet(device, KINDS[sizes.kind], drain, sizes.gate, rail, rail,
                                      sizes.finger_width * fingers, sizes.length, 2 * fingers,
                                      diffusion.terminals(found, drain, sizes.gate, rail)))
    return circuit


def layout(sizes=Sizes(), name="mirror"):
    return stack.draw(cell(sizes, name)).layout
