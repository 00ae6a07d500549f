import math
import os
import sys
from pathlib import Path

import numpy as np

from fesmixcells import sizes
from fesmixcells.sizing import mixer, ulpd
from fesmixcells.sizing.operating_point import OperatingPointError, matrix_impedance, model_parameters, run

TOP = 10e9
IF_BAND = 1e9


def figures(result):
    """The bench's figures from what operating_point.run returns."""
    parameters = model_parameters(result["values"], result["devices"], result["caps"])
    frequencies = np.asarray(result["frequencies"], dtype=float)
    simulated = np.asarray(result["impedance"], dtype=complex)
    if frequencies.size == 0 or not math.isclose(frequencies.max(), TOP, rel_tol=1e-6):
        raise ulpd.ModelError(f"the .ac sweep does not end at {TOP:.0e} Hz")
    modelled = ulpd.impedance(parameters, frequencies)
    matrix = matrix_impedance(result["values"], result["devices"], result["caps"], frequencies)
    band = frequencies <= IF_BAND
    model_dc = ulpd.dc_impedance(parameters)

    found = {
        "z_err_pct": ulpd.z_err_pct(frequencies, simulated, modelled),
        "z_err_1g_pct": ulpd.z_err_pct(frequencies[band], simulated[band], modelled[band]),
        "z_err_matrix_pct": ulpd.z_err_pct(frequencies, simulated, matrix),
        "z_dc_ohm": model_dc,
        "z_slope_ohm": result["slope"],
        "dc_err_pct": abs(model_dc / result["slope"] - 1) * 100,
        "z_10g_ohm": float(np.abs(simulated[np.argmax(frequencies)])),
    }
    for name, value in ulpd.values(parameters).items():
        found[f"coefficient_{name.lower()}"] = value
    for name, value in vars(parameters).items():
        found[f"model_{name}"] = value
    return found


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"ulpd bench: {missing} is not set", file=sys.stderr)
        return 2
    try:
        vdd = float(supply)
    except ValueError:
        vdd = math.nan
    if not (math.isfinite(vdd) and vdd > 0):
        print(f"ulpd bench: SIGNOFF_VDD is not a positive number of volts: {supply!r}", file=sys.stderr)
        return 2
    if not Path(netlist).is_file():
        print(f"ulpd bench: no netlist at {netlist}", file=sys.stderr)
        return 1

    try:
        current = mixer.planned(sizes.read())["quad"]
        found = figures(run(folder, header, netlist, current, vdd))
    except (OperatingPointError, ulpd.ModelError, sizes.SizesError) as error:
        print(f"ulpd bench: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
