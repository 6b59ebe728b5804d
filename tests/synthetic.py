# ---------------------------------------------------------------------------
# synthetic.py  waveforms with known answers for the measurement tests
# ---------------------------------------------------------------------------

import numpy as np

CARRIER_HZ = 13.56e6
PERIOD = 1 / CARRIER_HZ
POINTS_PER_CYCLE = 400


def triangle(time, start, width, peak):
    """Symmetric triangle pulse of the given peak, zero outside."""
    centre = start + width / 2
    shape = 1 - np.abs(time - centre) / (width / 2)
    return peak * np.clip(shape, 0, None)


def switch_current(time, cycle_start, forward_pc, reverse_pc):
    """Forward triangle then a reverse triangle in each half cycle.

    forward_pc and reverse_pc are (side A, side B) charges in pC.
    """
    width = 10e-9
    current = np.zeros_like(time)
    for half, (forward, reverse) in enumerate(zip(forward_pc, reverse_pc)):
        start = cycle_start + half * PERIOD / 2 + 12e-9
        current += triangle(time, start, width, 2 * forward * 1e-12 / width)
        current -= triangle(time, start + width, 4e-9, 2 * reverse * 1e-12 / 4e-9)
    return current


def write_table(path, vectors):
    names = list(vectors)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*vectors.values()):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def sweep_table(path, reverse_a, reverse_b, forward_pc=3.7, cycles_per_code=6, displacement_pc=0.0,
                input_ma=0.25):
    """A sweep record: codes 0 to 15 on both sides, reverse charge in pC
    given by reverse_a(code) and reverse_b(code) while the switch is
    closed, and a gate displacement charge just before each closing edge
    ends. Bias takes 10 uA and the gate drive 5 uA of the port current."""
    cycles = 16 * cycles_per_code
    time = np.arange(cycles * POINTS_PER_CYCLE + 1) * PERIOD / POINTS_PER_CYCLE
    phase = 2 * np.pi * CARRIER_HZ * time + 1e-3
    vectors = {"time": time, "v(la)": 0.8 + 0.8 * np.sin(phase), "v(lb)": 0.8 - 0.8 * np.sin(phase)}
    vectors["v(vdc)"] = np.full_like(time, 1.5)
    current = np.zeros_like(time)
    gates = [np.full_like(time, 1.5), np.full_like(time, 1.5)]
    code = np.minimum((time / (cycles_per_code * PERIOD)).astype(int), 15)
    for cycle in range(cycles):
        this = cycle // cycles_per_code
        current += switch_current(time, cycle * PERIOD, (forward_pc, forward_pc),
                                  (reverse_a(this), reverse_b(this)))
        for half, gate in enumerate(gates):
            start = cycle * PERIOD + half * PERIOD / 2 + 12e-9
            current -= triangle(time, start - 5e-9, 2e-9, displacement_pc * 1e-12 / 1e-9)
            falling = np.clip((time - (start - 2.5e-9)) / 1e-9, 0, 1)
            rising = np.clip((time - (start + 14.5e-9)) / 1e-9, 0, 1)
            inside = (time > start - 3e-9) & (time < start + 16e-9)
            gate[inside] = 1.5 * (1 - falling[inside] + rising[inside])
    vectors["i(vsense)"] = current
    vectors["i(vla)"] = input_ma * 1e-3 * np.sin(phase)
    vectors["i(vbias)"] = np.full_like(time, 10e-6)
    vectors["i(vdrv)"] = np.full_like(time, 5e-6)
    vectors["v(gate_a)"], vectors["v(gate_b)"] = gates
    for side in "ab":
        for bit in (3, 2, 1, 0):
            vectors[f"v(code_{side}{bit})"] = 1.5 * ((code >> bit) & 1)
    write_table(path, vectors)


def top_table(path, pce_percent=75.0, release_us=3.0, done_us=12.0, stop_us=16.0,
              reverse_pc=0.0, double_pulse_at_us=None, reset_at_us=None, final_code_a=10, sag_v=0.0):
    """A whole-circuit record: 1.5 V held, 100 uA load, 10 uA bias and
    5 uA gate drive, with the input current set for the given PCE."""
    time = np.arange(int(stop_us * 1e-6 / PERIOD * POINTS_PER_CYCLE) + 1) * PERIOD / POINTS_PER_CYCLE
    phase = 2 * np.pi * CARRIER_HZ * time + 1e-3
    vdc = np.full_like(time, 1.5)
    load, bias, drive = 100e-6, 10e-6, 5e-6
    power_out = 1.5 * load
    amplitude = 1.6
    current_peak = 2 * power_out / (pce_percent / 100) / amplitude

    # reverse_pc is one charge for both sides or a (side A, side B) pair
    reverse = tuple(np.broadcast_to(reverse_pc, 2))
    forward = tuple((load + bias + drive) * PERIOD / 2 * 1e12 + charge for charge in reverse)
    iout = np.zeros_like(time)
    cycles = int(time[-1] / PERIOD)
    for cycle in range(cycles):
        iout += switch_current(time, cycle * PERIOD, forward, reverse)

    cycle_time = np.mod(time, PERIOD)
    gate_a = np.where((cycle_time > 10e-9) & (cycle_time < 25e-9), 0.0, 1.5)
    gate_b = np.where((cycle_time > 10e-9 + PERIOD / 2) & (cycle_time < 25e-9 + PERIOD / 2), 0.0, 1.5)
    if double_pulse_at_us is not None:
        start = int(double_pulse_at_us * 1e-6 / PERIOD) * PERIOD
        gate_a[(time > start + 28e-9) & (time < start + 31e-9)] = 0.0

    # eight enable windows, one a microsecond from 4 us, side A first; vdc
    # sags by sag_v while the latch is enabled
    code_a = np.where(time < 6e-6, 8, np.where(time < done_us * 1e-6, 12, final_code_a))
    code_b = np.where(time < 9e-6, 8, 6)
    latch_en = np.zeros_like(time)
    for window in range(8):
        latch_en[(time > (4 + window) * 1e-6) & (time < (4.15 + window) * 1e-6)] = 1.5
    sel_b = np.where(time > 7.5e-6, 1.5, 0.0)
    late = np.where(np.mod(time, 2e-6) < 1e-6, 1.5, 0.0)
    vdc = vdc - sag_v * (latch_en > 0)
    vectors = {
        "time": time,
        "field": np.where(time > 0, 1.0, 0.0),
        "la": 0.8 + amplitude / 2 * np.sin(phase),
        "lb": 0.8 - amplitude / 2 * np.sin(phase),
        "iin": current_peak * np.sin(phase),
        "iout": iout,
        "vdc": vdc,
        "iload": np.full_like(time, load),
        "ibias": np.full_like(time, bias),
        "idrv": np.full_like(time, drive),
        "gate_a": gate_a,
        "gate_b": gate_b,
        "por_n": np.where((time > release_us * 1e-6) | ((time > 1e-6) & (time < 1.2e-6)), 1.5, 0.0),
        "cal_done": np.where(time > done_us * 1e-6, 1.5, 0.0),
        "latch_en": latch_en,
        "sel_b": sel_b,
        "late": late,
    }
    if reset_at_us is not None:
        vectors["por_n"][(time > reset_at_us * 1e-6) & (time < reset_at_us * 1e-6 + 50e-9)] = 0.0
    for side, code in (("a", code_a), ("b", code_b)):
        for bit in (3, 2, 1, 0):
            vectors[f"code_{side}{bit}"] = 1.5 * ((code >> bit) & 1)
    write_table(path, vectors)
