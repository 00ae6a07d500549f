"""The process kit that the library draws for."""

import os
from pathlib import Path

KITS = {"sky130A"}


class KitError(RuntimeError):
    pass


def check_kit(name):
    """Refuse a kit that the library does not draw for."""
    if name not in KITS:
        raise KitError(f"unknown process kit {name!r}; the library draws for {', '.join(sorted(KITS))}")
    return name


def kit_root(name="sky130A"):
    check_kit(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"process kit {name} not found under {root}")
    return path


def magicrc(name="sky130A"):
    path = kit_root(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"no Magic start-up file at {path}")
    return path
