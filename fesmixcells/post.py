import math
import os
import sys
from pathlib import Path

from .measure import MeasureError


def main(bench, measurement, settings=()):
    """Print a bench's figures from its run folder, SIGNOFF_DIR, as signoff's post command.

    `measurement` takes the folder and the named SIGNOFF_ settings as numbers. Every setting is a frequency
    or a resistance, so it must be positive and finite. The exit status is 2 for a missing or bad setting
    and 1 for a run that cannot be measured.
    """
    if "SIGNOFF_DIR" not in os.environ:
        print(f"{bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])

    # settings, refused before any measurement divides by them
    values = []
    for name in settings:
        key = f"SIGNOFF_{name}"
        if key not in os.environ:
            print(f"{bench}: {key} is not set", file=sys.stderr)
            return 2
        text = os.environ[key]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not 0 < value < math.inf:
            print(f"{bench}: {key} is {text!r}, not a positive finite number", file=sys.stderr)
            return 2
        values.append(value)

    try:
        figures = measurement(folder, *values)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
    return 0
