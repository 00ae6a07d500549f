import os
import sys
from pathlib import Path

from fesmixcells import measure


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"noise: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures = measure.noise(folder / "noise.raw")
    except measure.MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
