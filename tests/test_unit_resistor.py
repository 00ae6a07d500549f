import subprocess

import pytest

from fesmixcells.netlist import resistor
from fesmixcells.sizing import mixer as sizing

VOLTAGES = (0.01, 0.04, 0.1, 0.4)
LENGTH_UM = 0.5


@pytest.fixture(scope="module")
def resistance(tmp_path_factory):
    """A 0.5 um res_high_po_1p41 unit at tt, from the current at each voltage across it."""
    folder = tmp_path_factory.mktemp("unit")
    corner = {corner["name"]: corner for corner in sizing.corners()}["tt"]
    unit = resistor("unit", "a", "0", "0", round(LENGTH_UM * 1000)).line()
    sweep = " ".join(f"{volts:g}" for volts in VOLTAGES)
    deck = (f"unit resistor\n{sizing.header(corner)}\nvsense a 0 0\n{unit}\n"
            f".control\nset ngbehavior=hsa\noption numthreads=1\n"
            f"foreach volts {sweep}\n  alter vsense dc = $volts\n  op\n"
            f"  echo \"unit $volts\" \"$&vsense#branch\" >> unit.txt\nend\n.endc\n.end\n")
    (folder / "unit.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    rows = [line.split() for line in (folder / "unit.txt").read_text().splitlines()]
    assert [float(row[1]) for row in rows] == pytest.approx(VOLTAGES)
    return {float(row[1]): -float(row[1]) / float(row[2]) for row in rows}


def test_unit_formula_holds_for_a_short_unit_at_every_voltage(resistance):
    # design review R11: 278 + 230 * 0.5 = 393 ohm, with no voltage coefficient in the kit's model
    formula = sizing.UNIT_END_OHM + sizing.UNIT_OHM_PER_UM * LENGTH_UM
    assert formula == pytest.approx(393.0)
    for volts, ohms in resistance.items():
        assert ohms == pytest.approx(formula, rel=0.005), volts
    assert max(resistance.values()) / min(resistance.values()) - 1 < 1e-3
