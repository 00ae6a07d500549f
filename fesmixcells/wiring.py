"""Resistance of drawn wiring, counted from its squares and cuts."""

from .geometry import GeometryError

# milliohm a square and a cut, from the extract section of the kit's Magic technology file (sky130A.tech)
SHEET = {"li": 12800, "m1": 125, "m2": 125, "m3": 47, "m4": 47, "m5": 29}
CUT = {"mcon": 9300, "via1": 4500, "via2": 3410, "via3": 3410, "via4": 380}


def strap(layer, length, width):
    """A straight strap of `length` by `width` in nm, in ohm."""
    if layer not in SHEET:
        raise GeometryError(f"no sheet resistance for {layer!r}; layers are {', '.join(SHEET)}")
    if not length > 0 or not width > 0:
        raise GeometryError(f"a {layer} strap of {length} by {width} nm is empty")
    return SHEET[layer] * length / width / 1000


def cuts(layer, count):
    """`count` cuts of one via layer in parallel, in ohm."""
    if layer not in CUT:
        raise GeometryError(f"no cut resistance for {layer!r}; cuts are {', '.join(CUT)}")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise GeometryError(f"{count!r} {layer} cuts are not a whole number of at least 1")
    return CUT[layer] / count / 1000


def parallel(*values):
    if not values or any(not value > 0 for value in values):
        raise GeometryError(f"resistances {values!r} are not all positive")
    return 1 / sum(1 / value for value in values)
