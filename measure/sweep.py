# ---------------------------------------------------------------------------
# sweep.py  reverse charge against trim code
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from .charge import half_cycle_charges, reverse_percent
from .cycles import cycle_edges
from .waves import MeasureError, read_wrdata, report

CARRIER_HZ = 13.56e6
CYCLES_KEPT = 4
RESET_CODE = 8
SIDES = ("a", "b")


def decode(vectors, side, vdc):
    bits = [vectors[f"code_{side}{bit}"] > 0.5 * vdc for bit in range(4)]
    return sum(bit.astype(int) << number for number, bit in enumerate(bits))


def code_windows(time, codes, edges):
    """Cycles over which both codes hold, grouped by code pair."""
    first = np.searchsorted(time, edges[:-1])
    last = np.searchsorted(time, edges[1:], side="right")
    windows = {}
    previous = None
    for index, (start, stop) in enumerate(zip(first, last)):
        held = [np.unique(side[start:stop]) for side in codes]
        if any(len(values) != 1 for values in held):
            previous = None
            continue
        key = tuple(int(values[0]) for values in held)
        if key in windows and previous != key:
            raise MeasureError(f"codes {key} come back after another code")
        windows.setdefault(key, []).append(index)
        previous = key
    return windows


def measure(path):
    names = ["v(la)", "v(lb)", "v(vdc)", "i(vsense)"] + [f"code_{side}{bit}" for side in SIDES for bit in range(4)]
    vectors = read_wrdata(path, required=names)
    time, vdc = vectors["time"], vectors["vdc"]
    differential = vectors["la"] - vectors["lb"]
    edges = cycle_edges(time, differential, CARRIER_HZ)
    codes = [decode(vectors, side, vdc) for side in SIDES]

    table = {}
    for key, cycles in code_windows(time, codes, edges).items():
        if len(cycles) < CYCLES_KEPT + 1:
            continue
        kept = cycles[-CYCLES_KEPT:]
        window = edges[kept[0]:kept[-1] + 2]
        forward, reverse = half_cycle_charges(time, vectors["i(vsense)"], differential, window)
        table[key] = reverse_percent(forward, reverse)

    figures = {}
    for column, side in enumerate(SIDES):
        by_code = {key[column]: value[column] for key, value in table.items() if key[0] == key[1]}
        missing = sorted(set(range(16)) - set(by_code))
        if missing:
            raise MeasureError(f"side {side}: no settled window at codes {missing}")
        best = min(by_code, key=by_code.get)
        figures[f"reverse_best_{side}_pct"] = by_code[best]
        figures[f"best_code_{side}"] = best
        figures[f"reverse_untrimmed_{side}_pct"] = by_code[RESET_CODE]
        for code in range(16):
            figures[f"reverse_{side}{code}_pct"] = by_code[code]
    figures["reverse_best_pct"] = max(figures[f"reverse_best_{side}_pct"] for side in SIDES)
    figures["reverse_untrimmed_pct"] = max(figures[f"reverse_untrimmed_{side}_pct"] for side in SIDES)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(os.path.join(folder, "sweep.dat"))
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
