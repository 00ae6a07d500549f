import os
import sys
from pathlib import Path

from fesmixcells import measure


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        f_lo = float(os.environ["SIGNOFF_F_LO"])
    except KeyError as missing:
        print(f"offset: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    try:
        figures = measure.offset(folder / "offset.txt", f_lo)
    except measure.MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
