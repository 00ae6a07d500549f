import os
import sys
from pathlib import Path

from fesmixcells import measure


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        f_rf = float(os.environ["SIGNOFF_F_RF"])
        f_lo = float(os.environ["SIGNOFF_F_LO"])
    except KeyError as missing:
        print(f"conv: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"conv: {error}", file=sys.stderr)
        return 2
    try:
        figures = measure.conversion(folder / "conv.txt", f_rf, f_lo)
    except measure.MeasureError as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
