import os
import sys

import numpy as np

from fesmixcells import sizes
from fesmixcells.sizing import mixer, ulpd
from fesmixcells.sizing.operating_point import OperatingPointError, matrix_impedance, model_parameters, run


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except KeyError as missing:
        print(f"ulpd bench: {missing} is not set", file=sys.stderr)
        return 2

    try:
        current = mixer.planned(sizes.read())["quad"]
        result = run(folder, header, netlist, current, vdd)
        parameters = model_parameters(result["values"], result["devices"], result["caps"])
    except (OperatingPointError, ulpd.ModelError, sizes.SizesError) as error:
        print(f"ulpd bench: {error}", file=sys.stderr)
        return 1

    frequencies = result["frequencies"]
    modelled = ulpd.impedance(parameters, frequencies)
    matrix = matrix_impedance(result["values"], result["devices"], result["caps"], frequencies)
    below = frequencies <= 1e9
    model_dc = ulpd.dc_impedance(parameters)
    figures = {
        "z_err_pct": ulpd.z_err_pct(frequencies, result["impedance"], modelled),
        "z_err_1g_pct": ulpd.z_err_pct(frequencies[below], result["impedance"][below], modelled[below]),
        "z_err_matrix_pct": ulpd.z_err_pct(frequencies, result["impedance"], matrix),
        "z_dc_ohm": model_dc,
        "z_slope_ohm": result["slope"],
        "dc_err_pct": abs(model_dc / result["slope"] - 1) * 100,
        "z_10g_ohm": float(np.abs(result["impedance"][-1])),
    }
    for name, value in ulpd.values(parameters).items():
        figures[f"coefficient_{name.lower()}"] = value
    for name, value in vars(parameters).items():
        figures[f"model_{name}"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
