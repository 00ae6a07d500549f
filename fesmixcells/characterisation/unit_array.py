"""The unit-source array's bias at the DAC's unit current, and its unit spread against unit area."""

import argparse
import math
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import KitError
from ..measure import MeasureError, read_waveforms
from ..netlist import Subcircuit
from ..primitives import array
from ..sizing import dac
from ..sizing.mixer import SPICEINIT, SizingError, corners, header, ngspice
from ..sizing.operating_point import OperatingPointError, read_values

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
BENCH = ROOT / "benches" / "unit" / "unit.sp"
GENERATOR = "python -m fesmixcells.characterisation.unit_array FOLDER --bench"

# every output at the top of the IF node's range, the least headroom that the DAC's load leaves
OUTPUT_V = 1.0
# the cascode gate this far under the main gate keeps the main device over 0.2 V past saturation at tt
CASCODE_DROP_V = 0.35
SWEEP = (0.9, 1.6, 0.001)

# main finger width and length in nm at W/L = 1 for the unit, so every size runs at the same overdrive
SIZES = {1.0: (500, 1000), 4.0: (1000, 2000), 9.0: (1500, 3000), 12.25: (1750, 3500), 16.0: (2000, 4000)}
CHOSEN = 12.25
SPREAD_LIMIT = 0.02
# units in one deck, each its own mismatch draw
SAMPLES = 400
SEED = 1
# the kit's threshold mismatch of pfet_01v8 in V um, sw_mm_vth0_sky130_fd_pr__pfet_01v8
PFET_AVT = 5.856e-3


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bias:
    vsg: float
    main_vds: float
    main_vdsat: float
    cascode_vds: float
    cascode_vdsat: float
    gm_over_id: float


def typical():
    found = next((corner for corner in corners(LIMITS) if corner["name"] == "tt"), None)
    if found is None:
        raise StudyError(f"{LIMITS} has no corner tt")
    return found


def unit_cell(sizes):
    circuit = Subcircuit("unit", ("VDD", "VBP", "VBC", "OUT"))
    circuit.devices += array.unit_devices(sizes, "OUT")
    return circuit


def deck(sizes, vsg, count, sweep=False):
    """count units, each to its own source at the output voltage; a sweep runs the main gate over SWEEP."""
    lines = ["unit spread", ".include header.spice", unit_cell(sizes).spice(),
             "VDD VDD 0 {vdd}", f"VSG VDD VBP {vsg:.6f}", f"VDROP VBP VBC {CASCODE_DROP_V}"]
    for index in range(count):
        lines.append(f"X{index} VDD VBP VBC O{index} unit")
        lines.append(f"V{index} O{index} 0 {OUTPUT_V}")
    lines += [".control"]
    if sweep:
        probe = "@m.x0.xma_out.msky130_fd_pr__pfet_01v8"
        cascode = "@m.x0.xca_out.msky130_fd_pr__pfet_01v8"
        lines += [f"save i(V0) {probe}[vds] {probe}[vdsat] {probe}[gm] {probe}[id] {cascode}[vds] {cascode}[vdsat]",
                  f"dc VSG {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                  f"wrdata sweep.txt i(V0) {probe}[vds] {probe}[vdsat] {probe}[gm] {probe}[id] {cascode}[vds] "
                  f"{cascode}[vdsat]"]
    else:
        lines += ["op"] + [f"echo current{index} = $&i(V{index})" for index in range(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def prepare(folder, seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(typical(), seed))
    return folder


def interpolate(xs, ys, target):
    """x where ys first crosses target, linearly; ys must rise along xs."""
    if len(xs) < 2 or len(xs) != len(ys):
        raise StudyError(f"a sweep of {len(xs)} points and {len(ys)} values cannot be interpolated")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if y0 <= target <= y1 and y1 > y0:
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    raise StudyError(f"the sweep from {xs[0]:g} to {xs[-1]:g} V never carries {target:g} A")


SWEPT = ("current", "main_vds", "main_vdsat", "main_gm", "main_id", "cascode_vds", "cascode_vdsat")


def bias(sizes, folder):
    """The main gate's source-to-gate voltage that gives the DAC's unit current at tt, and the unit's margins."""
    folder = prepare(folder)
    (folder / "sweep.sp").write_text(deck(sizes, SWEEP[0], 1, sweep=True))
    ngspice(folder, "sweep.sp")
    vsg_swept, found = read_waveforms(folder / "sweep.txt", SWEPT)
    vsg = interpolate(list(vsg_swept), list(found["current"]), dac.unit_current())
    at = {name: abs(float(np.interp(vsg, vsg_swept, values))) for name, values in found.items()}
    return Bias(vsg, at["main_vds"], at["main_vdsat"], at["cascode_vds"], at["cascode_vdsat"],
                at["main_gm"] / at["main_id"])


def spread(sizes, vsg, folder, count=SAMPLES, seed=SEED):
    """Mean and sigma over mean of count units of one deck, each with its own mismatch draw."""
    folder = prepare(folder, seed)
    (folder / "spread.sp").write_text(deck(sizes, vsg, count))
    names = [f"current{index}" for index in range(count)]
    found = read_values(ngspice(folder, "spread.sp"), names)
    currents = [found[name] for name in names]
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise StudyError(f"{folder}: a unit current is not a positive number")
    mean = statistics.fmean(currents)
    return mean, statistics.stdev(currents) / mean


def pelgrom(sizes, gm_over_id):
    """sigma over mean from the kit's threshold mismatch alone, over the unit's two main halves in parallel."""
    area = 2 * sizes.finger_width * sizes.length * 1e-6
    return gm_over_id * PFET_AVT / math.sqrt(area)


def run(area, folder):
    width, length = SIZES[area]
    sizes = array.Sizes(finger_width=width, length=length)
    found = bias(sizes, Path(folder) / f"area_{area:g}" / "bias")
    mean, simulated = spread(sizes, found.vsg, Path(folder) / f"area_{area:g}" / "spread")
    return {"area": area, "sizes": sizes, "bias": found, "mean": mean, "spread": simulated,
            "pelgrom": pelgrom(sizes, found.gm_over_id), "dnl": max(dac.dnl_sigma(simulated))}


def table(results):
    lines = ["| Main area (um2) | Main finger (um) | V_SG (V) | gm/I_D (1/V) | sigma/mean | threshold estimate | "
             "margin to 0.02 | worst DNL sigma (LSB) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in results:
        sizes, found = row["sizes"], row["bias"]
        lines.append(f"| {row['area']:g} | {sizes.finger_width / 1000:g} by {sizes.length / 1000:g} | "
                     f"{found.vsg:.4f} | {found.gm_over_id:.2f} | {row['spread']:.4f} | {row['pelgrom']:.4f} | "
                     f"{(SPREAD_LIMIT - row['spread']) / SPREAD_LIMIT * 100:.0f}% | {row['dnl']:.4f} |")
    return "\n".join(lines)


def headroom(found):
    return (f"At tt the main device runs {found.main_vds:.3f} V from source to drain against {found.main_vdsat:.3f} V "
            f"of saturation voltage, and the cascode {found.cascode_vds:.3f} V against {found.cascode_vdsat:.3f} V.")


def bench_text(vsg):
    """The unit bench's deck: the centre unit B1_0 and a unit beside the dummy ring, the rest on one source."""
    edge = array.placement()[(0, 0)]
    nodes = {"B1_0": "UNIT", edge: "EDGE"}
    ports = ["VDD", "VBP", "VBC"] + [nodes.get(port, "OUT") for port in array.outputs()]
    instance = []
    line = "XDUT"
    for port in ports + ["unit_array"]:
        if len(line) + len(port) + 1 > 100:
            instance.append(line)
            line = "+"
        line += f" {port}"
    instance.append(line)
    return "\n".join([
        f"unit-source array: output current of the LSB unit B1_0 and of the edge unit {edge} at the DAC's unit current",
        f"* generated by {GENERATOR}",
        f".param vsg = {vsg:.4f}",
        f".param cascode_drop = {CASCODE_DROP_V}",
        "",
        "VDD VDD 0 {vdd}",
        "VBP VBP 0 {vdd - vsg}",
        "VBC VBC 0 {vdd - vsg - cascode_drop}",
        "",
        f"* every output held at {OUTPUT_V} V, the measured ones on sources of their own",
        f"VUNIT UNIT 0 {OUTPUT_V}",
        f"VEDGE EDGE 0 {OUTPUT_V}",
        f"VOUT OUT 0 {OUTPUT_V}",
        *instance,
        "",
        "* one thread for each run",
        ".control",
        "set num_threads=1",
        "op",
        "let iout_ua = i(VUNIT) * 1e6",
        "let iout_edge_ua = i(VEDGE) * 1e6",
        f"let iout_mean_ua = (i(VUNIT) + i(VEDGE) + i(VOUT)) / {dac.UNITS} * 1e6",
        "print iout_ua iout_edge_ua iout_mean_ua",
        ".endc",
        ".end",
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fesmixcells.characterisation.unit_array")
    parser.add_argument("folder", help="a new or empty folder for the runs")
    parser.add_argument("--bench", action="store_true", help="also write the unit bench's deck at the chosen size")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        print(f"unit array: {folder} is not a new or empty folder", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as pool:
            results = list(pool.map(lambda area: run(area, folder), SIZES))
    except (StudyError, SizingError, KitError, MeasureError, OperatingPointError, OSError) as error:
        print(f"unit array: {error}", file=sys.stderr)
        return 1
    print(table(results))
    chosen = next(row for row in results if row["area"] == CHOSEN)
    print()
    print(headroom(chosen["bias"]))
    if args.bench:
        BENCH.parent.mkdir(parents=True, exist_ok=True)
        BENCH.write_text(bench_text(chosen["bias"].vsg))
        print(f"wrote {BENCH.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
