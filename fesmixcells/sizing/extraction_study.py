"""The merged extraction against signoff's, at tt: row benches, net capacitances, mismatch, run time and the mixer."""

import argparse
import math
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import extraction, kit, magic, measure, mixer, sizes
from . import mixer as sizing
from . import operating_point

ROOT = sizing.ROOT
CONFIG = "signoff/primitives.toml"
GDS = ROOT / "build" / "gds"
# the four rows that the study compared, with their ports
CELLS = {cell: mixer.DRAWN[f"mixer_{cell}"][1].PORTS for cell in ("pair", "quad", "bleed", "ulpd")}
WAYS = ("signoff", "merged")

# signoff leaves a substrate that no port ties as untied_substrate, Magic as VSUBS; both are the benches' ground
GROUND = {"untied_substrate": "0", extraction.SUBSTRATE: "0"}

BENCH_TOLERANCE = 1e-3
CAPACITANCE_TOLERANCE = 1e-6
# combine() writes each finger's share of a junction to six digits and the count multiplies it back,
# so a merged total carries up to 5e-6 of rounding
JUNCTION_TOLERANCE = 1e-5

# pair bench: 0.836 V on both gates gives 1.75 mA a side at tt on signoff's extraction (found once by a sweep)
GATE_LEVEL = 0.836
DEGENERATION = 15.0
DRAIN_RESISTANCE = 200.0
DRAIN_SUPPLY = 0.8
GAIN_FREQUENCY = 2.5e9

# ULPD bench: 0.59 V on K lets 0.75 mA through at tt (0.55 V lets 0.86 mA)
ANODE_LEVEL = 1.8
CATHODE_LEVEL = 0.59
ADMITTANCE_FREQUENCIES = {"y_low": 250e6, "y_high": 2.5e9}

SEEDS = range(1, 41)

# the whole two-tone deck on one transistor a finger took 687 s alone, past the sizing's own 600 s
MIXER_TIMEOUT = 3600

TWOTONE_TRAN = "tran 1p 400n 300n 2p"
TWOTONE_CUT = "tran 1p 41n 0 2p"
TWOTONE_STOP = 41e-9

# the mixer's benches on either extraction
DECIBEL_TOLERANCE = 0.1
MIXER_JOBS = 4
MIXER_FIGURES = (("conv", "gain_db", "conversion gain (dB)"), ("twotone", "iip3_dbm", "IIP3 (dBm)"))
OUTPUTS = {"conv": ("conv.txt",), "twotone": ("twotone.txt", "twotone_low.txt"), "offset": ("offset.txt",)}
MEASURES = {
    "conv": sizing.BENCHES["conv"],
    "twotone": sizing.BENCHES["twotone"],
    "offset": lambda folder, params: measure.offset(folder / "offset.txt", params["f_lo"]),
}


class StudyError(RuntimeError):
    pass


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{value!r} is not a finite number")
    return float(value)


def relative_difference(a, b):
    """|a - b| over the larger magnitude, so that the order of a and b does not matter."""
    a, b = number(a), number(b)
    scale = max(abs(a), abs(b))
    return 0.0 if scale == 0 else abs(a - b) / scale


def agree(a, b, tolerance):
    return relative_difference(a, b) <= tolerance


def differences(first, second, tolerance):
    """Keys on one side only, or whose values do not agree within the tolerance."""
    if not isinstance(first, dict) or not isinstance(second, dict):
        raise StudyError("figures must be given by name")
    apart = set(first) ^ set(second)
    apart |= {key for key in set(first) & set(second) if not agree(first[key], second[key], tolerance)}
    return sorted(apart)


def capacitances_agree(first, second, tolerance=CAPACITANCE_TOLERANCE):
    return not differences(first, second, tolerance)


def decibels_agree(first, second, tolerance=DECIBEL_TOLERANCE):
    return abs(number(first) - number(second)) <= tolerance


def samples(values, seeds):
    """The values of every seed in order; a seed without a finite value is refused."""
    missing = [str(seed) for seed in seeds if seed not in values]
    if missing:
        raise StudyError(f"no value for seed {', '.join(missing)}")
    return [number(values[seed]) for seed in seeds]


def sigma(values):
    values = [number(value) for value in values]
    if len(values) < 2:
        raise StudyError(f"a sigma needs two samples or more, got {len(values)}")
    return statistics.stdev(values)


def sigma_bound(n1, n2):
    """The 95% bound on the ratio of two sample sigmas of one population, from n1 and n2 samples."""
    for n in (n1, n2):
        if isinstance(n, bool) or not isinstance(n, int) or n < 2:
            raise StudyError(f"a sample count must be an integer of 2 or more, got {n!r}")
    return math.exp(1.96 * math.sqrt(1 / (2 * (n1 - 1)) + 1 / (2 * (n2 - 1))))


def sigma_ratio(first, second):
    return sigma(first) / sigma(second)


def sigmas_agree(first, second):
    ratio = sigma_ratio(first, second)
    bound = sigma_bound(len(first), len(second))
    return 1 / bound <= ratio <= bound


def grounded(net):
    return GROUND.get(net, net)


def signature(netlist, net):
    """The devices on a net, with every net but the ports and ground left unnamed."""
    known = set(netlist.ports) | {"0"}
    name = lambda other: grounded(other) if grounded(other) in known else "*"
    found = set()
    for device in netlist.devices:
        drain, gate, source, body = device.nodes
        for role, nets in (("channel", (drain, source)), ("gate", (gate,)), ("body", (body,))):
            if net in nets:
                found.add((device.model, float(device.params["w"]), float(device.params["l"]), role, name(gate),
                           frozenset((name(drain), name(source))), name(body)))
    return frozenset(found)


def internal_nets(netlist):
    nets = {net for device in netlist.devices for net in device.nodes}
    nets |= {net for _, a, b, _ in netlist.capacitors for net in (a, b)}
    nets |= {net for _, a, b, _ in netlist.resistors for net in (a, b)}
    return {net for net in nets if net not in netlist.ports and grounded(net) != "0"}


def internal_names(reference, other):
    """Other's internal nets by reference's name: a name on both sides stands, the rest pair by their devices.

    Signoff renames Magic's a_X_Y# nets after the schematic, so those are matched by the devices that they join.
    """
    ours, theirs = internal_nets(reference), internal_nets(other)
    names = {net: net for net in ours & theirs}
    left = {signature(reference, net): net for net in ours - theirs}
    right = {signature(other, net): net for net in theirs - ours}
    if len(left) != len(ours - theirs) or len(right) != len(theirs - ours) or set(left) != set(right):
        raise StudyError(f"the internal nets {' '.join(sorted(theirs - ours)) or 'none'} do not pair one to one "
                         f"with {' '.join(sorted(ours - theirs)) or 'none'} by their devices")
    names.update({right[key]: left[key] for key in right})
    return names


def renamed(values, names=None):
    """Values by net, with ground's names joined into 0 and the other netlist's internal nets renamed."""
    result = {}
    for net, value in values.items():
        key = grounded((names or {}).get(net, net))
        result[key] = result.get(key, 0.0) + value
    return result


def junction_parts(netlist, names=None):
    totals = extraction.junction_totals(netlist)
    return (renamed({net: area for net, (area, _) in totals.items()}, names),
            renamed({net: perimeter for net, (_, perimeter) in totals.items()}, names))


def without_mult(netlist):
    devices = [extraction.Device(device.name, device.nodes, device.model,
                                 {key: value for key, value in device.params.items() if key != "mult"})
               for device in netlist.devices]
    return extraction.Netlist(netlist.name, netlist.ports, devices, netlist.capacitors, netlist.resistors)


def cut_twotone(text):
    """The two-tone deck with one run of 41 ns from t = 0, and the second run at 5 dB less dropped."""
    lines = text.splitlines()
    runs = [index for index, line in enumerate(lines) if line.strip() == TWOTONE_TRAN]
    second = [index for index, line in enumerate(lines) if line.strip().startswith("alterparam")]
    ends = [index for index, line in enumerate(lines) if line.strip() == ".endc"]
    if len(runs) != 2 or len(second) != 1 or len(ends) != 1 or not runs[0] < second[0] < runs[1] < ends[0]:
        raise StudyError(f"the two-tone deck does not hold two runs of '{TWOTONE_TRAN}' split by an alterparam")
    lines[runs[0]] = TWOTONE_CUT
    return "\n".join(lines[:second[0]] + lines[ends[0]:]) + "\n"


def pair_deck():
    return "\n".join((
        "pair row bench, DC currents and differential gain",
        ".include header.spice",
        ".include cell.spice",
        f"VGP GP 0 DC {GATE_LEVEL} AC 0.5",
        f"VGN GN 0 DC {GATE_LEVEL} AC 0.5 180",
        f"RSP SP 0 {DEGENERATION}",
        f"RSN SN 0 {DEGENERATION}",
        f"RXP XP DP {DRAIN_RESISTANCE}",
        f"RXN XN DN {DRAIN_RESISTANCE}",
        f"VDP DP 0 {DRAIN_SUPPLY}",
        f"VDN DN 0 {DRAIN_SUPPLY}",
        "X1 XP XN GP GN SP SN 0 dut",
        ".control",
        "op",
        "let id_p = -i(vdp)",
        "let id_n = -i(vdn)",
        "echo id_p = $&id_p",
        "echo id_n = $&id_n",
        f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
        "let gain = mag((v(xp) - v(xn)) / (v(gp) - v(gn)))",
        "echo gain = $&gain",
        ".endc",
        ".end",
    )) + "\n"


def ulpd_deck():
    lines = [
        "ulpd bench, DC current and admittance on K",
        ".include header.spice",
        ".include cell.spice",
        f"VA A 0 {ANODE_LEVEL}",
        f"VK K 0 DC {CATHODE_LEVEL} AC 1",
        "X1 A K 0 dut",
        ".control",
        "op",
        "let current = i(vk)",
        "echo current = $&current",
    ]
    # one point an analysis, because ac lin 2 from 250 MHz to 2.5 GHz stops after its first point
    for name, frequency in ADMITTANCE_FREQUENCIES.items():
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let {name} = mag(i(vk) / v(k))", f"echo {name} = $&{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PAIR_FIGURES = ("id_p", "id_n", "gain")
ULPD_FIGURES = ("current",) + tuple(ADMITTANCE_FREQUENCIES)


def run_bench(folder, deck, netlist, corner, names, seed=None):
    """One bench deck on one extracted cell; the named figures that it echoes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sizing.SPICEINIT)
    (folder / "header.spice").write_text(sizing.header(corner, seed))
    (folder / "cell.spice").write_text(netlist.spice(name="dut"))
    (folder / "bench.sp").write_text(deck)
    try:
        return operating_point.read_values(sizing.ngspice(folder, "bench.sp"), names)
    except operating_point.OperatingPointError as error:
        raise StudyError(f"{folder}: {error}") from None


def extract_signoff(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (folder / f"{cell}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", CONFIG, *CELLS, "-j", "1", "--to", str(folder), "--out", str(folder / "log")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError("signoff extract did not finish in 600 s") from None
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"signoff extract failed with code {result.returncode}; see {folder / 'extract.log'}")
    return {cell: folder / f"{cell}.spice" for cell in CELLS}


def read_netlist(path, ports):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no netlist at {path}")
    netlist = extraction.parse(path.read_text())
    if tuple(netlist.ports) != tuple(ports):
        raise StudyError(f"{path} has the ports {' '.join(netlist.ports)}, not {' '.join(ports)}")
    return netlist


def extract_both(folder):
    """Both extractions of every drawn cell, as netlists by way and cell."""
    folder = Path(folder)
    paths = extract_signoff(folder / "signoff")
    netlists = {"signoff": {cell: read_netlist(paths[cell], ports) for cell, ports in CELLS.items()}, "merged": {}}
    for cell, ports in CELLS.items():
        path = extraction.extract(GDS / f"{cell}.gds", cell, folder / "merged", ports)
        netlists["merged"][cell] = extraction.check(read_netlist(path, ports))
    return netlists


def tt():
    corner = next((corner for corner in sizing.corners() if corner["name"] == "tt"), None)
    if corner is None:
        raise StudyError("the corners have no tt")
    return corner


def bench_study(name, deck, names, netlists, corner, folder):
    values = {way: run_bench(Path(folder) / name / way, deck(), netlists[way][name], corner, names)
              for way in WAYS}
    return {**values, "failed": differences(values["signoff"], values["merged"], BENCH_TOLERANCE)}


def capacitance_study(netlists):
    results = {}
    for cell in CELLS:
        reference, other = netlists["signoff"][cell], netlists["merged"][cell]
        names = internal_names(reference, other)
        capacitances = (renamed(extraction.net_capacitance(reference)),
                        renamed(extraction.net_capacitance(other), names))
        areas, perimeters = zip(junction_parts(reference), junction_parts(other, names))
        results[cell] = {
            "names": {net: name for net, name in names.items() if net != name},
            "signoff": capacitances[0], "merged": capacitances[1],
            "failed": differences(*capacitances, CAPACITANCE_TOLERANCE),
            "areas": areas, "perimeters": perimeters,
            "junctions_failed": sorted(set(differences(*areas, JUNCTION_TOLERANCE))
                                       | set(differences(*perimeters, JUNCTION_TOLERANCE))),
        }
    return results


def mismatch_study(netlists, corner, folder):
    merged = netlists["merged"]["pair"]
    mults = sorted({(device.count, device.params.get("mult")) for device in merged.devices})
    variants = {"signoff": netlists["signoff"]["pair"], "merged": merged, "without mult": without_mult(merged)}
    currents = {}
    for way, netlist in variants.items():
        folder_of = Path(folder) / "mismatch" / way.replace(" ", "_")
        currents[way] = [run_bench(folder_of / f"seed{seed}", pair_deck(), netlist, corner, ["id_p"], seed)["id_p"]
                         for seed in SEEDS]
    return {
        "mults": mults,
        "currents": currents,
        "sigmas": {way: sigma(values) for way, values in currents.items()},
        "ratio": sigma_ratio(currents["merged"], currents["signoff"]),
        "bound": sigma_bound(len(currents["merged"]), len(currents["signoff"])),
        "passed": sigmas_agree(currents["merged"], currents["signoff"]),
    }


def mixer_cells(netlists, way, table):
    replaced = {f"mixer_{cell}": netlists[way][cell].spice(name=f"mixer_{cell}") for cell in CELLS}
    return mixer.netlist(table, replaced=replaced)


def timing_study(netlists, corner, folder):
    table = sizes.read()
    deck = cut_twotone((ROOT / "benches" / "twotone" / "twotone.sp").read_text())
    results = {}
    for way in WAYS:
        run = Path(folder) / "twotone" / way
        (run / "twotone.txt").unlink(missing_ok=True)
        start = time.perf_counter()
        sizing.run_deck("twotone", corner, run, table, deck=deck, cells=mixer_cells(netlists, way, table))
        seconds = time.perf_counter() - start
        try:
            moments, vectors = measure.read_waveforms(run / "twotone.txt", ["vif", "vrf"])
        except measure.MeasureError as error:
            raise StudyError(str(error)) from None
        if moments[-1] < TWOTONE_STOP * (1 - 1e-6):
            raise StudyError(f"{run / 'twotone.txt'} stops at {moments[-1]:g} s, short of {TWOTONE_STOP:g} s")
        results[way] = {"seconds": seconds, "vif": vectors["vif"]}
    if len(results["signoff"]["vif"]) != len(results["merged"]["vif"]):
        raise StudyError("the two runs' IF waveforms have different time steps")
    difference = results["merged"]["vif"] - results["signoff"]["vif"]
    return {
        "seconds": {way: results[way]["seconds"] for way in WAYS},
        "ratio": results["signoff"]["seconds"] / results["merged"]["seconds"],
        "if_rms": {way: float(np.sqrt(np.mean(results[way]["vif"] ** 2))) for way in WAYS},
        "difference_rms": float(np.sqrt(np.mean(difference ** 2))),
    }


def mixer_run(name, corner, folder, table, cells, seed=None):
    """One bench's own deck on the mixer; its figures and the seconds that the run took."""
    folder = Path(folder)
    for output in OUTPUTS[name]:
        (folder / output).unlink(missing_ok=True)
    start = time.perf_counter()
    sizing.run_deck(name, corner, folder, table, seed=seed, cells=cells, timeout=MIXER_TIMEOUT)
    seconds = time.perf_counter() - start
    try:
        return MEASURES[name](folder, corner["params"]), seconds
    except measure.MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None


def mixer_study(netlists, corner, folder):
    """The mixer's conv, twotone and offset benches at tt with the drawn cells of either extraction.

    A run that fails leaves its figure missing, and the section then fails on it.
    """
    table = sizes.read()
    cells = {way: mixer_cells(netlists, way, table) for way in WAYS}
    folder = Path(folder) / "mixer"

    # the per-finger twotone is by far the longest run, so it goes first
    runs = [(way, "twotone", None) for way in WAYS] + [(way, "conv", None) for way in WAYS]
    runs += [(way, "offset", seed) for seed in SEEDS for way in WAYS]
    done, failed = {}, []
    with ThreadPoolExecutor(max_workers=MIXER_JOBS) as pool:
        futures = {}
        for way, name, seed in runs:
            run = folder / way / name if seed is None else folder / way / name / f"seed{seed}"
            futures[way, name, seed] = pool.submit(mixer_run, name, corner, run, table, cells[way], seed)
        for (way, name, seed), future in futures.items():
            try:
                done[way, name, seed] = future.result()
            except FAILURES as error:
                failed.append(f"{way} {name}{'' if seed is None else f' seed {seed}'}: {error}")

    figures = {}
    for name, key, _ in MIXER_FIGURES:
        figures[key] = {way: done[way, name, None][0].get(key) if (way, name, None) in done else None
                        for way in WAYS}
        try:
            if not decibels_agree(figures[key]["signoff"], figures[key]["merged"]):
                failed.append(f"{key} differs by more than {DECIBEL_TOLERANCE:g} dB")
        except StudyError as error:
            failed.append(f"{key}: {error}")

    offsets = {way: {seed: done[way, "offset", seed][0].get("vos_mv") for seed in SEEDS
                     if (way, "offset", seed) in done} for way in WAYS}
    offset = {"sigmas": {}}
    try:
        values = {way: samples(offsets[way], SEEDS) for way in WAYS}
    except StudyError as error:
        failed.append(f"vos_mv: {error}")
    else:
        offset.update({
            "means": {way: statistics.fmean(values[way]) for way in WAYS},
            "sigmas": {way: sigma(values[way]) for way in WAYS},
            "ratio": sigma_ratio(values["merged"], values["signoff"]),
            "bound": sigma_bound(len(values["merged"]), len(values["signoff"])),
            "passed": sigmas_agree(values["merged"], values["signoff"]),
        })
        if not offset["passed"]:
            failed.append("vos_mv sigma ratio outside its bound")

    # a way's run time only counts when every one of its runs finished
    seconds = {name: {} for name in OUTPUTS}
    for name in OUTPUTS:
        for way in WAYS:
            keys = [key for key in futures if key[:2] == (way, name)]
            if all(key in done for key in keys):
                seconds[name][way] = sum(done[key][1] for key in keys)
    return {"figures": figures, "offset": offset, "seconds": seconds, "failed": failed}


def percent(merged, reference):
    return "-" if reference == 0 else f"{100 * (merged - reference) / reference:+.4f}"


def verdict(passed):
    return "yes" if passed else "NO"


def bench_table(title, figures, result):
    lines = [title, "", "| Figure | Signoff | Merged | Difference (%) | Within 0.1% |", "|---|---|---|---|---|"]
    for key, label, scale, digits in figures:
        first, second = result["signoff"][key], result["merged"][key]
        lines.append(f"| {label} | {scale * first:.{digits}f} | {scale * second:.{digits}f} | {percent(second, first)} "
                     f"| {verdict(key not in result['failed'])} |")
    return "\n".join(lines)


def capacitance_table(results):
    lines = ["Net capacitance (fF), internal nets under signoff's names", "",
             "| Cell | Net | Signoff | Merged | Difference (%) | Equal |", "|---|---|---|---|---|---|"]
    for cell, result in results.items():
        for net in sorted(set(result["signoff"]) | set(result["merged"])):
            first, second = result["signoff"].get(net), result["merged"].get(net)
            shown = [f"{1e15 * value:.5f}" if value is not None else "missing" for value in (first, second)]
            change = percent(second, first) if first is not None and second is not None else "-"
            lines.append(f"| {cell} | {net} | {shown[0]} | {shown[1]} | {change} "
                         f"| {verdict(net not in result['failed'])} |")
    lines += ["", "| Cell | Merged net | Signoff net |", "|---|---|---|"]
    for cell, result in results.items():
        for net, name in sorted(result["names"].items()):
            lines.append(f"| {cell} | {net} | {name} |")
    lines += ["", "Junction totals by net", "",
              "| Cell | Nets | Largest area difference | Largest perimeter difference | Within 1e-5 |",
              "|---|---|---|---|---|"]
    for cell, result in results.items():
        worst = []
        for first, second in (result["areas"], result["perimeters"]):
            shared = set(first) & set(second)
            worst.append(max((relative_difference(first[net], second[net]) for net in shared), default=0.0))
        lines.append(f"| {cell} | {len(set(result['areas'][0]) | set(result['areas'][1]))} | {worst[0]:.2e} "
                     f"| {worst[1]:.2e} | {verdict(not result['junctions_failed'])} |")
    return "\n".join(lines)


def mismatch_table(result):
    sigmas, currents = result["sigmas"], result["currents"]
    ways = list(currents)
    lines = [f"Mismatch, pair side P's drain current over seeds {SEEDS[0]} to {SEEDS[-1]} "
             f"(merged devices' count and mult: {', '.join(f'{count}/{mult}' for count, mult in result['mults'])})", "",
             "| Figure | " + " | ".join(ways) + " |", "|---|" + "---|" * len(ways),
             "| mean (mA) | " + " | ".join(f"{1e3 * statistics.fmean(currents[way]):.4f}" for way in ways) + " |",
             "| sigma (uA) | " + " | ".join(f"{1e6 * sigmas[way]:.3f}" for way in ways) + " |",
             "| sigma over signoff's | " + " | ".join(f"{sigmas[way] / sigmas['signoff']:.3f}" for way in ways) + " |",
             "",
             f"Merged over signoff's sigma {result['ratio']:.3f}, 95% bound {1 / result['bound']:.3f} to "
             f"{result['bound']:.3f}: {'agree' if result['passed'] else 'DISAGREE'}."]
    return "\n".join(lines)


def timing_table(result):
    seconds, rms = result["seconds"], result["if_rms"]
    lines = [f"Run time of the two-tone deck at tt, cut to one run of '{TWOTONE_CUT}' without the run 5 dB lower", "",
             "| Cells | ngspice (s) | IF rms (mV) |", "|---|---|---|"]
    lines += [f"| {way} | {seconds[way]:.1f} | {1e3 * rms[way]:.3f} |" for way in WAYS]
    lines += ["", f"Signoff's over merged run time: {result['ratio']:.2f}. "
                  f"Rms of the IF difference between the runs: {1e3 * result['difference_rms']:.4f} mV."]
    return "\n".join(lines)


def shown(value, digits):
    return "missing" if value is None else f"{value:.{digits}f}"


def mixer_tables(result):
    parts = []
    for name, key, label in MIXER_FIGURES:
        first, second = result["figures"][key]["signoff"], result["figures"][key]["merged"]
        try:
            passed = decibels_agree(first, second)
        except StudyError:
            difference, passed = "-", False
        else:
            difference = f"{second - first:+.3f}"
        parts.append("\n".join((
            f"Mixer at tt on the drawn cells, {name} bench's own deck", "",
            f"| Figure | Signoff | Merged | Difference (dB) | Within {DECIBEL_TOLERANCE:g} dB |",
            "|---|---|---|---|---|",
            f"| {label} | {shown(first, 3)} | {shown(second, 3)} | {difference} | {verdict(passed)} |")))

    offset = result["offset"]
    sigmas = offset["sigmas"]
    lines = [f"Mixer at tt on the drawn cells, offset bench over seeds {SEEDS[0]} to {SEEDS[-1]}", "",
             "| Figure | Signoff | Merged | Merged over signoff's | Within 95% bound |", "|---|---|---|---|---|"]
    if sigmas:
        means = offset["means"]
        lines += [f"| mean of vos (mV) | {means['signoff']:.4f} | {means['merged']:.4f} | - | - |",
                  f"| sigma of vos (mV) | {sigmas['signoff']:.4f} | {sigmas['merged']:.4f} | {offset['ratio']:.3f} "
                  f"| {verdict(offset['passed'])} |",
                  "", f"95% bound on the sigma ratio: {1 / offset['bound']:.3f} to {offset['bound']:.3f}."]
    else:
        lines.append("| sigma of vos (mV) | missing | missing | - | NO |")
    parts.append("\n".join(lines))

    labels = {"twotone": "twotone, whole deck", "conv": "conv", "offset": f"offset, {len(SEEDS)} runs"}
    lines = [f"Run time of the mixer's runs, {MIXER_JOBS} at a time", "",
             "| Runs | Signoff (s) | Merged (s) | Signoff's over merged |", "|---|---|---|---|"]
    for name, label in labels.items():
        seconds = result["seconds"][name]
        ratio = f"{seconds['signoff'] / seconds['merged']:.2f}" if len(seconds) == len(WAYS) else "-"
        lines.append(f"| {label} | " + " | ".join(shown(seconds.get(way), 1) for way in WAYS) + f" | {ratio} |")
    parts.append("\n".join(lines))
    return "\n\n".join(parts)


FAILURES = (StudyError, sizing.SizingError, extraction.ExtractionError, operating_point.OperatingPointError,
            sizes.SizesError, magic.MagicError, kit.KitError, OSError)


def study(folder):
    """Every comparison's figures, and the failures by comparison; a comparison that cannot run has failed."""
    folder = Path(folder)
    results, failures = {}, []
    try:
        corner = tt()
        netlists = extract_both(folder)
    except FAILURES as error:
        return results, [f"extraction: {error}"]
    results["extraction"] = {cell: {way: (len(netlists[way][cell].devices), len(netlists[way][cell].capacitors),
                                          len(netlists[way][cell].resistors)) for way in WAYS} for cell in CELLS}

    sections = (
        ("pair", lambda: bench_study("pair", pair_deck, PAIR_FIGURES, netlists, corner, folder),
         lambda result: result["failed"]),
        ("ulpd", lambda: bench_study("ulpd", ulpd_deck, ULPD_FIGURES, netlists, corner, folder),
         lambda result: result["failed"]),
        ("capacitance", lambda: capacitance_study(netlists),
         lambda result: [f"{cell} {net}" for cell, row in result.items() for net in row["failed"]]
         + [f"{cell} junctions on {net}" for cell, row in result.items() for net in row["junctions_failed"]]),
        ("mismatch", lambda: mismatch_study(netlists, corner, folder),
         lambda result: [] if result["passed"] else ["sigma ratio outside its bound"]),
        ("timing", lambda: timing_study(netlists, corner, folder), lambda result: []),
        ("mixer", lambda: mixer_study(netlists, corner, folder), lambda result: result["failed"]),
    )
    for name, run, failed in sections:
        try:
            results[name] = run()
        except FAILURES as error:
            failures.append(f"{name}: {error}")
            continue
        failures += [f"{name}: {item}" for item in failed(results[name])]
    return results, failures


def report(results):
    parts = []
    if "extraction" in results:
        lines = ["Extracted elements: devices, capacitors and resistors", "",
                 "| Cell | Signoff | Merged |", "|---|---|---|"]
        lines += [f"| {cell} | " + " | ".join(" / ".join(map(str, counts[way])) for way in WAYS) + " |"
                  for cell, counts in results["extraction"].items()]
        parts.append("\n".join(lines))
    if "pair" in results:
        parts.append(bench_table(
            f"Pair row at tt, gates at {GATE_LEVEL} V", (("id_p", "XP current (mA)", 1e3, 4),
                                                         ("id_n", "XN current (mA)", 1e3, 4),
                                                         ("gain", "gain at 2.5 GHz (V/V)", 1, 5)), results["pair"]))
    if "ulpd" in results:
        parts.append(bench_table(
            f"ULPD at tt, A at {ANODE_LEVEL} V and K at {CATHODE_LEVEL} V",
            (("current", "current (mA)", 1e3, 4), ("y_low", "|Y| at 250 MHz (mS)", 1e3, 4),
             ("y_high", "|Y| at 2.5 GHz (mS)", 1e3, 4)), results["ulpd"]))
    if "capacitance" in results:
        parts.append(capacitance_table(results["capacitance"]))
    if "mismatch" in results:
        parts.append(mismatch_table(results["mismatch"]))
    if "timing" in results:
        parts.append(timing_table(results["timing"]))
    if "mixer" in results:
        parts.append(mixer_tables(results["mixer"]))
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fesmixcells.sizing.extraction_study")
    parser.add_argument("folder", help="run folder for the extractions and the benches")
    args = parser.parse_args(argv)
    results, failures = study(args.folder)
    print(report(results), end="")
    for failure in failures:
        print(f"extraction study: failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
