import subprocess
import sys
from pathlib import Path

from fesmixcells.primitives import ulpd
from tests.planted import package_copy

ROOT = Path(__file__).resolve().parent.parent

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


def test_gate_and_source_swapped_fails_the_comparison(tmp_path):
    copy = package_copy(tmp_path, ROOT / "tests" / "cases" / "ulpd_gate_source_swap.patch")

    # the copy's package comes first on the path of a script run in the copy
    script = "from fesmixcells.primitives import ulpd; print(ulpd.__file__); print(ulpd.netlist().spice())"
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    where, text = result.stdout.split("\n", 1)
    assert Path(where) == copy / "fesmixcells" / "primitives" / "ulpd.py"
    found = parse(text)
    assert found != EXPECTED
    assert found["sky130_fd_pr__nfet_01v8"] == {"d": "M", "g": "K", "s": "A", "b": "K"}


def test_sizes_are_written_in_microns():
    text = ulpd.netlist(ulpd.Sizes(nfet_width=12000, nfet_fingers=6)).spice()
    assert "sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6" in text
    assert "sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=8" in text
