"""Waveform measurements shared by the SNIPE bench scripts: reading ngspice
wrdata files, threshold crossings, rise times, frequency, time-interval error,
band overlap, phase spacing and the detector's start offset. Times are in seconds,
frequencies in hertz and voltages in volts. Every function raises ValueError
on an input it cannot measure, so a bench never prints a figure from a
missing, garbled or too-short waveform.
"""

import math

import numpy as np


def _series(values, label, min_len=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{label}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_len:
        raise ValueError(f"{label}: {array.size} values, need at least {min_len}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label}: holds NaN or infinity")
    return array


def _scalar(value, label, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{label}: not finite")
    if positive and number <= 0.0:
        raise ValueError(f"{label}: must be positive, got {number}")
    return number


def _increasing(array, label):
    if np.any(np.diff(array) <= 0.0):
        raise ValueError(f"{label}: not strictly increasing")
    return array


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {"time": t, name: v, ...}."""
    names = list(names) if not isinstance(names, str) else [names]
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"names must be distinct and not 'time': {names}")
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise ValueError(f"{path}: empty")

    count = len(lines[0])
    if count == 1 + len(names):
        header = ["time"] + names
        time_columns = [0]
        value_columns = list(range(1, count))
    elif count == 2 * len(names):
        header = [label for name in names for label in ("time", name)]
        time_columns = list(range(0, count, 2))
        value_columns = list(range(1, count, 2))
    else:
        raise ValueError(f"{path}: {count} columns do not fit {len(names)} vectors")

    # set wr_vecnames writes one line of names first
    try:
        float(lines[0][0])
    except ValueError:
        if [token.lower() for token in lines[0]] != [label.lower() for label in header]:
            raise ValueError(f"{path}: header {lines[0]} is not {header}") from None
        lines = lines[1:]

    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != count:
            raise ValueError(f"{path}: row {number} has {len(fields)} columns, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numeric: {' '.join(fields)}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: holds NaN or infinity")

    time = table[:, time_columns[0]]
    for column in time_columns[1:]:
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: time columns differ")

    # 2n columns also fit a single scale with 2n - 1 vectors, and then one vector is time
    if len(time_columns) == 1:
        for column in value_columns:
            if np.array_equal(table[:, column], time):
                raise ValueError(f"{path}: column {column + 1} repeats time, names do not fit")
    _increasing(time, f"{path}: time")
    result = {"time": time}
    for name, column in zip(names, value_columns):
        result[name] = table[:, column]
    return result


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = _increasing(_series(t, "t", 2), "t")
    v = _series(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples, v has {v.size}")
    level = _scalar(level, "level")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rise_times(t, v, swing, low=0.2, high=0.8):
    """Rise time of every full rising edge, from low to high as shares of swing.

    Each edge runs from the last rising crossing of the low level before its crossing of the
    high level; a high crossing with no low crossing since the previous one is not an edge.
    """
    swing = _scalar(swing, "swing", positive=True)
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if not 0.0 < low < high < 1.0:
        raise ValueError(f"levels must satisfy 0 < low < high < 1, got {low} and {high}")
    starts = crossings(t, v, low * swing, "rise")
    ends = crossings(t, v, high * swing, "rise")
    result, previous = [], -math.inf
    for end in ends:
        inside = starts[(starts > previous) & (starts < end)]
        if inside.size:
            result.append(end - inside[-1])
        previous = end
    if not result:
        raise ValueError("no rising edge passes both levels")
    return np.array(result)


def frequency(t, v, level, t_start=None, t_stop=None):
    """Mean frequency from the rising crossings inside [t_start, t_stop]."""
    edges = crossings(t, v, level, "rise")
    if t_start is not None:
        edges = edges[edges >= _scalar(t_start, "t_start")]
    if t_stop is not None:
        edges = edges[edges <= _scalar(t_stop, "t_stop")]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings in the window, need at least 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tie_pp(edges, period=None):
    """Peak-to-peak time-interval error of consecutive edges against a grid."""
    edges = _increasing(_series(edges, "edges", 3), "edges")
    cycle = np.arange(edges.size, dtype=float)
    if period is None:
        slope, offset = np.polyfit(cycle, edges, 1)
        error = edges - (offset + slope * cycle)
    else:
        period = _scalar(period, "period", positive=True)
        error = edges - cycle * period
        error -= error.mean()
    return float(error.max() - error.min())


def band_overlap_pct(f_top, f_bottom):
    """Least overlap in percent between adjacent bands (negative is a gap)."""
    top = _series(f_top, "f_top", 2)
    bottom = _series(f_bottom, "f_bottom", 2)
    if top.size != bottom.size:
        raise ValueError(f"f_top has {top.size} bands, f_bottom has {bottom.size}")
    if np.any(bottom <= 0.0):
        raise ValueError("f_bottom: frequencies must be positive")
    if np.any(bottom >= top):
        band = int(np.nonzero(bottom >= top)[0][0])
        raise ValueError(f"band {band}: bottom {bottom[band]} is not below top {top[band]}")
    if np.any(np.diff(top) >= 0.0):
        raise ValueError("f_top: band tops must fall strictly with band index")
    overlap = (top[1:] - bottom[:-1]) / bottom[:-1] * 100.0
    return float(overlap.min())


def spacing_error(edges, period):
    """Worst deviation from T/8 between adjacent phases, ph7 wrapping to ph0."""
    if len(edges) != 8:
        raise ValueError(f"expected 8 phases, got {len(edges)}")
    period = _scalar(period, "period", positive=True)
    phases = [_increasing(_series(phase, f"ph{k}", 1), f"ph{k}")
              for k, phase in enumerate(edges)]

    # one cycle per ph0 edge that has a next ph0 edge and an edge of every phase after it
    worst_error = None
    for start, next_start in zip(phases[0][:-1], phases[0][1:]):
        cycle = [start]
        for phase in phases[1:]:
            index = np.searchsorted(phase, start, side="right")
            if index == phase.size:
                break
            cycle.append(phase[index])
        if len(cycle) < 8:
            break
        cycle.append(next_start)
        steps = np.diff(cycle)
        if np.any(steps <= 0.0):
            raise ValueError(f"phases out of order in the cycle starting at {start:.6e} s")
        error = float(np.max(np.abs(steps - period / 8.0)))
        worst_error = error if worst_error is None else max(worst_error, error)
    if worst_error is None:
        raise ValueError("no complete cycle of all eight phases")
    return worst_error


def start_offset(edges, t_release, period, n):
    """Time of the n-th rising edge after release less t_release + n*period."""
    edges = _increasing(_series(edges, "edges", 1), "edges")
    t_release = _scalar(t_release, "t_release")
    period = _scalar(period, "period", positive=True)
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"n must be an integer of at least 1, got {n!r}")
    later = edges[edges > t_release]
    if later.size < n:
        raise ValueError(f"{later.size} edges after release, need {n}")
    return float(later[n - 1] - (t_release + n * period))


def worst(values, key=abs):
    """The element of values with the largest key (the first on a tie)."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    try:
        keys = [key(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"cannot rank the values ({error})") from None
    for value, rank in zip(values, keys):
        if rank != rank:
            raise ValueError(f"NaN among the values: {value!r}")
    return values[max(range(len(values)), key=keys.__getitem__)]
