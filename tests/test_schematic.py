import pytest

from fesmixcells import mixer, schematic
from fesmixcells.sizing.operating_point import body


def parse(text):
    """Top-level connections and each subcircuit's element lines of a SPICE text."""
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt ")]
    top = {(words[0].lower(), tuple(words[1:-1]), words[-1]) for words in body(text, "mixer")}
    return top, {name: list(body(text, name)) for name in names if name != "mixer"}


def test_xschem_netlist_matches_the_reference(tmp_path):
    schematic.write_symbols(tmp_path / "xschem", mixer.cells())
    output = schematic.netlist(tmp_path / "netlist", tmp_path / "xschem")
    text = output.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt mixer "))
    assert header.split()[2:] == list(mixer.PORTS)
    assert parse(text) == parse(mixer.netlist())


def test_committed_schematic_is_current():
    written = schematic.schematic(mixer.INSTANCES, mixer.PORTS, mixer.cells())
    assert schematic.SCHEMATIC.read_text() == written


def test_symbol_pins_follow_the_ports():
    cell = mixer.cells()["mixer_mirror_nfet"]
    pins = [line for line in schematic.symbol(cell).splitlines() if line.startswith("B 5")]
    names = [line.split("name=")[1].split()[0] for line in pins]
    numbers = [int(line.split("pinnumber=")[1].rstrip("}")) for line in pins]
    assert names == list(cell.ports)
    assert numbers == list(range(1, len(cell.ports) + 1))


def test_missing_schematic_raises(tmp_path):
    with pytest.raises(schematic.SchematicError):
        schematic.netlist(tmp_path, tmp_path / "xschem", tmp_path / "none.sch")
