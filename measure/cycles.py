# ---------------------------------------------------------------------------
# cycles.py  edges, carrier cycles and whole-cycle averages
# ---------------------------------------------------------------------------

import numpy as np

from .waves import MeasureError


def crossings(time, signal, level=0.0, direction="rising"):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    if direction == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction {direction!r}")
    step = signal[index + 1] - signal[index]
    share = (level - signal[index]) / step
    return time[index] + share * (time[index + 1] - time[index])


def cycle_edges(time, differential, frequency=None, tolerance=0.2):
    """Rising zero crossings of the tank voltage, one a carrier cycle.

    Where a frequency is given, every period must lie within tolerance of
    it, so that a glitch or a gap can't pass for a cycle.
    """
    edges = crossings(time, differential, 0.0, "rising")
    if len(edges) < 2:
        raise MeasureError("fewer than two carrier cycles")
    if frequency is not None:
        periods = np.diff(edges) * frequency
        if np.any(np.abs(periods - 1.0) > tolerance):
            raise MeasureError("carrier period off by more than {:.0%}".format(tolerance))
    return edges


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"interval {start:.4g} to {stop:.4g} s outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def mean(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def cycle_means(time, signal, edges):
    return np.array([mean(time, signal, left, right) for left, right in zip(edges[:-1], edges[1:])])
