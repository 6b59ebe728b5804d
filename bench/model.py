#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  model parameters from the core's ports, and its PCE check
# ---------------------------------------------------------------------------

import csv
import dataclasses
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from decks import ROOT, defined, from_deck, includes, printed, run

from measure import core
from measure.cycles import crossings, cycle_edges, mean
from measure.waves import MeasureError, read_wrdata, report
from model import rect_model

WORKERS = 3
LEVELS = ["circuit/rect_active_diode.sp", "circuit/rect_core.sp"]
CORE_LEVELS = LEVELS + ["bench/reader.sp"]
TARGET_V = 1.5
CODES = 16
CARRIER_HZ = 13.56e6
PERIOD_NS = 1e9 / CARRIER_HZ

# ---------------------------------------------------------------- ports of the core
# Side B sits at code 8 with lb held low, so only side A switches.

CORE = """
xcore  la lb vdc vbias vdrv 0
+      code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 gate_a gate_b rect_core
vsup   supply 0 {target}
rsup   supply vdc 0.1
xstore vdc 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
vbias  vdc vbias 0
rd3    vdc code_b3 1k
rd2    0   code_b2 1k
rd1    0   code_b1 1k
rd0    0   code_b0 1k
"""


def code_lines(code):
    return "\n".join(f"rc{bit} {'vdc' if (code >> bit) & 1 else '0'} code_a{bit} 1k" for bit in range(4))


# ---------------------------------------------------------------- DC: on-resistances and sense current
# With vdrv at 0 V the final drivers hold both gates low, so both switches
# conduct. lb then takes side B's saturated switch current and is held by a
# source of its own, so that xn1 stays off.

DC = """model dc: on-resistance of the pMOS and nMOS switches
{includes}
{core}
{codes}
vdrv   vdrv 0 0
vsa    sa 0 {target}
rsa    sa sb 1
vla    sb la 0
vlb    lbs 0 0
rlb    lbs lb 0.01

.control
set num_threads=1
dc vsa {pmos_from} {pmos_to} 1m
set wr_singlescale
set wr_vecnames
wrdata pmos.dat v(sa) v(la) v(vdc) i(vla)
destroy all
* switches driven again, la at vdc so that xn2's gate sees the conduction level
alter vdrv dc = {target}
alter vsa dc = {target}
dc vlb 0 0.06 1m
wrdata nmos.dat v(lbs) v(lb) i(vlb)
.endc
.end
"""


def dc_deck(folder):
    return DC.format(includes=includes(folder, LEVELS), core=CORE.format(target=TARGET_V), codes=code_lines(8),
                     target=TARGET_V, pmos_from=TARGET_V - 0.02, pmos_to=TARGET_V + 0.06)


def read_sweep(path, required):
    """A DC sweep written by wrdata, whose first column is the sweep."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not text.split(maxsplit=1) or text.split(maxsplit=1)[0] != "v-sweep":
        raise MeasureError(f"{path}: no sweep header")
    copy = pathlib.Path(path).with_suffix(".table")
    copy.write_text(text.replace("v-sweep", "time", 1))
    return read_wrdata(copy, required=required)


def on_resistances(folder):
    """Ohms of both switches, and the current la draws at vdc with the
    pMOS closed, which is the comparator's input current."""
    pmos = read_sweep(folder / "pmos.dat", required=["la", "vdc", "i(vla)"])
    difference = pmos["la"] - pmos["vdc"]
    slope, intercept = np.polyfit(difference, pmos["i(vla)"], 1)
    nmos = read_sweep(folder / "nmos.dat", required=["lb", "i(vlb)"])
    held = nmos["lb"] > 0.005
    slope_n, _ = np.polyfit(nmos["lb"][held], -nmos["i(vlb)"][held], 1)
    if slope <= 0 or slope_n <= 0:
        raise MeasureError("on-resistance sweep did not conduct")
    return {"ron_p_ohm": 1 / slope, "ron_n_ohm": 1 / slope_n, "sense_ua": 1e6 * intercept}


# ---------------------------------------------------------------- AC: input capacitance
# Switches open (vdrv at vdc, la below vdc), lb held low as xn2 holds it
# while la swings, which is how the tank sees la.

AC = """model ac: capacitance of la with the switches open
{includes}
{core}
{codes}
vdrv   vdc vdrv 0
vsa    sa 0 dc 0.1 ac 1
rsa    sa sb 1
vla    sb la 0
vlb    lb 0 0

.control
set num_threads=1
let bias = 0.1
while bias < 1.45
  alter vsa dc = $&bias
  ac lin 1 {carrier} {carrier}
  let capacitance = 1e12 * imag(i(vla)) / (2 * 3.14159265 * {carrier})
  echo "capacitance_pf = $&capacitance"
  destroy
  let bias = bias + 0.1
end
.endc
.end
"""


def input_capacitance_pf(output):
    """Mean of la's capacitance at 0.1 to 1.4 V, the charge the tank moves
    over the swing."""
    values = [float(value) for value in re.findall(r"^capacitance_pf = (\S+)$", output, re.M)]
    if len(values) != 14 or not all(0 < value < 10 for value in values):
        raise MeasureError(f"input capacitance: {len(values)} of 14 bias points, {values[:3]}")
    return float(np.mean(values))


def ac_deck(folder):
    return AC.format(includes=includes(folder, LEVELS), core=CORE.format(target=TARGET_V), codes=code_lines(8),
                     carrier=CARRIER_HZ)


# ---------------------------------------------------------------- transient: loss with the switches open
# A floating drive across la and lb at the carrier, just under vdc, so that
# neither switch closes. The bridge sets the common mode as the tank lets it.
# What it takes over whole cycles is lost in the nMOS pair's channels and
# the comparators' inputs while the switches are open.

OPEN_AMPLITUDE_V = 1.4
OPEN_STOP_NS = 1500.0
OPEN_FROM_NS = 500.0

OPEN = """model open: loss of the core with the switches open
{includes}
.option method=gear
{core}
{codes}
vdrv   vdc vdrv 0
vdiff  sa sb sin(0 {amplitude} {carrier})
vla    sa sa2 0
rsa    sa2 la 1
rsb    sb lb 1
rfloat sb 0 1g

.control
set num_threads=1
save v(la) v(lb) v(vdc) v(gate_a) v(gate_b) i(vla)
tran 0.05n {stop}n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata open.dat v(la) v(lb) v(vdc) v(gate_a) v(gate_b) i(vla)
.endc
.end
"""


def open_deck(folder):
    return OPEN.format(includes=includes(folder, LEVELS), core=CORE.format(target=TARGET_V), codes=code_lines(8),
                       amplitude=OPEN_AMPLITUDE_V, carrier=CARRIER_HZ, stop=OPEN_STOP_NS)


def open_conductance_us(folder):
    """Mean power over whole cycles as a conductance across the tank."""
    vectors = read_wrdata(folder / "open.dat", required=["la", "lb", "vdc", "gate_a", "gate_b", "i(vla)"])
    time, vdc = vectors["time"], vectors["vdc"]
    for side in ("a", "b"):
        if np.any(vectors[f"gate_{side}"][time > 1e-9 * OPEN_FROM_NS] < 0.5 * vdc[time > 1e-9 * OPEN_FROM_NS]):
            raise MeasureError(f"switch {side} closed under the open-switch drive")
    differential = vectors["la"] - vectors["lb"]
    edges = cycle_edges(time, differential, CARRIER_HZ)
    edges = edges[edges >= 1e-9 * OPEN_FROM_NS]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} cycles of the open-switch drive")
    power = mean(time, differential * vectors["i(vla)"], edges[0], edges[-1])
    amplitude = 0.5 * (differential.max() - differential.min())
    return 1e6 * 2 * power / amplitude ** 2


# ---------------------------------------------------------------- transient: pulses on la
# la is driven through 100 Ohm from a source that imitates the tank's half
# cycle: a rise through vdc at 50 mV/ns, a fall whose slope across the
# closed switch is the circuit's (vdc / L through the pMOS), and a low phase
# under vdc / 2 that re-arms the one-pulse logic. Each code first gets
# RUN_IN fast pulses for the trim node to settle under the kicks it sees in
# the circuit, then MEASURED fast pulses for its delay, closing and draw,
# then one slow pulse for its threshold and the drain-well diode.

SOURCE_OHM = 100.0
RUN_IN = 12
MEASURED = 3
IDLE_NS = 1000.0
RISE_V_PER_NS = 0.05
ESTIMATE_RON_OHM = 41.0
FAST_V_PER_NS = 1e-9 * ESTIMATE_RON_OHM * TARGET_V / 8.2e-6 * (SOURCE_OHM + ESTIMATE_RON_OHM) / ESTIMATE_RON_OHM
SLOW_V_PER_NS = FAST_V_PER_NS / 10
# With the switch closed the tops put la - vdc at about +130 and +170 mV,
# above the highest code's threshold at ff_hot, and the bottoms at about
# -115 mV, below the lowest threshold of a DAC that draws several times its
# trim current.
FAST_TOP, FAST_BOTTOM = 0.45, -0.4
SLOW_TOP, SLOW_BOTTOM = 0.6, -0.4
DIODE_TOP = 1.0


def fast_pulse(start):
    """Breakpoints of one fast pulse, and the end of its fall."""
    rise = start + 5
    top = rise + (FAST_TOP + 0.3) / RISE_V_PER_NS
    bottom = top + (FAST_TOP - FAST_BOTTOM) / FAST_V_PER_NS
    points = [(start, 0), (rise, TARGET_V - 0.3), (top, TARGET_V + FAST_TOP), (bottom, TARGET_V + FAST_BOTTOM),
              (bottom + 4, 0), (start + PERIOD_NS, 0)]
    return points, {"start": start, "top": top, "bottom": bottom}


def slow_pulse(start):
    """Breakpoints of the slow pulse. It steps over vdc and holds, so that the
    switch closes on the plateau with la - vdc above every threshold, and
    the fall starts at top."""
    rise = start + 8
    plateau = rise + 3
    top = plateau + 12
    bottom = top + (SLOW_TOP - SLOW_BOTTOM) / SLOW_V_PER_NS
    knee = bottom + 10
    high = knee + 30
    points = [(start, 0), (rise, TARGET_V - 0.3), (plateau, TARGET_V + SLOW_TOP), (top, TARGET_V + SLOW_TOP),
              (bottom, TARGET_V + SLOW_BOTTOM),
              (knee, TARGET_V + 0.6), (high, TARGET_V + DIODE_TOP), (high + 5, TARGET_V + DIODE_TOP),
              (high + 10, 0), (high + 50, 0)]
    return points, {"start": start, "top": top, "bottom": bottom, "knee": knee, "high": high, "end": high + 50}


def schedule(codes):
    """The source's breakpoints, the code lines' steps and the pulses to
    measure, in ns."""
    points = [(0.0, 0)]
    blocks = []
    time = IDLE_NS
    for code in codes:
        block = {"code": code, "start": time, "fast": []}
        for number in range(RUN_IN + MEASURED + 1):
            if number == RUN_IN + MEASURED:
                shape, marks = slow_pulse(time)
                block["slow"] = marks
                time = marks["end"]
            else:
                shape, marks = fast_pulse(time)
                if number >= RUN_IN:
                    block["fast"].append(marks)
                time += PERIOD_NS
            points += shape
        block["end"] = time
        blocks.append(block)
    return points, blocks, time


def pwl(points):
    kept = [points[0]]
    for time, value in points[1:]:
        if time > kept[-1][0]:
            kept.append((time, value))
    pairs = [f"{1e-9 * time:.9g} {value:.6g}" for time, value in kept]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def code_sources(blocks):
    lines = []
    for bit in range(4):
        points, level = [(0.0, 0.0)], None
        for block in blocks:
            value = TARGET_V if (block["code"] >> bit) & 1 else 0.0
            if level is None:
                points = [(0.0, value)]
            elif value != level:
                # the step comes in the low phase ahead of the block's first pulse
                points += [(block["start"] - 20, level), (block["start"] - 19.9, value)]
            level = value
        wave = f"dc {points[0][1]}" if len(points) == 1 else pwl(points)
        lines.append(f"vc{bit} cs{bit} 0 {wave}")
        lines.append(f"rc{bit} cs{bit} code_a{bit} 1k")
    return "\n".join(lines)


PULSES = """model pulses: threshold, delay, closing and draw of side A
{includes}
.option method=gear
{core}
vdrv   vdc vdrv 0
vsa    sa 0 {source}
rsa    sa sb {source_ohm}
vla    sb la 0
vlb    lbs 0 0
rlb    lbs lb 10
{codes}

.control
set num_threads=1
save v(sa) v(la) v(vdc) v(gate_a) v(gate_b) i(vla) i(vbias) i(vdrv)
tran 0.05n {stop}n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata pulses.dat v(sa) v(la) v(vdc) v(gate_a) v(gate_b) i(vla) i(vbias) i(vdrv)
.endc
.end
"""


def pulses_deck(folder, codes):
    points, blocks, stop = schedule(codes)
    text = PULSES.format(includes=includes(folder, LEVELS), core=CORE.format(target=TARGET_V), source=pwl(points),
                         source_ohm=SOURCE_OHM, codes=code_sources(blocks), stop=f"{stop + 10:.1f}")
    return text, blocks


def closing_and_opening(vectors, marks):
    """Times at which the source rose through vdc, the switch closed and it
    opened. Until the closing la follows the source within a few mV, and a
    comparator with a low threshold closes before la reaches vdc."""
    time, vdc, gate, source = (vectors[name] for name in ("time", "vdc", "gate_a", "sa"))
    start, top, bottom = (1e-9 * marks[key] for key in ("start", "top", "bottom"))
    rise = crossings(time, source - vdc, 0.0, "rising")
    rise = rise[(rise > start) & (rise < top + 2e-9)]
    if len(rise) == 0:
        raise MeasureError(f"the source did not rise through vdc in the pulse at {start:.4g} s")
    closing = crossings(time, gate - 0.5 * vdc, 0.0, "falling")
    closing = closing[(closing > start) & (closing < bottom)]
    if len(closing) == 0:
        raise MeasureError(f"the switch did not close in the pulse at {start:.4g} s")
    opening = crossings(time, gate - 0.5 * vdc, 0.0, "rising")
    opening = opening[(opening > closing[0]) & (opening < bottom + 2e-9)]
    if len(opening) == 0:
        raise MeasureError(f"the switch did not open in the pulse at {start:.4g} s")
    return rise[0], closing[0], opening[0]


def relation(vectors, marks):
    """la - vdc against source - vdc while the switch conducts, fitted on
    the long fall of the slow pulse: the divider of the source resistance
    and the pMOS, and the offset of the comparator's input current."""
    time, la, vdc, gate, source = (vectors[name] for name in ("time", "la", "vdc", "gate_a", "sa"))
    _, closing, opening = closing_and_opening(vectors, marks)
    closed = ((time > max(1e-9 * marks["top"], closing + 3e-9)) & (time < opening - 0.5e-9)
              & (gate < 0.1 * vdc))
    if np.count_nonzero(closed) < 10:
        raise MeasureError(f"only {np.count_nonzero(closed)} samples on the slow fall with the switch closed")
    share, offset = np.polyfit(source[closed] - vdc[closed], la[closed] - vdc[closed], 1)
    return share, offset


def one_pulse(vectors, marks, fall_v_per_ns, divider):
    """Closing time, and the la - vdc that the closed switch would show at
    the opening."""
    time, vdc, source = vectors["time"], vectors["vdc"], vectors["sa"]
    rise, closing, opening = closing_and_opening(vectors, marks)
    share, offset = divider
    value = share * (np.interp(opening, time, source) - np.interp(opening, time, vdc)) + offset
    return {"closing_ns": 1e9 * (closing - rise), "opening_mv": 1e3 * value,
            "slope_mv_per_ns": 1e3 * share * fall_v_per_ns, "closed_s": closing, "opened_s": opening}


def diode(vectors, marks):
    """Knee and slope of la against vdc once the switch has opened and la is
    pulled above vdc: the drain-well diode and the reverse channel."""
    time, la, vdc, gate = (vectors[name] for name in ("time", "la", "vdc", "gate_a"))
    current = vectors["i(vla)"]
    window = (time > 1e-9 * marks["knee"]) & (time < 1e-9 * marks["high"]) & (current > 0.3e-3) & (current < 3e-3)
    if np.count_nonzero(window) < 10 or np.any(gate[window] < 0.9 * vdc[window]):
        raise MeasureError(f"no open-switch diode conduction after {1e-9 * marks['knee']:.4g} s")
    resistance, knee = np.polyfit(current[window], la[window] - vdc[window], 1)
    return knee, resistance


INPUT_LEVELS_MV = [rect_model.OPEN_INPUT_FROM_MV + rect_model.OPEN_INPUT_STEP_MV * index for index in range(11)]


def open_input(vectors, marks):
    """la's current and slope against la - vdc on the slow pulse's last
    rise, with the switch held open by the one-pulse logic: the comparator
    input current once the capacitive part is taken off."""
    time, la, vdc, gate = (vectors[name] for name in ("time", "la", "vdc", "gate_a"))
    window = (time > 1e-9 * marks["bottom"]) & (time < 1e-9 * marks["high"])
    if np.any(gate[window] < 0.9 * vdc[window]):
        raise MeasureError(f"the switch closed on the rise after {1e-9 * marks['bottom']:.4g} s")
    across = la[window] - vdc[window]
    current = vectors["i(vla)"][window]
    slope = np.gradient(la, time)[window]
    levels = 1e-3 * np.array(INPUT_LEVELS_MV)
    if across.min() > levels[0] or across.max() < levels[-1] or np.any(np.diff(across) <= 0):
        raise MeasureError("la did not rise steadily over the input current's range")
    return np.interp(levels, across, current), np.interp(levels, across, slope)


def draw(vectors, start, stop):
    time = vectors["time"]
    return (mean(time, vectors["i(vbias)"], start, stop), mean(time, vectors["i(vdrv)"], start, stop))


def conduction_draw(vectors, idle, pulses):
    """vbias charge over idle from each pulse's start to just after its
    opening, against its conduction time: the current while the switch
    conducts is the slope, and the rest comes with the edges."""
    time, bias = vectors["time"], vectors["i(vbias)"] - idle
    spans, charges = [], []
    for marks, pulse in pulses:
        stop = pulse["opened_s"] + 5e-9
        charges.append(mean(time, bias, 1e-9 * marks["start"], stop) * (stop - 1e-9 * marks["start"]))
        spans.append(pulse["opened_s"] - pulse["closed_s"])
    if max(spans) - min(spans) < 20e-9:
        raise MeasureError("the pulses' conduction times are too close to separate the bias")
    slope, _ = np.polyfit(spans, charges, 1)
    return slope


def pulses_figures(folder, blocks):
    vectors = read_wrdata(folder / "pulses.dat", required=["sa", "la", "vdc", "gate_a", "gate_b", "i(vla)",
                                                           "i(vbias)", "i(vdrv)"])
    figures = {"idle": draw(vectors, 0.5e-6, 1e-9 * IDLE_NS - 50e-9), "codes": {}}
    for block in blocks:
        divider = relation(vectors, block["slow"])
        slow = one_pulse(vectors, block["slow"], SLOW_V_PER_NS, divider)
        fast = [one_pulse(vectors, marks, FAST_V_PER_NS, divider) for marks in block["fast"]]
        first, last = 1e-9 * block["fast"][0]["start"], 1e-9 * block["slow"]["start"]
        gates_b = crossings(vectors["time"], vectors["gate_b"] - 0.5 * vectors["vdc"], 0.0, "falling")
        if len(gates_b):
            raise MeasureError("side B closed with lb held low")
        pairs = [(marks, pulse) for marks, pulse in zip(block["fast"], fast)] + [(block["slow"], slow)]
        figures["codes"][block["code"]] = {
            "bias_on": conduction_draw(vectors, figures["idle"][0], pairs),
            "conduction_s": float(np.mean([pulse["opened_s"] - pulse["closed_s"] for pulse in fast])),
            "threshold_mv": slow["opening_mv"],
            "opening_mv": float(np.mean([pulse["opening_mv"] for pulse in fast])),
            "slope_mv_per_ns": float(np.mean([pulse["slope_mv_per_ns"] for pulse in fast])),
            "closing_ns": float(np.mean([pulse["closing_ns"] for pulse in fast])),
            "draw": draw(vectors, first, last),
            "diode": diode(vectors, block["slow"]),
            "input": open_input(vectors, block["slow"]),
        }
    return figures


# ---------------------------------------------------------------- noise of the comparator at its trip
# ngspice's devices are silent in transient and it has no periodic noise
# analysis, so the jitter is an estimate: the comparator's output noise at
# its DC trip, referred to la - vdc through the DC gain, over the fall rate
# of la - vdc at the opening. The probe is the first inverter's output of
# side A's comparator, which a flat extraction names xa_xcmp_cmp, and the
# default solver is kept, because KLU breaks .noise.

NOISE = """model noise: comparator noise at its trip
{includes}
{core}
{codes}
vdrv   vdrv 0 0
vsa    sa 0 dc {target} ac 1
rsa    sa la {source_ohm}
vlb    lbs 0 0
rlb    lbs lb 0.01

.control
set num_threads=1
dc vsa {coarse_from} {coarse_to} 0.5m
let half = v(vdc)[0] / 2
set halfv = $&half
let coarse = -1
meas dc coarse when v({probe})=$halfv cross=1
if coarse < 0
  echo "error: comparator did not trip in the coarse sweep"
  quit 1
end
let fine_from = coarse - 1m
let fine_to = coarse + 1m
dc vsa $&fine_from $&fine_to 2u
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(sa) v(la) v(vdc) v({probe})
let trip = -1
meas dc trip when v({probe})=$halfv cross=1
if trip < 0
  echo "error: comparator did not trip in the fine sweep"
  quit 1
end
alter vsa dc = $&trip
* the integrated noise is the current plot after the analysis
noise v({probe}) vsa dec 20 {low} {high}
let onoise_uv = 1e6 * onoise_total
echo "onoise_uv = $&onoise_uv"
.endc
.end
"""

NOISE_BAND_HZ = (1e6, 1e10)


def noise_probe():
    """The comparator's first inverter output, in the schematic's hierarchy
    or under the flat name of an extracted core."""
    flat = "rect_core" in defined(os.environ["SIGNOFF_NETLIST"])
    return "xcore.xa_xcmp_cmp" if flat else "xcore.xa.xcmp.cmp"


def noise_deck(folder):
    return NOISE.format(includes=includes(folder, LEVELS), core=CORE.format(target=TARGET_V), codes=code_lines(8),
                        target=TARGET_V, source_ohm=SOURCE_OHM, probe=noise_probe(), coarse_from=TARGET_V - 0.6,
                        coarse_to=TARGET_V + 0.5, low=NOISE_BAND_HZ[0], high=NOISE_BAND_HZ[1])


def input_noise_uv(folder, output):
    """Output noise over the DC gain from la - vdc to the probe."""
    name = noise_probe()
    trip = read_sweep(folder / "trip.dat", required=["la", "vdc", name])
    across, probe = trip["la"] - trip["vdc"], trip[name]
    middle = int(np.argmin(np.abs(probe - 0.5 * trip["vdc"])))
    near = slice(max(middle - 3, 0), middle + 4)
    gain = abs(np.polyfit(across[near], probe[near], 1)[0])
    if not gain > 1:
        raise MeasureError(f"comparator gain {gain:.3g} at the trip")
    return printed(output, "onoise_uv") / gain


# ---------------------------------------------------------------- the transistor figure

def transistor_pce(folder):
    run(folder, from_deck(folder, "bench/core.sp", {}, CORE_LEVELS))
    return core.measure(folder / "core.dat")


# ---------------------------------------------------------------- parameters

GROUPS = [list(range(start, start + 4)) for start in range(0, CODES, 4)]


def zero_crossing(values):
    """Code at which the values pass from positive... to negative, interpolated."""
    for code in range(CODES - 1):
        if values[code] > 0 >= values[code + 1] or values[code] < 0 <= values[code + 1]:
            return code + values[code] / (values[code] - values[code + 1])
    return None


def parameters(dc, input_pf, open_us, pulses):
    by_code = {}
    for group in pulses:
        by_code.update(group["codes"])
    thresholds = [by_code[code]["threshold_mv"] for code in range(CODES)]
    openings = [by_code[code]["opening_mv"] for code in range(CODES)]
    slopes = [by_code[code]["slope_mv_per_ns"] for code in range(CODES)]
    delays = [(thresholds[code] - openings[code]) / slopes[code] for code in range(CODES)]

    # The delay that matters is the one where the opening meets the current
    # zero, so it is taken there, and the mean of all codes elsewhere.
    zero = zero_crossing(openings)
    delay = float(np.interp(zero, range(CODES), delays)) if zero is not None else float(np.mean(delays))

    idle = next(group["idle"] for group in pulses if 8 in group["codes"])
    pulsed = by_code[8]["draw"]
    bias_on = by_code[8]["bias_on"]
    knees = [by_code[code]["diode"][0] for code in range(CODES)]
    slopes_d = [by_code[code]["diode"][1] for code in range(CODES)]
    period = 1 / CARRIER_HZ
    params = rect_model.Parameters(
        ron_p_ohm=dc["ron_p_ohm"],
        ron_n_ohm=dc["ron_n_ohm"],
        input_pf=input_pf,
        diode_v=float(np.mean(knees)),
        diode_ohm=float(np.mean(slopes_d)),
        sense_ua=dc["sense_ua"],
        threshold_mv=tuple(float(value) for value in thresholds),
        delay_ns=delay,
        # A closing ahead of the crossing has no place in the model's tank, so
        # it starts at the crossing. The per-code figures are printed as measured.
        closing_ns=max(float(np.mean([by_code[code]["closing_ns"] for code in range(CODES)])), 0.0),
        bias_idle_ua=1e6 * idle[0],
        bias_charge_pc=1e12 * ((pulsed[0] - idle[0]) * period - bias_on * by_code[8]["conduction_s"]),
        bias_on_ua=1e6 * bias_on,
        open_us=open_us,
        open_input_ua=tuple(float(1e6 * (current - 1e-12 * input_pf * slope))
                            for current, slope in zip(*by_code[8]["input"])),
        drive_idle_ua=1e6 * idle[1],
        drive_charge_pc=1e12 * (pulsed[1] - idle[1]) * period,
        vdc_v=TARGET_V,
    )
    details = {"delays": delays, "openings": openings, "slopes": slopes, "zero": zero,
               "closings": [by_code[code]["closing_ns"] for code in range(CODES)]}
    return params, details


# ---------------------------------------------------------------- bench

def write_csv(path, points):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "pce_pct", "reverse_pct", "induced_v", "turnoff_error_ns"])
        for point in points:
            writer.writerow([point.code, f"{point.pce_pct:.4f}", f"{point.reverse_pct:.4f}",
                             f"{point.induced_v:.5f}", f"{point.turnoff_error_ns:.4f}"])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(WORKERS) as pool:
        dc_job = pool.submit(run, folder / "dc", dc_deck(folder / "dc"))
        ac_job = pool.submit(run, folder / "ac", ac_deck(folder / "ac"))
        noise_job = pool.submit(run, folder / "noise", noise_deck(folder / "noise"))
        open_job = pool.submit(run, folder / "open", open_deck(folder / "open"))
        transistor = pool.submit(transistor_pce, folder / "core")
        pulse_jobs = []
        for group in GROUPS:
            part = folder / f"pulses_{group[0]}_{group[-1]}"
            text, blocks = pulses_deck(part, group)
            pulse_jobs.append((part, blocks, pool.submit(run, part, text)))

        dc_job.result()
        dc = on_resistances(folder / "dc")
        input_pf = input_capacitance_pf(ac_job.result())
        open_job.result()
        open_us = open_conductance_us(folder / "open")
        pulses = []
        for part, blocks, job in pulse_jobs:
            job.result()
            pulses.append(pulses_figures(part, blocks))
        noise_uv = input_noise_uv(folder / "noise", noise_job.result())
        transistor = transistor.result()

    params, details = parameters(dc, input_pf, open_us, pulses)
    figures = {}
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if isinstance(value, tuple):
            figures.update({f"{field.name}_{index}": item for index, item in enumerate(value)})
        else:
            figures[field.name] = value
    for code in range(CODES):
        figures[f"delay_ns_{code}"] = details["delays"][code]
        figures[f"closing_ns_{code}"] = details["closings"][code]
        figures[f"opening_mv_{code}"] = details["openings"][code]
    figures["fall_mv_per_ns"] = float(np.mean(details["slopes"]))
    figures["model_fall_mv_per_ns"] = rect_model.slope_mv_per_ns(params)

    # jitter estimate at the fall rate of the circuit
    figures["input_noise_uv"] = noise_uv
    figures["jitter_estimate_ps"] = 1e3 * 1e-3 * noise_uv / figures["fall_mv_per_ns"]

    # A code at which the model finds no steady state is counted and left
    # out. Without code 8 there is no agreement figure, so its row fails.
    points, unsolved = [], []
    for code in range(CODES):
        try:
            point, _ = rect_model.operating_point(code, params)
        except rect_model.ModelError as error:
            print(f"model: code {code}: {error}", file=sys.stderr)
            unsolved.append(code)
            continue
        points.append(point)
    figures["model_unsolved_codes"] = len(unsolved)
    write_csv(folder / "model_sweep.csv", points)
    for point in points:
        figures[f"model_pce_{point.code}_pct"] = point.pce_pct
        figures[f"model_reverse_{point.code}_pct"] = point.reverse_pct
    figures["searched_code"] = rect_model.searched_code(params)
    figures["knee_margin_codes"] = rect_model.knee_margin_codes(params)
    figures["transistor_pce_pct"] = transistor["pce_pct"]
    figures["transistor_bias_uw"] = transistor["bias_uw"]
    figures["transistor_drive_uw"] = transistor["drive_uw"]
    figures["transistor_vdc_v"] = transistor["vdc_v"]
    if 8 in unsolved:
        report(figures)
        return
    at_8 = next(point for point in points if point.code == 8)
    figures["model_induced_v"] = at_8.induced_v
    figures["model_conduction_uw"] = at_8.conduction_uw
    figures["model_sense_uw"] = at_8.sense_uw
    figures["model_open_uw"] = at_8.open_uw
    figures["model_bias_uw"] = at_8.bias_uw
    figures["model_drive_uw"] = at_8.drive_uw
    figures["model_pce_pct"] = at_8.pce_pct
    figures["pce_error_pts"] = abs(at_8.pce_pct - transistor["pce_pct"])
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, rect_model.ModelError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
