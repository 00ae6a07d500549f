"""The IF offset DAC's segmentation and unit current, and the DNL spread that a unit's spread implies."""

import math

# full scale in A: 4 sigma of a 12 mV offset is about 50 mV across a load of about 330 ohm
FULL_SCALE = 0.15e-3

# three unary MSBs as seven thermometer cells of 8 units, and three binary LSBs
THERMOMETER = tuple(f"T{index}" for index in range(1, 8))
BINARY = ("B4", "B2", "B1")
CELLS = {**{name: 8 for name in THERMOMETER}, "B4": 4, "B2": 2, "B1": 1}
UNITS = sum(CELLS.values())
CODES = 2 ** 6


class DacError(ValueError):
    pass


def unit_current():
    return FULL_SCALE / UNITS


def cells_on(code):
    """The cells that carry current at a code: code // 8 thermometer cells and the binary cells of code % 8."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise DacError(f"code {code!r} is not a whole number from 0 to {CODES - 1}")
    on = set(THERMOMETER[:code // 8])
    on |= {name for name in BINARY if code % 8 & CELLS[name]}
    return on


def dnl_sigma(unit_spread):
    """Sigma in LSB of the DNL of each step from code k to k + 1, for units of independent spread sigma/mean.

    A step turns some cells on and others off, so its sigma is the spread times the root of the units that
    switch, and the worst is the binary carry into a thermometer cell (8 on, 7 off).
    """
    if isinstance(unit_spread, bool) or not (isinstance(unit_spread, (int, float)) and math.isfinite(unit_spread)
                                             and unit_spread >= 0):
        raise DacError(f"unit spread {unit_spread!r} is not a finite number of zero or more")
    steps = []
    for code in range(CODES - 1):
        before, after = cells_on(code), cells_on(code + 1)
        switched = sum(CELLS[name] for name in before ^ after)
        steps.append(unit_spread * math.sqrt(switched))
    return steps
