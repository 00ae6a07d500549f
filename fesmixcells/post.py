import os
import sys
from pathlib import Path

from .measure import MeasureError


def main(bench, measurement, settings=()):
    """Print a bench's figures from its run folder, SIGNOFF_DIR, as signoff's post command.

    `measurement` takes the folder and the named SIGNOFF_ settings as numbers. The exit status is
    2 for a missing or garbled setting and 1 for a run that cannot be measured.
    """
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        values = [float(os.environ[f"SIGNOFF_{name}"]) for name in settings]
    except KeyError as missing:
        print(f"{bench}: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 2
    try:
        figures = measurement(folder, *values)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
    return 0
