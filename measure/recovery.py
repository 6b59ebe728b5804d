# ---------------------------------------------------------------------------
# recovery.py  reset during operation and the fresh calibration
# ---------------------------------------------------------------------------

import numpy as np

from .cycles import crossings
from .top import SIDES, decode, logic_level
from .waves import MeasureError, read_wrdata


def measure(path, dip_at):
    """Figures of a run whose field drops out at dip_at: the first
    calibration ahead of the dip, the reset it asserts, and the release and
    calibration after it."""
    names = ["field", "vdc", "por_n", "cal_done"] + [f"code_{side}{bit}" for side in SIDES for bit in range(4)]
    vectors = read_wrdata(path, required=names)
    time, vdc = vectors["time"], vectors["vdc"]
    por = logic_level(vectors["por_n"], vdc)
    done = logic_level(vectors["cal_done"], vdc)

    first_done = crossings(time, done, 0.0, "rising")
    first_done = first_done[first_done < dip_at]
    if len(first_done) == 0:
        raise MeasureError("no calibration ended ahead of the field dip")
    dip = time >= dip_at
    reset = crossings(time[dip], por[dip], 0.0, "falling")
    figures = {"first_ready_us": 1e6 * float(first_done[-1])}
    before = np.searchsorted(time, dip_at) - 1
    for side in SIDES:
        figures[f"code_first_{side}"] = int(decode(vectors, side, vdc)[before])
    figures["vdc_min_v"] = float(np.min(vdc[dip]))
    figures["reset_asserted"] = int(len(reset) > 0)
    if not len(reset):
        return figures

    figures["reset_us"] = 1e6 * float(reset[0])
    after = time >= reset[0]
    cleared = np.any(done[after] < 0)
    release = crossings(time[after], por[after], 0.0, "rising")
    again = crossings(time[after], done[after], 0.0, "rising")
    figures["cal_done_cleared"] = int(cleared)
    figures["recovered"] = int(cleared and len(release) > 0 and len(again) > 0 and done[-1] > 0)
    if len(release):
        figures["second_release_us"] = 1e6 * float(release[0])
    if len(again):
        figures["second_ready_us"] = 1e6 * float(again[-1])
        for side in SIDES:
            figures[f"code_second_{side}"] = int(decode(vectors, side, vdc)[-1])
    return figures
