"""Magic Tcl for a layout, and a batch run of it."""

import subprocess
from pathlib import Path

from .geometry import PAINT_ORDER
from .kit import magicrc


class MagicError(RuntimeError):
    pass


def um(value):
    return f"{value / 1000:.3f}um"


def box(x0, y0, x1, y1):
    return f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def tcl(layout, build="build"):
    lines = ["drc off", f"cellname rename (UNNAMED) {layout.name}"]

    order = {layer: i for i, layer in enumerate(PAINT_ORDER)}
    for rect in sorted(layout.rects, key=lambda r: order[r.layer]):
        lines.append(box(*rect.box))
        lines.append(f"paint {rect.layer}")

    # each generated device becomes a subcell placed with its lower-left corner at the box's
    for device in layout.generated:
        lines.append(box(device.x, device.y, device.x, device.y))
        values = " ".join(f"{key} {value}" for key, value in device.parameters)
        lines.append(f"magic::gencell_create {device.generator} sky130 {{{values}}} {device.orientation}")

    for index, label in enumerate(layout.labels, start=1):
        lines.append(box(label.x0, label.y0, label.x1, label.y1))
        lines.append(f"label {label.net} c {label.layer}")
        lines.append(f"port make {index}")

    # save by bare name, because a path in save becomes the cell's name
    lines += [
        f"cd {build}/mag",
        f"save {layout.name}",
        "cd ../gds",
        f"gds write {layout.name}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def write(layout, build="build", run=True):
    build = Path(build)
    for folder in ("tcl", "mag", "gds"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    script = build / "tcl" / f"{layout.name}.tcl"
    script.write_text(tcl(layout, build.resolve().as_posix()))
    if run:
        run_script(script, build / "tcl" / f"{layout.name}.log")
        gds = build / "gds" / f"{layout.name}.gds"
        if not gds.is_file() or gds.stat().st_size == 0:
            raise MagicError(f"Magic wrote no GDS for {layout.name}; see {script.with_suffix('.log')}")
    return script


def extract(gds, cell, folder):
    """Devices and coupling capacitances of one cell of a GDS, as folder/CELL.spice; no wire resistance."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise MagicError(f"no GDS at {gds}")
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)

    lines = extraction_lines(gds, cell, folder) + [
        "ext2spice merge none",
        f"ext2spice -o {netlist.as_posix()}",
        "quit -noprompt",
    ]
    script = folder / f"{cell}_extract.tcl"
    script.write_text("\n".join(lines) + "\n")
    run_script(script, folder / f"{cell}_extract.log")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise MagicError(f"Magic wrote no netlist for {cell}; see {folder / f'{cell}_extract.log'}")
    return netlist


def extraction_lines(gds, cell, folder):
    """Magic Tcl that reads a GDS and extracts one cell in c mode with coupling, up to ext2spice's merge."""
    # Magic writes the .ext file beside the cell, and a cell read from GDS has no folder of its own
    return [
        "drc off",
        f"cd {Path(folder).as_posix()}",
        f"gds read {Path(gds).as_posix()}",
        f"if {{[cellname list exists {cell}] eq 0}} {{ error {{no cell {cell} in the GDS}} }}",
        f"load {cell}",
        "select top cell",
        "expand",
        "extract do local",
        "extract no resistance",
        "extract do capacitance",
        "extract do coupling",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
    ]


def run_script(script, log):
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic took more than 300 s on {script}") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode} on {script}; see {log}")
    return result
