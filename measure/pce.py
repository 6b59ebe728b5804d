# ---------------------------------------------------------------------------
# pce.py  power conversion efficiency over whole carrier cycles
# ---------------------------------------------------------------------------

import numpy as np

from .cycles import mean
from .waves import MeasureError


def input_power(time, differential, current, start, stop):
    """Mean power into the rectifier's AC terminals."""
    return mean(time, differential * current, start, stop)


def output_power(time, vdc, load_current, start, stop, store_farad=0.0):
    """Mean power into the load, plus the store's change of energy."""
    load = mean(time, vdc * load_current, start, stop)
    first, last = np.interp([start, stop], time, vdc)
    store = 0.5 * store_farad * (last ** 2 - first ** 2) / (stop - start)
    return load + store


def efficiency_percent(power_out, power_in):
    if power_in <= 0:
        raise MeasureError(f"input power {power_in:.4g} W is not positive")
    return 100.0 * power_out / power_in
