# ---------------------------------------------------------------------------
# sweep.py  reverse charge against trim code
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from .charge import conduction_reverse, half_cycle_charges, reverse_percent
from .cycles import crossings, cycle_edges
from .pce import efficiency_percent, input_power, output_power
from .waves import MeasureError, read_wrdata, report

CARRIER_HZ = 13.56e6
CYCLES_KEPT = 4
RESET_CODE = 8
SIDES = ("a", "b")

# The knee is the lowest code whose reverse charge is at most this share of
# the forward charge, which is about one LSB of late opening at tt.
KNEE_PCT = 0.5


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


def knee_code(by_code, limit=KNEE_PCT):
    """Lowest code whose reverse charge is at most limit, or 16 if none."""
    inside = [code for code in sorted(by_code) if by_code[code] <= limit]
    return inside[0] if inside else 16


def rail_distance(knee, codes=16):
    """Codes between the knee and the nearer rail; negative with no knee."""
    if knee >= codes:
        return -1
    return min(knee, codes - 1 - knee)


def gate_windows(time, gate, vdc):
    """Ends of the closing and opening edges of one switch's gate."""
    closed = crossings(time, gate - 0.1 * vdc, 0.0, "falling")
    opened = crossings(time, gate - 0.9 * vdc, 0.0, "rising")
    return closed, opened


def turnoff_points(time, ac, vdc, gate, current, window):
    """For each opening of one switch inside the window: the time from ac
    falling through vdc to the gate passing vdc/2, and the port current at
    that gate edge. A negative time is an opening ahead of the zero."""
    opening = crossings(time, gate - 0.5 * vdc, 0.0, "rising")
    falls = crossings(time, ac - vdc, 0.0, "falling")
    delays, currents = [], []
    for edge in opening[(opening >= window[0]) & (opening <= window[-1])]:
        near = falls[np.abs(falls - edge) < 0.25 / CARRIER_HZ]
        if len(near) == 0:
            continue
        delays.append(edge - near[np.argmin(np.abs(near - edge))])
        currents.append(np.interp(edge, time, current))
    if not delays:
        raise MeasureError("no switch opening with ac falling through vdc beside it")
    return float(np.mean(delays)), float(np.mean(currents))


def zero_code(by_code):
    """Code at which a figure passes zero, interpolated, or -1 if it keeps
    one sign over the range."""
    codes = sorted(by_code)
    values = [by_code[code] for code in codes]
    for left in range(len(codes) - 1):
        if values[left] == 0:
            return float(codes[left])
        if np.sign(values[left]) != np.sign(values[left + 1]):
            share = values[left] / (values[left] - values[left + 1])
            return float(codes[left] + share * (codes[left + 1] - codes[left]))
    return -1.0


def measure(path):
    names = ["v(la)", "v(lb)", "v(vdc)", "i(vsense)", "i(vla)", "i(vbias)", "i(vdrv)", "v(gate_a)", "v(gate_b)"]
    names += [f"code_{side}{bit}" for side in SIDES for bit in range(4)]
    vectors = read_wrdata(path, required=names)
    time, vdc = vectors["time"], vectors["vdc"]
    current = vectors["i(vsense)"]
    differential = vectors["la"] - vectors["lb"]
    edges = cycle_edges(time, differential, CARRIER_HZ)
    codes = [decode(vectors, side, vdc) for side in SIDES]
    gates = [gate_windows(time, vectors[f"gate_{side}"], vdc) for side in SIDES]
    delivered = current - vectors["i(vbias)"] - vectors["i(vdrv)"]

    reverse_table, efficiency_table, turnoff_table, peaks = {}, {}, {}, []
    for key, cycles in code_windows(time, codes, edges).items():
        if len(cycles) < CYCLES_KEPT + 1:
            continue
        kept = cycles[-CYCLES_KEPT:]
        window = edges[kept[0]:kept[-1] + 2]
        forward, _ = half_cycle_charges(time, current, differential, window)
        reverse = conduction_reverse(time, current, differential, window, gates)
        reverse_table[key] = reverse_percent(forward, reverse)
        start, stop = window[0], window[-1]
        power_in = input_power(time, differential, vectors["i(vla)"], start, stop)
        power_out = output_power(time, vdc, delivered, start, stop)
        efficiency_table[key] = efficiency_percent(power_out, power_in)
        turnoff_table[key] = [turnoff_points(time, vectors[f"l{side}"], vdc, vectors[f"gate_{side}"],
                                             current, window) for side in SIDES]
        inside = (time >= start) & (time <= stop)
        peaks.append(max(vectors["la"][inside].max(), vectors["lb"][inside].max()))

    figures = {}
    for column, side in enumerate(SIDES):
        by_code = {key[column]: value[column] for key, value in reverse_table.items() if key[0] == key[1]}
        missing = sorted(set(range(16)) - set(by_code))
        if missing:
            raise MeasureError(f"side {side}: no settled window at codes {missing}")
        # Past the knee several codes leave no reverse charge, so PCE decides.
        best = min(by_code, key=lambda code: (by_code[code], -efficiency_table[(code, code)]))
        knee = knee_code(by_code)
        figures[f"reverse_best_{side}_pct"] = by_code[best]
        figures[f"best_code_{side}"] = best
        figures[f"pce_best_{side}_pct"] = efficiency_table[(best, best)]
        figures[f"reverse_untrimmed_{side}_pct"] = by_code[RESET_CODE]
        figures[f"knee_code_{side}"] = knee
        figures[f"knee_margin_{side}"] = rail_distance(knee)
        for code in range(16):
            figures[f"reverse_{side}{code}_pct"] = by_code[code]
        delay, left = turnoff_table[(RESET_CODE, RESET_CODE)][column]
        figures[f"turnoff_delay_{side}_ns"] = 1e9 * delay
        figures[f"turnoff_current_{side}_ua"] = 1e6 * left
        delays = {key[column]: value[column][0] for key, value in turnoff_table.items() if key[0] == key[1]}
        for code in range(16):
            figures[f"turnoff_delay_{side}{code}_ns"] = 1e9 * delays[code]
        figures[f"zero_delay_code_{side}"] = zero_code(delays)
    for code in range(16):
        figures[f"pce{code}_pct"] = efficiency_table[(code, code)]
    figures["reverse_best_pct"] = max(figures[f"reverse_best_{side}_pct"] for side in SIDES)
    figures["reverse_untrimmed_pct"] = max(figures[f"reverse_untrimmed_{side}_pct"] for side in SIDES)
    figures["knee_margin"] = min(figures[f"knee_margin_{side}"] for side in SIDES)
    figures["ac_peak_v"] = float(max(peaks))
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
