import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_waveforms(path, names):
    """Time and each named vector from a file of `wrdata FILE v1 v2 ...`, rows `t v1 t v2 ...`."""
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"{path}: vector names must be given once each, got {names}")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the waveform file: {error.strerror}") from None

    # rows of numbers
    columns = 2 * len(names)
    rows, numbers = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not all numbers: {line.strip()[:60]!r}") from None
        if len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, {columns} expected for {len(names)} vectors")
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(row)
        numbers.append(number)
    if not rows:
        raise MeasureError(f"{path}: no data in the waveform file")

    # one shared time scale
    table = np.array(rows)
    time = table[:, 0]
    disagree = np.argwhere(table[:, 0::2] != time[:, None])
    if len(disagree):
        row, vector = disagree[0]
        raise MeasureError(f"{path}:{numbers[row]}: time of {names[vector]} differs from that of {names[0]}")
    falling = np.flatnonzero(np.diff(time) <= 0)
    if len(falling):
        raise MeasureError(f"{path}:{numbers[falling[0] + 1]}: time is not strictly increasing")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def window(time, values, start, stop):
    """Samples with start <= t < stop of uniformly sampled data, and the time step."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"time and values must be 1-D, of one length of 2 or more, got {time.shape} and {values.shape}")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise MeasureError("time step varies by more than 1e-6 of itself; linearize before wrdata")
    half = step / 2
    if not time[0] - half <= start < stop <= time[-1] + half:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not inside the data, {time[0]:g} s to {time[-1]:g} s")
    # a sample on an edge of the window may sit a rounding error either side of it
    inside = (time >= start - half) & (time < stop - half)
    return time[inside], values[inside], step


def whole(span, period, what):
    if not 0 < period < math.inf:
        raise MeasureError(f"period of {what} must be positive and finite, got {period!r} s")
    count = span / period
    if round(count) < 1 or abs(count - round(count)) > 1e-6:
        raise MeasureError(f"window of {span:g} s is {count:.6f} periods of {what}, not a whole number")


def tone(time, values, frequency, start, stop, period=None, hann=False):
    """Peak amplitude at `frequency` over start <= t < stop, from one DFT bin by the rectangle rule.

    With `hann` the window is Hann weighted, which keeps a slow drift of the bias inside the window
    from spreading a skirt around the tones. A tone on a bin then leaks only into the two bins beside it.
    """
    if not 0 < frequency < math.inf:
        raise MeasureError(f"tone frequency must be positive and finite, got {frequency!r}")
    whole(stop - start, 1 / frequency, f"the {frequency:g} Hz tone")
    if period is not None:
        whole(stop - start, period, f"{period:g} s")
    time, values, step = window(time, values, start, stop)
    if frequency * step * 8 > 1:
        raise MeasureError(f"{1 / (frequency * step):.3g} samples per period of {frequency:g} Hz, fewer than 8")
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * (time - start) / (stop - start)) if hann else np.ones_like(time)
    return float(2 * abs(np.sum(weight * values * np.exp(-2j * np.pi * frequency * time))) / np.sum(weight))


def mean(time, values, start, stop):
    return float(np.mean(window(time, values, start, stop)[1]))


def dbm(peak, r_ref):
    """Power of a differential peak voltage into r_ref, in dBm."""
    if not (peak > 0 and r_ref > 0):
        raise MeasureError(f"dBm needs a positive peak and resistance, got {peak!r} V into {r_ref!r} ohm")
    return 10 * math.log10(peak**2 / (2 * r_ref) / 1e-3)


def peak_of_dbm(p_dbm, r_ref):
    if not (math.isfinite(p_dbm) and r_ref > 0):
        raise MeasureError(f"peak needs a finite power and a positive resistance, got {p_dbm!r} dBm into {r_ref!r} ohm")
    return math.sqrt(2 * r_ref * 1e-3 * 10 ** (p_dbm / 10))


def gain_db(if_peak, rf_peak):
    if not (if_peak > 0 and rf_peak > 0):
        raise MeasureError(f"gain needs positive peaks, got {if_peak!r} V over {rf_peak!r} V")
    return 20 * math.log10(if_peak / rf_peak)


# conversion bench: start-up, then a window of whole 4 ns periods
START = 4e-9
STOP = 12e-9
PERIOD = 4e-9


def conversion(path, f_rf, f_lo):
    """Gain, supply and LO-to-IF isolation from the conversion bench's waveform file."""
    time, waves = read_waveforms(path, ["vif", "vrf", "vlo", "idd"])
    tone_of = lambda name, frequency: tone(time, waves[name], frequency, START, STOP, PERIOD)
    return {
        "gain_db": gain_db(tone_of("vif", abs(f_rf - f_lo)), tone_of("vrf", f_rf)),
        "idd_ma": mean(time, waves["idd"], START, STOP) * 1e3,
        "lo_if_db": gain_db(tone_of("vlo", f_lo), tone_of("vif", f_lo)),
    }


def read_raw(path):
    """Vectors of a real, one-plot ngspice raw file written with filetype=ascii."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the raw file: {error.strerror}") from None

    # header
    fields, index = {}, 0
    while index < len(lines) and lines[index].strip() not in ("Variables:",):
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise MeasureError(f"{path}:{index + 1}: not a raw header line: {lines[index].strip()[:60]!r}")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no number of variables and points") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, only real data is read")
    if index + count + 1 >= len(lines) or lines[index + count + 1].strip() != "Values:":
        raise MeasureError(f"{path}: the variable list is not {count} lines followed by Values:")

    # variables, then each point's values one to a line
    names = []
    for number in range(index + 1, index + count + 1):
        words = lines[number].split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path}:{number + 1}: not variable {len(names)}: {lines[number].strip()[:60]!r}")
        names.append(words[1])
    words = " ".join(lines[index + count + 2:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} words of values, {points * (count + 1)} expected")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: values that are not numbers") from None
    if list(table[:, 0]) != list(range(points)):
        raise MeasureError(f"{path}: points are not numbered 0 to {points - 1}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value that is not finite")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def noise(path):
    """Input-referred noise density in nV/sqrt(Hz) and the static gain, from the noise bench's raw file.

    The noise is the output density over the gain of the bench's own .ac run. ngspice's own input
    referral must agree within 1%, or the noise analysis is driven from another source than the .ac.
    """
    vectors = read_raw(path)
    try:
        output, referred, gain = (vectors[name] for name in ("onoise_spectrum", "inoise_spectrum", "gain"))
    except KeyError as missing:
        raise MeasureError(f"{path}: no vector {missing}") from None
    if len(gain) != 1:
        raise MeasureError(f"{path}: {len(gain)} frequency points, one expected")
    output, referred, gain = float(output[0]), float(referred[0]), float(gain[0])
    if not (output > 0 and referred > 0 and gain > 0):
        raise MeasureError(f"{path}: noise and gain must be positive, got {output!r}, {referred!r} and {gain!r}")
    density = output / gain
    if not abs(density / referred - 1) <= 0.01:
        raise MeasureError(f"{path}: output noise over the .ac gain is {density:.4g} V/sqrt(Hz), "
                           f"ngspice refers {referred:.4g} to its input")
    return {"vn_nv": density * 1e9, "static_gain_db": 20 * math.log10(gain)}


def contributions(vectors):
    """Each noise generator's share of the output noise power, from the vectors of a .noise run.

    ngspice writes a device's total and its parts (`onoise.m.X` and `onoise.m.X.id`, or `onoise_r.X`
    and `onoise_r.X_thermal`); only totals are kept, and they must add up to the output noise.
    """
    if "onoise_spectrum" not in vectors:
        raise MeasureError("no output noise in the noise vectors")
    powers = {}
    for name, vector in vectors.items():
        if name.startswith("onoise"):
            try:
                powers[name] = float(vector[0]) ** 2
            except (IndexError, TypeError, ValueError):
                raise MeasureError(f"noise vector {name} holds no number") from None
            if not math.isfinite(powers[name]):
                raise MeasureError(f"noise vector {name} is not finite")
    total = powers.pop("onoise_spectrum")
    if not total > 0:
        raise MeasureError(f"output noise of {total!r} V2/Hz, not positive")

    part = lambda name: any(name[:cut] in powers for cut in range(len(name)) if name[cut] in "._")
    shares = {name: powers[name] / total for name in sorted(powers) if not part(name)}
    if not abs(sum(shares.values()) - 1) <= 1e-3:
        raise MeasureError(f"the generators add up to {sum(shares.values()):.4f} of the output noise power")
    flicker = sum(power for name, power in powers.items() if name.endswith("1overf")) / total
    return shares, flicker


# two-tone bench: start-up, then a coherent window of the tones' and the LO's common period
TWOTONE_START = 300e-9
TWOTONE_STOP = 400e-9
FLOOR_MARGIN_DB = 20.0
SLOPE_TOLERANCE = 0.3
SIDES = ("lower", "upper")


def products(tones, lo, order):
    """Every |n1 f1 + n2 f2 + m f_lo| with |n1| + |n2| and |m| each at most `order`."""
    first, second = tones
    return {abs(n1 * first + n2 * second + m * lo)
            for n1 in range(-order, order + 1) for n2 in range(-order, order + 1) if abs(n1) + abs(n2) <= order
            for m in range(-order, order + 1)}


def floor_bins(tones, lo, step, top, order=5):
    """Bins from `step` to `top` that hold no product up to `order`, nor lie beside one."""
    taken = {round(product / step) for product in products(tones, lo, order)}
    return [k * step for k in range(1, round(top / step) + 1) if not taken & {k - 1, k, k + 1}]


def third_order(time, vif, vrf, f_rf, f_rf2, f_lo, r_ref):
    """Tones, IM3 products and floor of one two-tone run."""
    start, stop = TWOTONE_START, TWOTONE_STOP
    step = 1 / (stop - start)
    level = lambda values, frequency: tone(time, values, frequency, start, stop, hann=True)
    inputs = [dbm(level(vrf, frequency), r_ref) for frequency in (f_rf, f_rf2)]
    if not abs(inputs[0] - inputs[1]) <= 0.1:
        raise MeasureError(f"the tones differ: {inputs[0]:.2f} and {inputs[1]:.2f} dBm")
    lower, upper = abs(f_rf - f_lo), abs(f_rf2 - f_lo)
    sides = {
        "lower": (level(vif, lower), level(vif, abs(2 * f_rf - f_rf2 - f_lo))),
        "upper": (level(vif, upper), level(vif, abs(2 * f_rf2 - f_rf - f_lo))),
    }
    bins = floor_bins((f_rf, f_rf2), f_lo, step, 4 * max(lower, upper))
    if not bins:
        raise MeasureError("no bin is free of products for the floor")
    floor = max(level(vif, frequency) for frequency in bins)
    return {"input_dbm": sum(inputs) / 2, "sides": sides, "floor": floor}


def margin(product, floor):
    if not product > 0:
        return -math.inf
    return 20 * math.log10(product / floor) if floor > 0 else math.inf


def intercept(high, low):
    """IIP3 in dBm from the worse IM3 product of the run at the higher input, with the slope check.

    `high` and `low` are third_order()'s results of two runs at different input powers.
    """
    for run in (high, low):
        try:
            levels = [run["input_dbm"], run["floor"]] + [level for side in SIDES for level in run["sides"][side]]
            good = len(levels) == 6 and all(map(math.isfinite, levels))
            good = good and min(levels[1:]) >= 0 and min(levels[2::2]) > 0
        except (KeyError, TypeError):
            good = False
        if not good:
            raise MeasureError("a two-tone run needs a finite input, floor, fundamental and IM3 product on each side, "
                               "with no level negative and both fundamentals positive")

    for run in (high, low):
        for side in SIDES:
            above = margin(run["sides"][side][1], run["floor"])
            if not above >= FLOOR_MARGIN_DB:
                raise MeasureError(f"the {side} IM3 product at {run['input_dbm']:.1f} dBm is {above:.1f} dB above "
                                   f"the floor, {FLOOR_MARGIN_DB:g} dB needed")
    drop = high["input_dbm"] - low["input_dbm"]
    if not drop >= 1:
        raise MeasureError(f"the runs are {drop:.2f} dB apart in input, at least 1 dB needed for the slope")

    figures = {}
    for side in SIDES:
        slope = 20 * math.log10(high["sides"][side][1] / low["sides"][side][1]) / drop
        if abs(slope - 3) > SLOPE_TOLERANCE:
            raise MeasureError(f"the {side} IM3 product grows {slope:.2f} dB per dB of input, not 3 within "
                               f"{SLOPE_TOLERANCE:g}")
        fundamental, product = high["sides"][side]
        figures[side] = (high["input_dbm"] + 10 * math.log10(fundamental / product), slope)
    worse = min(figures, key=lambda side: figures[side][0])
    return {"iip3_dbm": figures[worse][0], "im3_slope": figures[worse][1], "worse": worse,
            "floor_margin_db": min(margin(run["sides"][side][1], run["floor"])
                                   for run in (high, low) for side in SIDES)}


def twotone(high_path, low_path, f_rf, f_rf2, f_lo, r_ref):
    runs = []
    for path in (high_path, low_path):
        time, waves = read_waveforms(path, ["vif", "vrf"])
        runs.append(third_order(time, waves["vif"], waves["vrf"], f_rf, f_rf2, f_lo, r_ref))
    return intercept(*runs)


# offset bench: start-up, then 9 LO periods
OFFSET_START = 4e-9
OFFSET_STOP = 8e-9


def offset(path, f_lo):
    """Mean differential IF voltage in mV over whole LO periods of the offset bench's window."""
    if not 0 < f_lo < math.inf:
        raise MeasureError(f"LO frequency must be positive and finite, got {f_lo!r}")
    time, waves = read_waveforms(path, ["vif"])
    whole(OFFSET_STOP - OFFSET_START, 1 / f_lo, "the LO")
    return {"vos_mv": mean(time, waves["vif"], OFFSET_START, OFFSET_STOP) * 1e3}


def mirror(path, banks):
    """Each mirror output's error against its nominal ratio to its bank's reference, in %, and the largest.

    banks is a list of (reference vector, {output vector: nominal ratio}) in the order of the file's vectors,
    which an operating point writes as one row.
    """
    names = [name for reference, outputs in banks for name in (reference, *outputs)]
    _, values = read_waveforms(path, names)
    if any(len(vector) != 1 for vector in values.values()):
        raise MeasureError(f"{path}: {len(next(iter(values.values())))} rows, one operating point expected")
    figures = {}
    for reference, outputs in banks:
        current = values[reference][0]
        if not current > 0:
            raise MeasureError(f"{path}: reference current {reference} is {current!r}, not positive")
        for name, ratio in outputs.items():
            if not 0 < ratio < math.inf:
                raise MeasureError(f"nominal ratio of {name} is {ratio!r}, not a positive finite number")
            figures[f"{name}_err_pct"] = (values[name][0] / current / ratio - 1) * 100
    if not figures:
        raise MeasureError("no mirror output to measure")
    figures["ratio_err_pct"] = max(abs(value) for value in figures.values())
    return figures
