#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# search.py  searched trim codes against the best-PCE codes
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.cycles import cycle_edges  # noqa: E402
from measure.pce import efficiency_percent, input_power, output_power  # noqa: E402
from measure.sweep import decode  # noqa: E402
from measure.waves import MeasureError, read_wrdata  # noqa: E402

CARRIER_HZ = 13.56e6
STORE_F = 100e-12
WORKERS = 4
CALIBRATION_US = 30
CODE_RUN_US = 5
MEASURED_US = 2
SIDES = ("a", "b")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ["circuit/rect_active_diode.sp", "circuit/rect_core.sp", "circuit/rect_cal_shell.sp",
          "circuit/rect_top.sp", "bench/reader.sp"]

# ---------------------------------------------------------------- decks

CALIBRATION = """search calibration from field-on
{includes}
.param induced = 0.23
.param target = 1.5
vfield  field  0 pwl(0 0 1n 1)
vfollow follow 0 1

vin   tank_a la 0
vout  vout_pin vdc 0
vbias vdc vbias_pin 0
vdrv  vdc vdrv_pin 0
xtop  la tank_b vout_pin vdc vbias_pin vdrv_pin 0 ref_pin clk_pin rect_top
vref  ref_source 0 0.9
rref  ref_source ref_pin 10k
vclk  clk_source 0 pulse(0 1.5 17.3n 1n 1n 72.75n 147.49n)
rclk  clk_source clk_pin 1k
rload vdc 0 15k

.save v(vdc) v(amplitude) v(xtop.cal_done)
.save v(xtop.code_a3) v(xtop.code_a2) v(xtop.code_a1) v(xtop.code_a0)
.save v(xtop.code_b3) v(xtop.code_b2) v(xtop.code_b1) v(xtop.code_b0)

.control
set wr_singlescale
set wr_vecnames
tran 0.25n {stop}u 0 0.25n
let vdc = v(vdc)
let amplitude = v(amplitude)
let cal_done = v(xtop.cal_done)
let code_a3 = v(xtop.code_a3)
let code_a2 = v(xtop.code_a2)
let code_a1 = v(xtop.code_a1)
let code_a0 = v(xtop.code_a0)
let code_b3 = v(xtop.code_b3)
let code_b2 = v(xtop.code_b2)
let code_b1 = v(xtop.code_b1)
let code_b0 = v(xtop.code_b0)
wrdata calibration.dat vdc amplitude cal_done code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0
.endc
.end
"""

CODE_RUN = """search PCE at fixed codes
{includes}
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

def includes(folder):
    """Include lines for the corner, the cells and the levels above them.

    The levels are copied into the run folder with $ROOT filled in, as
    signoff does for its own decks, so that d_cosim finds the image.
    """
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {KIT_CELLS}"]
    for name in LEVELS:
        text = (ROOT / name).read_text().replace("$ROOT", str(ROOT))
        copy = folder / pathlib.Path(name).name
        copy.write_text(text)
        lines.append(f".include {copy}")
    return "\n".join(lines)


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (folder / "run.log").read_text().splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{folder}: ngspice failed ({errors[:1] or result.returncode})")


def calibrate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run(folder, CALIBRATION.format(includes=includes(folder), stop=CALIBRATION_US))
    vectors = read_wrdata(folder / "calibration.dat", required=["vdc", "amplitude", "cal_done"])
    time, vdc = vectors["time"], vectors["vdc"]
    if vectors["cal_done"][-1] < 0.5 * vdc[-1]:
        raise MeasureError("calibration did not end")
    codes = [int(decode(vectors, side, vdc)[-1]) for side in SIDES]
    tail = time > time[-1] - 3e-6
    return codes, float(np.mean(vectors["amplitude"][tail])), float(np.mean(vdc[tail]))


def efficiency(folder, induced, codes):
    folder.mkdir(parents=True, exist_ok=True)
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


def fitted_peak(codes, values):
    """Vertex of a parabola through the codes around the raw maximum."""
    best = int(np.argmax(values))
    around = [index for index in range(best - 2, best + 3) if 0 <= index < len(codes)]
    curve = np.polyfit(np.array(codes)[around], np.array(values)[around], 2)
    if curve[0] >= 0:
        return float(codes[best])
    return float(np.clip(-curve[1] / (2 * curve[0]), codes[0], codes[-1]))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    searched, induced, settled = calibrate(folder / "calibration")
    figures = {"induced_v": induced, "vdc_settled_v": settled}

    jobs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for column, side in enumerate(SIDES):
            for code in list(range(16)) + ["repeat"]:
                codes = list(searched)
                codes[column] = searched[column] if code == "repeat" else code
                key = (side, code)
                jobs[key] = pool.submit(efficiency, folder / f"side_{side}_code_{code}", induced, codes)
        results = {key: job.result() for key, job in jobs.items()}

    errors = []
    for column, side in enumerate(SIDES):
        values = [results[(side, code)] for code in range(16)]
        best = fitted_peak(list(range(16)), values)
        figures[f"code_searched_{side}"] = searched[column]
        figures[f"code_best_{side}"] = best
        figures[f"code_best_raw_{side}"] = int(np.argmax(values))
        figures[f"pce_best_{side}_pct"] = max(values)
        figures[f"pce_repeat_delta_{side}_pct"] = abs(results[(side, "repeat")] - results[(side, searched[column])])
        errors.append(abs(searched[column] - best))
    figures["code_error_lsb"] = max(errors)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"search failed: {error}", file=sys.stderr)
        sys.exit(1)
