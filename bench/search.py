#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# search.py  searched trim codes against the best-PCE codes
# ---------------------------------------------------------------------------

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from decks import command, follow_run, held_run, includes, run

from measure.cycles import cycle_edges
from measure.pce import efficiency_percent, input_power, output_power
from measure.search import fitted_peak, worst_side
from measure.waves import MeasureError, read_wrdata, report

CARRIER_HZ = 13.56e6
STORE_F = 100e-12
WORKERS = 8
CODE_RUN_US = 5
MEASURED_US = 2
SIDES = ("a", "b")

# Only the codes are read from the held run, so it ends soon after cal_done.
CALIBRATION_SETTLE_US = 0.5

# ---------------------------------------------------------------- decks

CODE_RUN = """search PCE at fixed codes
{includes}
.option method=gear
.param induced = {induced}
.param target = 1.5
vfield  field  0 1
vfollow follow 0 0

vin   tank_a la 0
vbias vdc vbias_pin 0
vdrv  vdc vdrv_pin 0
xcore la tank_b vdc vbias_pin vdrv_pin 0
+ code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 gate_a gate_b
+ rect_core
xstore vdc 0 sky130_fd_pr__cap_mim_m3_1 w=250 l=200
vload vdc load 0
rload load 0 15k
.ic v(vdc) = 1.5

* codes through kit buffers
{buffers}
.save v(la) v(tank_b) i(vin) v(vdc) i(vload)

.control
set wr_singlescale
set wr_vecnames
tran 0.25n {stop}u 0 0.25n
let la = v(la)
let lb = v(tank_b)
let iin = i(vin)
let vdc = v(vdc)
let iload = i(vload)
wrdata pce.dat la lb iin vdc iload
.endc
.end
"""


def buffers(codes):
    lines = []
    for side, code in zip(SIDES, codes):
        for bit in range(4):
            level = "vdc" if (code >> bit) & 1 else "0"
            name = f"code_{side}{bit}"
            lines.append(f"x{name} {level} 0 0 vdc vdc {name} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs

def efficiency(folder, induced, codes):
    run(folder, CODE_RUN.format(includes=includes(folder), induced=induced,
                                buffers=buffers(codes), stop=CODE_RUN_US))
    vectors = read_wrdata(folder / "pce.dat", required=["la", "lb", "iin", "vdc", "iload"])
    time = vectors["time"]
    differential = vectors["la"] - vectors["lb"]
    tail = time >= time[-1] - MEASURED_US * 1e-6
    edges = cycle_edges(time[tail], differential[tail], CARRIER_HZ)
    start, stop = edges[0], edges[-1]
    power_in = input_power(time, differential, vectors["iin"], start, stop)
    power_out = output_power(time, vectors["vdc"], vectors["iload"], start, stop, STORE_F)
    return efficiency_percent(power_out, power_in)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    induced, follow, faults = follow_run(folder / "calibration")
    for fault in faults:
        print(f"search: follow run: {fault}", file=sys.stderr)
    if "code_a" not in follow:
        raise MeasureError("the follow run ended with no codes")

    # The code runs need only the induced voltage and the other side's code,
    # so they start beside the held calibration run, with the other side at
    # the code the follow run found.
    other = [follow["code_a"], follow["code_b"]]
    jobs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        held = pool.submit(held_run, folder / "calibration", induced, CALIBRATION_SETTLE_US)
        for column, side in enumerate(SIDES):
            for code in range(16):
                codes = list(other)
                codes[column] = code
                jobs[(side, code)] = pool.submit(efficiency, folder / f"side_{side}_code_{code}", induced, codes)
        calibration, faults = held.result()
        results = {key: job.result() for key, job in jobs.items()}
        for fault in faults:
            print(f"search: calibration run: {fault}", file=sys.stderr)
        if "code_a" not in calibration:
            raise MeasureError("the calibration run ended with no codes")
        searched = [calibration["code_a"], calibration["code_b"]]

        # the searched code once more, for the repeatability of a code run
        repeats = {}
        for column, side in enumerate(SIDES):
            codes = list(other)
            codes[column] = searched[column]
            repeats[side] = pool.submit(efficiency, folder / f"side_{side}_code_repeat", induced, codes)
        repeats = {side: job.result() for side, job in repeats.items()}

    figures = {"induced_v": induced, "ready_us": calibration["ready_us"]}
    best = []
    for column, side in enumerate(SIDES):
        values = [results[(side, code)] for code in range(16)]
        best.append(fitted_peak(list(range(16)), values))
        figures[f"code_searched_{side}"] = searched[column]
        figures[f"code_follow_{side}"] = other[column]
        figures[f"code_best_{side}"] = best[-1]
        figures[f"code_best_raw_{side}"] = int(np.argmax(values))
        figures[f"pce_best_{side}_pct"] = max(values)
        figures[f"pce_repeat_delta_{side}_pct"] = abs(repeats[side] - results[(side, searched[column])])
        for code in range(16):
            figures[f"pce_{side}{code}_pct"] = values[code]
    worst, error = worst_side(searched, best)
    figures["code_error_side_b"] = worst
    figures["code_error_lsb"] = error
    report(figures)


if __name__ == "__main__":
    command(main, "search")
