# ---------------------------------------------------------------------------
# core.py  PCE of the core alone at a fixed field
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from .cycles import cycle_edges, cycle_means, crossings
from .pce import efficiency_percent, input_power, output_power
from .waves import MeasureError, read_wrdata, report

CARRIER_HZ = 13.56e6
WINDOW_START = 4e-6
SIDES = ("a", "b")


def measure(path):
    names = ["v(la)", "v(lb)", "v(vdc)", "i(vsense)", "i(vla)", "i(vbias)", "i(vdrv)", "v(gate_a)", "v(gate_b)"]
    vectors = read_wrdata(path, required=names)
    time, vdc = vectors["time"], vectors["vdc"]
    differential = vectors["la"] - vectors["lb"]
    edges = cycle_edges(time, differential, CARRIER_HZ)
    edges = edges[edges >= WINDOW_START]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} cycle edges after {WINDOW_START * 1e6:g} us, at least 5 needed")
    start, stop = edges[0], edges[-1]

    # Bias and drive come back out of vdc, so they count as loss.
    delivered = vectors["i(vsense)"] - vectors["i(vbias)"] - vectors["i(vdrv)"]
    power_in = input_power(time, differential, vectors["i(vla)"], start, stop)
    power_out = output_power(time, vdc, delivered, start, stop)

    figures = {"pce_pct": efficiency_percent(power_out, power_in)}
    means = cycle_means(time, vdc, edges)
    figures["vdc_v"] = float(np.mean(means))
    figures["vdc_drift_mv"] = 1e3 * float(means[-1] - means[0])
    figures["power_in_uw"] = 1e6 * power_in
    figures["power_out_uw"] = 1e6 * power_out
    window = (time >= start) & (time <= stop)
    figures["bias_uw"] = 1e6 * float(np.mean((vdc * vectors["i(vbias)"])[window]))
    figures["drive_uw"] = 1e6 * float(np.mean((vdc * vectors["i(vdrv)"])[window]))

    # switch closings per carrier cycle
    cycles = len(edges) - 1
    for side in SIDES:
        gate = vectors[f"gate_{side}"]
        closing = crossings(time, gate - 0.5 * vdc, 0.0, "falling")
        closing = closing[(closing >= start) & (closing < stop)]
        figures[f"pulses_{side}_per_cycle"] = len(closing) / cycles
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(os.path.join(folder, "core.dat"))
    except MeasureError as error:
        print(f"core: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
