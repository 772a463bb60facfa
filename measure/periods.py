import numpy as np

from common import MeasureError, read_columns

# The hold of the output filter is updated inside this time after each rising LO edge; an ADC may
# sample OFP - OFN at any other time.
UPDATE_S = 1.5e-6


def read_wave(path, names, least_rows=100):
    """A wrdata file of several vectors on one time scale: time once, then one column for each name.

    wrdata writes a time column before every vector; each copy must equal the first.
    """
    data = read_columns(path, 2 * len(names), least_rows=least_rows)
    time = data[:, 0]
    for k in range(1, len(names)):
        if np.any(data[:, 2 * k] != time):
            raise MeasureError(f"{path}: the vectors are not on one time scale")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def rising_edges(time, level, threshold=0.5):
    """Times at which a logic level (0 to 1) rises through threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    below = level < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + share * (time[index + 1] - time[index])


def falling_edges(time, level, threshold=0.5):
    return rising_edges(time, 1.0 - np.asarray(level, dtype=float), 1.0 - threshold)


def period_means(time, value, edges):
    """Mean of value over each whole period between successive edges, by the trapezoid rule.

    Returns the periods' start times, end times and means.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two LO edges: no whole period")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("an LO edge lies outside the record")
    means = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < end)
        t = np.concatenate(([start], time[inside], [end]))
        v = np.interp(t, time, value)
        means.append(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))
    return edges[:-1], edges[1:], np.array(means)


def held(time, edges, window=UPDATE_S):
    """True where a sample lies outside every update window [edge, edge + window]."""
    time = np.asarray(time, dtype=float)
    outside = np.ones(len(time), dtype=bool)
    for edge in edges:
        outside &= ~((time >= edge) & (time <= edge + window))
    return outside


def high_throughout(time, level, start, end, threshold=0.5):
    """True if the logic level stays above threshold over [start, end]."""
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start} and {end}")
    ends = np.interp([start, end], time, level)
    return bool(np.all(level[inside] > threshold) and np.all(ends > threshold))


def window_mean(time, value, start, end, mask=None):
    """Mean of the samples in [start, end] (and in mask, where given)."""
    inside = (time >= start) & (time <= end)
    if mask is not None:
        inside &= mask
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start} and {end}")
    return float(np.mean(value[inside]))
