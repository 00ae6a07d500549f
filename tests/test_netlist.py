from fesmixcells.netlist import Subcircuit, mosfet
from fesmixcells.primitives import ulpd

# drain, gate, source, body of each device, with the nfet's drain meeting the pfet's
EXPECTED = {
    "sky130_fd_pr__pfet_01v8": {"d": "M", "g": "K", "s": "A", "b": "A"},
    "sky130_fd_pr__nfet_01v8": {"d": "M", "g": "A", "s": "K", "b": "K"},
}


def parse(text):
    """Device connections by model, read back from the written SPICE."""
    lines = text.strip().splitlines()
    assert lines[0].split()[:2] == [".subckt", "ulpd"]
    devices = {}
    for line in lines[1:-1]:
        fields = line.split()
        devices[fields[5]] = dict(zip("dgsb", fields[1:5]))
    return devices


def test_ulpd_has_the_four_connections():
    circuit = ulpd.netlist()
    assert circuit.ports == ("A", "K", "VSS")
    assert parse(circuit.spice()) == EXPECTED


def test_gate_and_source_swapped_fails_the_comparison():
    sizes = ulpd.Sizes()
    swapped = Subcircuit("ulpd", ulpd.PORTS)
    swapped.devices.append(mosfet("MP", "pfet", "M", "K", "A", "A", sizes.pfet_width, sizes.length, sizes.pfet_fingers))
    swapped.devices.append(mosfet("MN", "nfet", "M", "K", "A", "K", sizes.nfet_width, sizes.length, sizes.nfet_fingers))
    assert parse(swapped.spice()) != EXPECTED


def test_sizes_are_written_in_microns():
    text = ulpd.netlist(ulpd.Sizes(nfet_width=12000, nfet_fingers=6)).spice()
    assert "sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6" in text
    assert "sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=8" in text
