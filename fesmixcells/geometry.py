"""Rectangles on Magic layers, in integer nanometres on the kit's grid."""

from dataclasses import dataclass, field

from .rules import GRID, rule


class GeometryError(ValueError):
    pass


# magic layer: (rule of its least width, least width in nm)
LAYERS = {
    "dnwell": ("dnwell.2", rule("dnwell.2")),
    "nwell": ("nwell.1", rule("nwell.1")),
    "ndiff": ("difftap.1", rule("difftap.1")),
    "pdiff": ("difftap.1", rule("difftap.1")),
    "ptap": ("difftap.1", rule("difftap.1")),
    "ntap": ("difftap.1", rule("difftap.1")),
    "poly": ("poly.1a", rule("poly.1a")),
    "li": ("li.1", rule("li.1")),
    "ndc": ("licon.1", rule("licon.1")),
    "pdc": ("licon.1", rule("licon.1")),
    "psc": ("licon.1", rule("licon.1")),
    "nsc": ("licon.1", rule("licon.1")),
    "pc": ("licon.1", rule("licon.1")),
    "m1": ("m1.1", rule("m1.1")),
    "mcon": ("ct.1", rule("ct.1")),
    # magic draws via1 with its metal enclosure included
    "via1": ("via.1a", rule("via.1a") + 2 * rule("via.4a")),
    "m2": ("m2.1", rule("m2.1")),
    # magic draws via2 with its metal 2 enclosure included
    "via2": ("via2.1a", rule("via2.1a") + 2 * rule("via2.4")),
    "m3": ("m3.1", rule("m3.1")),
    # magic draws via3 and via4 with their lower metal's enclosure included
    "via3": ("via3.1", rule("via3.1") + 2 * rule("via3.4")),
    "m4": ("m4.1", rule("m4.1")),
    "via4": ("via4.1", rule("via4.1") + 2 * rule("via4.4")),
    "m5": ("m5.1", rule("m5.1")),
}

# magic paints later types over earlier ones, so contacts follow their layers
PAINT_ORDER = [
    "dnwell", "nwell", "ndiff", "pdiff", "ptap", "ntap", "poly", "li",
    "ndc", "pdc", "psc", "nsc", "pc", "m1", "m2", "m3", "m4", "m5", "mcon", "via1", "via2", "via3", "via4",
]

# layers that may carry a port label
METALS = ("li", "m1", "m2", "m3", "m4", "m5")

# the kit's Magic device generators that a cell may call, by the device they draw
GENERATORS = ("sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__cap_mim_m3_2")
# orientations that Magic's getcell takes
ORIENTATIONS = (0, 90, 180, 270)


def snap(value):
    """Round a length in nm up to the grid."""
    return -(-int(value) // GRID) * GRID


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise GeometryError(f"unknown layer {self.layer!r}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int) or isinstance(value, bool):
                raise GeometryError(f"{self.layer} coordinate {value!r} is not an integer in nm")
            if value % GRID:
                raise GeometryError(f"{self.layer} coordinate {value} nm is off the {GRID} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(f"{self.layer} rectangle {self.box} is empty or inverted")
        name, least = LAYERS[self.layer]
        if min(self.x1 - self.x0, self.y1 - self.y0) < least:
            raise GeometryError(
                f"{self.layer} rectangle {self.box} is {min(self.x1 - self.x0, self.y1 - self.y0)} nm wide, "
                f"under {least} nm ({name})")

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    net: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass(frozen=True)
class Generated:
    """A device that the kit's Magic generator draws, as a subcell whose lower-left corner lies at x, y."""

    generator: str
    parameters: tuple
    x: int
    y: int
    orientation: int = 0

    def __post_init__(self):
        if self.generator not in GENERATORS:
            raise GeometryError(f"no kit generator {self.generator!r}; generators are {', '.join(GENERATORS)}")
        for value in (self.x, self.y):
            if not isinstance(value, int) or isinstance(value, bool) or value % GRID:
                raise GeometryError(f"{self.generator} placed at {value!r}, not an integer in nm on the grid")
        if self.orientation not in ORIENTATIONS:
            raise GeometryError(f"orientation {self.orientation!r} is not one of {ORIENTATIONS}")
        for key, value in self.parameters:
            if not isinstance(key, str) or not isinstance(value, (int, float, str)) or isinstance(value, bool):
                raise GeometryError(f"{self.generator} parameter {key!r} = {value!r} is not a name and a value")


@dataclass
class Layout:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    generated: list = field(default_factory=list)

    def generate(self, generator, parameters, x, y, orientation=0):
        """Place a kit generator's device; parameters are in the generator's own units (um)."""
        device = Generated(generator, tuple(parameters.items()), x, y, orientation)
        self.generated.append(device)
        return device

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def extend(self, other, dx=0, dy=0):
        for r in other.rects:
            self.add(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy)
        for g in other.generated:
            self.generated.append(Generated(g.generator, g.parameters, g.x + dx, g.y + dy, g.orientation))

    def label(self, net, rect):
        if rect.layer not in METALS:
            raise GeometryError(f"port {net} must be labelled on metal, not {rect.layer}")
        self.labels.append(Label(net, rect.layer, *rect.box))

    def bbox(self, layers=None):
        rects = [r for r in self.rects if layers is None or r.layer in layers]
        if not rects:
            raise GeometryError(f"{self.name} has no shapes on {layers or 'any layer'}")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


def positive(name, value, least=1):
    """A parameter that must be a whole number of at least `least`."""
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise GeometryError(f"{name} must be an integer of at least {least}, not {value!r}")
    return value
