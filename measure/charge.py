# ---------------------------------------------------------------------------
# charge.py  forward and reverse charge per half cycle
# ---------------------------------------------------------------------------

import numpy as np

from .cycles import crossings
from .waves import MeasureError


def split_charge(time, current, start, stop):
    """Forward and reverse charge of a piecewise-linear current.

    Zero crossings are inserted before the current is split, so that a
    triangle straddling zero is divided exactly.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"interval {start:.4g} to {stop:.4g} s outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))

    sign_change = np.nonzero(values[:-1] * values[1:] < 0)[0]
    share = values[sign_change] / (values[sign_change] - values[sign_change + 1])
    zero_times = points[sign_change] + share * (points[sign_change + 1] - points[sign_change])
    points = np.insert(points, sign_change + 1, zero_times)
    values = np.insert(values, sign_change + 1, 0.0)

    widths = np.diff(points)
    forward = np.clip(values, 0, None)
    reverse = np.clip(-values, 0, None)
    return (float(np.sum(0.5 * (forward[1:] + forward[:-1]) * widths)),
            float(np.sum(0.5 * (reverse[1:] + reverse[:-1]) * widths)))


def half_cycle_charges(time, current, differential, edges):
    """Charges of each side over the cycles between consecutive edges.

    The first half of each cycle (differential above zero) belongs to side
    A, the second to side B. Returns arrays of shape (cycles, 2) for
    forward and reverse charge.
    """
    falling = crossings(time, differential, 0.0, "falling")
    forward, reverse = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        middle = falling[(falling > left) & (falling < right)]
        if len(middle) != 1:
            raise MeasureError(f"cycle at {left:.4g} s has {len(middle)} falling crossings")
        side_a = split_charge(time, current, left, middle[0])
        side_b = split_charge(time, current, middle[0], right)
        forward.append((side_a[0], side_b[0]))
        reverse.append((side_a[1], side_b[1]))
    return np.array(forward), np.array(reverse)


def reverse_percent(forward, reverse):
    """Reverse over forward charge, in percent, for each side."""
    total_forward = forward.sum(axis=0)
    if np.any(total_forward <= 0):
        raise MeasureError("a side carried no forward charge")
    return 100.0 * reverse.sum(axis=0) / total_forward


def conduction_reverse(time, current, differential, edges, gates):
    """Reverse charge of each side counted only while its switch is closed.

    gates holds, for side A then side B, the times at which the closing
    and the opening edges of the gate end. Counting from the end of the
    closing edge leaves out the gate's displacement current at closing.
    Returns an array of shape (cycles, 2).
    """
    falling = crossings(time, differential, 0.0, "falling")
    reverse = []
    for left, right in zip(edges[:-1], edges[1:]):
        middle = falling[(falling > left) & (falling < right)]
        if len(middle) != 1:
            raise MeasureError(f"cycle at {left:.4g} s has {len(middle)} falling crossings")
        halves = ((left, middle[0]), (middle[0], right))
        charges = []
        for (start, stop), (closed, opened) in zip(halves, gates):
            total = 0.0
            for close in closed[(closed >= start) & (closed < stop)]:
                after = opened[opened > close]
                if len(after) == 0 or after[0] - close > right - left:
                    raise MeasureError(f"switch closed at {close:.4g} s and never opened")
                total += split_charge(time, current, close, after[0])[1]
            charges.append(total)
        reverse.append(charges)
    return np.array(reverse)
