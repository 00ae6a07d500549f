import os
import sys
from pathlib import Path

from fesmixcells import measure


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        tones = [float(os.environ[f"SIGNOFF_{name}"]) for name in ("F_RF", "F_RF2", "F_LO", "R_REF")]
    except KeyError as missing:
        print(f"twotone: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 2
    try:
        figures = measure.twotone(folder / "twotone.txt", folder / "twotone_low.txt", *tones)
    except measure.MeasureError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    for name in ("iip3_dbm", "im3_slope", "floor_margin_db"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
