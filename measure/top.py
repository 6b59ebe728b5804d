# ---------------------------------------------------------------------------
# top.py  whole-circuit figures from field-on
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from .charge import half_cycle_charges, reverse_percent
from .cycles import crossings, cycle_edges, cycle_means, mean
from .pce import efficiency_percent, input_power, output_power
from .sweep import decode
from .waves import MeasureError, read_wrdata, report

CARRIER_HZ = 13.56e6
TARGET_V = 1.5
BAND = 0.02
SETTLED = 0.005
MINIMUM_WINDOW_CYCLES = 20
CLOCK_PERIOD = 2 / CARRIER_HZ
SIDES = ("a", "b")
DECISIONS = 8


LOGIC_MINIMUM_V = 0.5


def logic_level(signal, vdc):
    """A logic signal against half of vdc. Below 0.5 V of vdc no gate
    output is defined, so the signal counts as low there."""
    return np.where(vdc > LOGIC_MINIMUM_V, signal - 0.5 * vdc, -1.0)


def last_rise(time, signal, vdc, after, before=None):
    rises = crossings(time, logic_level(signal, vdc), 0.0, "rising")
    rises = rises[(rises >= after) & (rises <= (time[-1] if before is None else before))]
    return float(rises[-1]) if len(rises) else None


def settled_cycle(means, tolerance=SETTLED):
    """Index of the first cycle after which every cycle mean stays within
    tolerance of the last one."""
    final = means[-1]
    outside = np.nonzero(np.abs(means - final) > tolerance * final)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def switch_counts(time, gate, vdc, edges):
    """Closings and openings of one switch in each cycle."""
    closing = crossings(time, gate - 0.5 * vdc, 0.0, "falling")
    opening = crossings(time, gate - 0.5 * vdc, 0.0, "rising")
    counts = []
    for left, right in zip(edges[:-1], edges[1:]):
        counts.append((np.count_nonzero((closing >= left) & (closing < right)),
                       np.count_nonzero((opening >= left) & (opening < right))))
    return np.array(counts)


def decision_records(time, vectors, codes, vdc, released, done):
    """Side, trial code, mean vdc and latch answer of every enable window
    of the search. The controller takes late as latch_en falls."""
    enable = logic_level(vectors["latch_en"], vdc)
    rises = crossings(time, enable, 0.0, "rising")
    falls = crossings(time, enable, 0.0, "falling")
    records = []
    for fall in falls[(falls > released) & (falls <= done + CLOCK_PERIOD)]:
        earlier = rises[rises < fall]
        if len(earlier) == 0:
            continue
        rise = float(earlier[-1])
        index = min(np.searchsorted(time, fall), len(time) - 1)
        side = int(logic_level(vectors["sel_b"], vdc)[index] > 0)
        answer = int(np.interp(fall, time, logic_level(vectors["late"], vdc)) > 0)
        records.append((side, int(codes[side][index]), mean(time, vdc, rise, fall), answer))
    return records


def measure(path):
    names = ["field", "la", "lb", "iin", "iout", "vdc", "iload", "ibias", "idrv", "gate_a", "gate_b", "por_n", "cal_done"]
    names += ["latch_en", "sel_b", "late"]
    names += [f"code_{side}{bit}" for side in SIDES for bit in range(4)]
    vectors = read_wrdata(path, required=names)
    time, vdc = vectors["time"], vectors["vdc"]
    figures, faults = {}, []

    field_on = crossings(time, vectors["field"], 0.5, "rising")
    if len(field_on) == 0:
        raise MeasureError("the field never comes on")
    start_time = float(field_on[-1])
    if logic_level(vectors["cal_done"], vdc)[-1] < 0:
        return {"ok": 0}, ["calibration never ended"]
    done = last_rise(time, vectors["cal_done"], vdc, start_time)
    released = last_rise(time, vectors["por_n"], vdc, start_time, done)
    if done is None or released is None:
        return {"ok": 0}, ["no power-on reset release ahead of the calibration end"]
    figures["por_release_us"] = (released - start_time) * 1e6
    figures["ready_us"] = (done - start_time) * 1e6
    if np.any(logic_level(vectors["por_n"], vdc)[time > released] < 0):
        faults.append("the power-on reset was asserted again after release")

    after = time >= done
    if np.any(vectors["cal_done"][after] < 0.5 * vdc[after]):
        faults.append("cal_done fell after calibration")

    # The last decision and cal_done come on one clock edge, so the codes
    # are judged from one clock period later.
    codes = [decode(vectors, side, vdc) for side in SIDES]
    held_from = time >= done + CLOCK_PERIOD
    for side, code in zip(SIDES, codes):
        held = np.unique(code[held_from])
        if len(held) != 1:
            faults.append(f"code {side} moved after calibration")
        figures[f"code_{side}"] = int(code[-1])

    decisions = decision_records(time, vectors, codes, vdc, released, done)
    for number, (side, code, level, answer) in enumerate(decisions, start=1):
        figures[f"decision{number}_side_b"] = side
        figures[f"decision{number}_code"] = code
        figures[f"decision{number}_vdc_v"] = level
        figures[f"decision{number}_late"] = answer
    if len(decisions) != DECISIONS:
        faults.append(f"{len(decisions)} latch decisions between release and cal_done, {DECISIONS} expected")
    for side in SIDES:
        if figures[f"code_{side}"] in (0, 15):
            faults.append(f"searched code {side} is {figures[f'code_{side}']}, at the end of the range")

    differential = vectors["la"] - vectors["lb"]
    edges = cycle_edges(time[after], differential[after], CARRIER_HZ)
    means = cycle_means(time, vdc, edges)
    opened = settled_cycle(means)
    window = edges[opened:]
    if len(window) - 1 < MINIMUM_WINDOW_CYCLES:
        faults.append(f"vdc settled {len(window) - 1} cycles before the end, {MINIMUM_WINDOW_CYCLES} needed")
        window = edges[-min(len(edges), MINIMUM_WINDOW_CYCLES + 1):]
    start, stop = window[0], window[-1]
    figures["window_us"] = (stop - start) * 1e6
    window_means = means[len(means) - (len(window) - 1):]
    figures["vdc_mean_v"] = float(np.mean(window_means))
    worst_error = float(np.max(np.abs(window_means - TARGET_V)))
    figures["vdc_error_pct"] = 100 * worst_error / TARGET_V
    if worst_error > BAND * TARGET_V:
        faults.append(f"cycle mean of vdc off 1.5 V by {figures['vdc_error_pct']:.2f}%")

    ripple = []
    for left, right in zip(window[:-1], window[1:]):
        inside = (time >= left) & (time <= right)
        ripple.append(np.ptp(vdc[inside]))
    if decisions:
        settled = figures["vdc_mean_v"]
        worst = max(abs(level - settled) for _, _, level, _ in decisions)
        figures["decision_vdc_error_pct"] = 100 * worst / settled

    figures["ripple_mv"] = 1e3 * float(max(ripple))

    for side in SIDES:
        counts = switch_counts(time, vectors[f"gate_{side}"], vdc, window)
        if np.any(counts != 1):
            faults.append(f"switch {side} did not close and open exactly once in every cycle")

    power_in = input_power(time, differential, vectors["iin"], start, stop)
    delivered = vectors["iout"] - vectors["ibias"] - vectors["idrv"]
    power_out = output_power(time, vdc, delivered, start, stop)
    figures["pin_uw"] = power_in * 1e6
    figures["pout_uw"] = power_out * 1e6
    figures["pce_pct"] = efficiency_percent(power_out, power_in)
    figures["load_ua"] = mean(time, vectors["iload"], start, stop) * 1e6
    figures["bias_uw"] = mean(time, vdc * vectors["ibias"], start, stop) * 1e6
    figures["vdrv_uw"] = mean(time, vdc * vectors["idrv"], start, stop) * 1e6

    forward, reverse = half_cycle_charges(time, vectors["iout"], differential, window)
    figures["reverse_pct"] = float(max(reverse_percent(forward, reverse)))

    figures["ok"] = 0 if faults else 1
    return figures, faults


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, faults = measure(os.path.join(folder, "top.dat"))
    except MeasureError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"top: {fault}", file=sys.stderr)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
