"""Build every cell's layout (Tcl, .mag, GDS) and schematic netlist under build/."""

import argparse
import sys
from pathlib import Path

from . import magic, mixer, schematic
from .cells import CELLS
from .geometry import GeometryError
from .kit import KitError
from .magic import MagicError
from .netlist import NetlistError
from .schematic import SchematicError
from .sizes import SizesError


class BuildError(ValueError):
    pass


# what bad input or a missing tool raises; anything else is a fault of the library and keeps its traceback
REFUSALS = (BuildError, SizesError, KitError, MagicError, SchematicError, GeometryError, NetlistError)


def build(names, folder="build", run=True):
    folder = Path(folder)
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise BuildError(f"unknown cell {name!r}; cells are {', '.join(CELLS)}")
        draw, describe = CELLS[name]
        (folder / "netlist" / f"{name}.spice").write_text(describe().spice())
        magic.write(draw(), folder, run=run)
        print(f"built {name}")


def build_schematic(folder="build"):
    """The mixer's cell symbols and xschem's netlist of its schematic."""
    folder = Path(folder)
    schematic.write_symbols(folder / "xschem", mixer.cells())
    schematic.netlist(folder / "netlist", folder / "xschem")
    print("built mixer schematic netlist")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fesmixcells.build")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--build", default="build")
    parser.add_argument("--tcl-only", action="store_true", help="write the Tcl and netlists without running Magic")
    args = parser.parse_args(argv)
    try:
        build(args.cells, args.build, run=not args.tcl_only)
        if args.cells == list(CELLS):
            build_schematic(args.build)
    except REFUSALS as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
