#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# truth.py  latch answer, turn-off current and PCE at each code
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.cycles import crossings, cycle_edges, mean  # noqa: E402
from measure.pce import efficiency_percent, input_power, output_power  # noqa: E402
from measure.search import fitted_peak  # noqa: E402
from measure.waves import MeasureError, read_wrdata, report  # noqa: E402

CARRIER_HZ = 13.56e6
CLOCK = 147.49e-9
STEP = 5 * CLOCK
SETTLE = 3e-6
STORE_F = 100e-12
CODES = 16
SIDES = ("a", "b")

# The hold edge is looked for this long after each gate-off edge.
HOLD_SEARCH = 5e-9


def side_of(folder):
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    found = re.findall(r"^side = (\S+)$", log, re.M)
    return SIDES[int(float(found[-1]))] if found else "a"


def zero_crossing(codes, values):
    """Code at which values first change sign, linearly interpolated."""
    for index in range(len(values) - 1):
        if values[index] == 0:
            return float(codes[index])
        if np.sign(values[index]) != np.sign(values[index + 1]):
            share = values[index] / (values[index] - values[index + 1])
            return float(codes[index] + share * (codes[index + 1] - codes[index]))
    return float("nan")


def kept_code(answers):
    """Code that the controller keeps from these answers, most significant
    bit first, a bit kept where its trial code reads late."""
    code = 0
    for bit in (8, 4, 2, 1):
        if answers[code | bit]:
            code |= bit
    return code


def measure(folder, side):
    names = ["la", "lb", "vdc", "isense", "iin", "ilatch", "iload", "gate_a", "gate_b",
             "en", "late", "xlatch.pass_a", "xlatch.pass_b"]
    vectors = read_wrdata(folder / "truth.dat", required=names)
    time, vdc = vectors["time"], vectors["vdc"]
    ac = vectors["la"] if side == "a" else vectors["lb"]
    gate = vectors[f"gate_{side}"]
    hold = vectors[f"xlatch.pass_{side}"]
    half = 0.5 * vdc

    gate_off = crossings(time, gate - half, 0.0, "rising")
    hold_edges = crossings(time, hold - half, 0.0, "rising")
    en_rise = crossings(time, vectors["en"] - half, 0.0, "rising")
    en_fall = crossings(time, vectors["en"] - half, 0.0, "falling")
    edges = cycle_edges(time, vectors["la"] - vectors["lb"], CARRIER_HZ)

    figures = {}
    answers, currents, deltas, efficiencies, delays = [], [], [], [], []
    skipped = 0
    for code in range(CODES):
        start = SETTLE + code * STEP
        stop = start + STEP
        opened = en_rise[(en_rise > start) & (en_rise < stop)]
        closed = en_fall[(en_fall > start) & (en_fall < stop)]
        if len(opened) != 1 or len(closed) != 1:
            raise MeasureError(f"code {code}: no single enable window")
        window = gate_off[(gate_off > opened[0]) & (gate_off < closed[0])]
        if len(window) == 0:
            raise MeasureError(f"code {code}: no gate-off edge while en is high")

        # A gate-off edge too close to the end of the window gets no hold
        # edge, because en falls first. It is skipped and counted.
        samples, values, taken = [], [], []
        for edge in window:
            after = hold_edges[(hold_edges > edge) & (hold_edges < edge + HOLD_SEARCH)]
            if len(after) == 0:
                if edge + HOLD_SEARCH > closed[0]:
                    skipped += 1
                    continue
                raise MeasureError(f"code {code}: no hold edge after the gate-off edge at {edge:.4g} s")
            samples.append(np.interp(after[0], time, ac - vdc))
            values.append(np.interp(edge, time, vectors["isense"]))
            taken.append(after[0] - edge)
        if not samples:
            raise MeasureError(f"code {code}: no gate-off edge in the window was followed by a hold edge")

        # The controller's synchroniser takes late as en falls, and the
        # answer must hold until the next step.
        answer = np.interp(closed[0] - 0.2e-9, time, vectors["late"] - half) > 0
        held = np.interp(stop - 1e-9, time, vectors["late"] - half) > 0
        if held != answer:
            raise MeasureError(f"code {code}: late did not hold after en fell")

        inside = edges[(edges >= start) & (edges <= stop)]
        power_in = input_power(time, vectors["la"] - vectors["lb"], vectors["iin"], inside[0], inside[-1])
        power_out = output_power(time, vdc, vectors["iload"], inside[0], inside[-1], STORE_F)

        answers.append(int(answer))
        currents.append(1e6 * float(np.mean(values)))
        deltas.append(1e3 * samples[-1])
        efficiencies.append(efficiency_percent(power_out, power_in))
        delays.extend(taken)
        figures[f"code{code}_late"] = answers[-1]
        figures[f"code{code}_current_ua"] = currents[-1]
        figures[f"code{code}_delta_mv"] = deltas[-1]
        figures[f"code{code}_spread_mv"] = 1e3 * (max(samples) - min(samples))
        figures[f"code{code}_pce_pct"] = efficiencies[-1]

    codes = list(range(CODES))
    flips = int(np.count_nonzero(np.diff(answers)))
    best = fitted_peak(codes, efficiencies)
    figures["flips"] = flips
    figures["skipped_edges"] = skipped
    figures["kept_code"] = kept_code(answers)
    figures["trip_code"] = zero_crossing(codes, [0.5 - answer for answer in answers])
    figures["zero_current_code"] = zero_crossing(codes, currents)
    figures["delta_zero_code"] = zero_crossing(codes, deltas)
    figures["best_pce_code"] = best
    figures["null_mv"] = float(np.interp(best, codes, deltas))
    figures["sample_delay_ns"] = 1e9 * float(np.mean(delays))
    figures["sample_delay_spread_ns"] = 1e9 * float(np.ptp(delays))

    enabled = [(a, b) for a, b in zip(en_rise, en_fall) if b > a]
    draw = [mean(time, vdc * vectors["ilatch"], a, b) for a, b in enabled]
    idle_from, idle_to = SETTLE + 3 * CLOCK, SETTLE + 5 * CLOCK
    figures["draw_en_uw"] = 1e6 * float(np.mean(draw))
    figures["draw_idle_nw"] = 1e9 * mean(time, vdc * vectors["ilatch"], idle_from, idle_to)
    figures["vdc_min_en_v"] = float(min(mean(time, vdc, a, b) for a, b in enabled))
    figures["vdc_mean_v"] = mean(time, vdc, SETTLE, SETTLE + CODES * STEP)
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder, side_of(folder))
    except MeasureError as error:
        print(f"truth: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
