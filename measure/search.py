# ---------------------------------------------------------------------------
# search.py  best-PCE code and worst-side search error
# ---------------------------------------------------------------------------

import numpy as np

from .waves import MeasureError


def fitted_peak(codes, values):
    """Vertex of a parabola through up to five codes around the raw
    maximum, clipped to the code range. A fit that opens upwards has no
    vertex to trust, so the raw maximum stands."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(codes) != len(values) or len(codes) < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("a PCE sweep needs at least three finite values, one a code")
    best = int(np.argmax(values))
    around = slice(max(0, best - 2), min(len(codes), best + 3))
    curve = np.polyfit(codes[around], values[around], 2)
    if curve[0] >= 0:
        return float(codes[best])
    return float(np.clip(-curve[1] / (2 * curve[0]), codes[0], codes[-1]))


def worst_side(searched, best):
    """Index and size of the larger distance between a searched code and
    its best code, over the sides."""
    if len(searched) != len(best) or not searched:
        raise MeasureError("searched and best codes must be given for the same sides")
    errors = [abs(float(code) - float(peak)) for code, peak in zip(searched, best)]
    side = int(np.argmax(errors))
    return side, errors[side]
