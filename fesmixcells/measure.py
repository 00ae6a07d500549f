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
    count = span / period
    if round(count) < 1 or abs(count - round(count)) > 1e-6:
        raise MeasureError(f"window of {span:g} s is {count:.6f} periods of {what}, not a whole number")


def tone(time, values, frequency, start, stop, period=None):
    """Peak amplitude at `frequency` over start <= t < stop, from one DFT bin by the rectangle rule."""
    if not frequency > 0:
        raise MeasureError(f"tone frequency must be positive, got {frequency!r}")
    whole(stop - start, 1 / frequency, f"the {frequency:g} Hz tone")
    if period is not None:
        whole(stop - start, period, f"{period:g} s")
    time, values, step = window(time, values, start, stop)
    if frequency * step * 8 > 1:
        raise MeasureError(f"{1 / (frequency * step):.3g} samples per period of {frequency:g} Hz, fewer than 8")
    return float(2 * abs(np.mean(values * np.exp(-2j * np.pi * frequency * time))))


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
