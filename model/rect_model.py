# ---------------------------------------------------------------------------
# rect_model.py  PCE and reverse charge of the active bridge by trim code
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, root

CODES = 16
OPEN_INPUT_FROM_MV = -100.0
OPEN_INPUT_STEP_MV = 50.0


class ModelError(Exception):
    """A parameter set or operating point the model can't solve."""


# ---------------------------------------------------------------- parameters

@dataclass(frozen=True)
class Parameters:
    # rectifier core at its ports
    ron_p_ohm: float          # pMOS switch, la to vdc
    ron_n_ohm: float          # nMOS return switch, lb to vss
    input_pf: float           # la to vss with the switches open and lb held
    diode_v: float            # pMOS drain-well diode, knee
    diode_ohm: float          # pMOS drain-well diode, slope above the knee
    sense_ua: float           # comparator input current from la while la sits at vdc
    threshold_mv: tuple       # la - vdc at which the opening starts on a slow fall, codes 0 to 15
    delay_ns: float           # threshold crossing to opening, at the circuit's own fall
    closing_ns: float         # la rising through vdc to closing
    bias_idle_ua: float       # vbias, both sides, switches idle
    bias_charge_pc: float     # vbias, one side, each pulse
    drive_idle_ua: float      # vdrv, both sides, switches idle
    drive_charge_pc: float    # vdrv, one side, each pulse

    # vbias, one side, while its switch conducts
    bias_on_ua: float = 0.0
    # loss across the tank with the switches open, as a conductance
    open_us: float = 0.0
    # comparator input current from la with the switch open, at la - vdc
    # from -100 mV in steps of 50 mV
    open_input_ua: tuple = ()

    # tank, store and load as the transistor benches have them
    vdc_v: float = 1.5
    load_ohm: float = 15e3
    carrier_mhz: float = 13.56
    coil_uh: float = 8.2
    coil_q: float = 30.0
    tuning_pf: float = 16.5

    def __post_init__(self):
        if len(self.threshold_mv) != CODES:
            raise ModelError(f"{len(self.threshold_mv)} thresholds, {CODES} needed")


# Typed in from the tt run of the model bench on the schematic core,
# signoff sim signoff/rectifier.toml model --corner tt --samples 0 -j 1
# --out build/signoff/model_tt, at commit fadb912. The logic bench runs with
# no corner and shares no results with the analog benches.
NOMINAL = Parameters(
    ron_p_ohm       = 41.5109,
    ron_n_ohm       = 9.69472,
    input_pf        = 0.249053,
    diode_v         = 0.580471,
    diode_ohm       = 112.564,
    sense_ua        = 4.05884,
    threshold_mv    = (-27.4539, -23.7837, -19.9646, -15.9299, -11.7406, -7.23209, -2.45875, 2.66934,
                       8.00776, 13.9841, 20.5076, 27.769, 35.9489, 45.1983, 56.1634, 69.5849),
    delay_ns        = 1.27933,
    closing_ns      = 2.86777,
    bias_idle_ua    = 3.30936,
    bias_charge_pc  = 0.130887,
    drive_idle_ua   = 5.92569e-06,
    drive_charge_pc = 0.170138,
    bias_on_ua      = 6.0097,
    open_us         = 0.1033,
    open_input_ua   = (3.70321, 4.80554, 6.94711, 10.2892, 15.1726, 21.613, 29.6829, 38.5312, 47.2435,
                       55.5346, 64.8902),
)


# ---------------------------------------------------------------- turn-off timing

def slope_mv_per_ns(params):
    """Fall of la - vdc near the current zero. The coil has about vdc across
    it, so the switch current falls at vdc / L, seen through the pMOS."""
    return params.ron_p_ohm * params.vdc_v / (params.coil_uh * 1e-6) * 1e-6


def turnoff_error_ns(code, params, offset_mv=0.0, delay_ns=None):
    """Opening minus current zero, positive when late. The offset adds to
    the threshold, so a positive offset opens earlier."""
    delay = params.delay_ns if delay_ns is None else delay_ns
    return delay - (params.threshold_mv[code] + offset_mv) / slope_mv_per_ns(params)


def late(code, params, offset_mv=0.0, delay_ns=None):
    """What an ideal latch answers at that code."""
    return turnoff_error_ns(code, params, offset_mv, delay_ns) > 0.0


def searched_code(params, offset_mv=0.0, delay_ns=None):
    """Successive approximation, most significant bit first, keeping a bit
    when the latch says late."""
    code = 0
    for bit in (8, 4, 2, 1):
        if late(code | bit, params, offset_mv, delay_ns):
            code |= bit
    return code


def zero_code(params, offset_mv=0.0, delay_ns=None):
    """Code at which the opening meets the current zero, interpolated, or
    nan when every code opens on the same side of it."""
    errors = [turnoff_error_ns(code, params, offset_mv, delay_ns) for code in range(CODES)]
    for code in range(CODES - 1):
        if errors[code] > 0.0 >= errors[code + 1]:
            return code + errors[code] / (errors[code] - errors[code + 1])
    return math.nan


def knee_margin_codes(params, offset_mv=0.0, delay_ns=None):
    """Distance of the searched code from the nearer end of the range."""
    code = searched_code(params, offset_mv, delay_ns)
    return min(code, CODES - 1 - code)


# ---------------------------------------------------------------- tank and side A over a half cycle

@dataclass
class HalfCycle:
    end_s: float
    current_a: float
    forward_c: float = 0.0
    reverse_c: float = 0.0
    delivered_c: float = 0.0
    input_j: float = 0.0
    sense_j: float = 0.0
    square_a2s: float = 0.0
    open_j: float = 0.0
    closed_s: float = math.nan
    opened_s: float = math.nan
    zero_s: float = math.nan


class Bridge:
    """The coil, its source and the tank capacitance against side A.

    The coil current i and the tank voltage v = la - lb obey
        L di/dt = e(t) - Rcoil i - v
        C dv/dt = i - ir - Gopen v
    with ir = 0 while the switch is open, (v - vdc) / (Rp + Rn) while it
    conducts and (v - vdc - Vd) / (Rd + Rn) while the drain-well diode does.
    Each state is linear, so every step is exact: the forced response plus
    the decay of the difference to it.
    """

    STEP_NS = 0.05
    SETTLING_HALF_CYCLES = 40

    def __init__(self, params, code, offset_mv, delay_ns, amplitude_v):
        self.params = params
        self.omega = 2 * math.pi * params.carrier_mhz * 1e6
        self.period = 1 / (params.carrier_mhz * 1e6)
        self.coil = params.coil_uh * 1e-6
        self.capacitance = (params.tuning_pf + params.input_pf) * 1e-12
        self.rcoil = self.omega * self.coil / params.coil_q
        self.vdc = params.vdc_v
        self.share_p = params.ron_p_ohm / (params.ron_p_ohm + params.ron_n_ohm)
        self.trip = (params.threshold_mv[code] + offset_mv) * 1e-3
        self.delay = (params.delay_ns if delay_ns is None else delay_ns) * 1e-9
        self.closing = params.closing_ns * 1e-9
        if self.delay < 0 or self.closing < 0:
            raise ModelError("negative delay")
        self.sense = params.sense_ua * 1e-6
        self.open = params.open_us * 1e-6
        table = params.open_input_ua
        self.input_levels = [1e-3 * (OPEN_INPUT_FROM_MV + OPEN_INPUT_STEP_MV * index) for index in range(len(table))]
        self.input_currents = [1e-6 * value for value in table]
        self.amplitude = amplitude_v
        self.step = self.STEP_NS * 1e-9
        self.branches = {
            "open":   (0.0, 0.0, 0.0),
            "switch": (1 / (params.ron_p_ohm + params.ron_n_ohm), self.vdc, self.sense),
            "diode":  (1 / (params.diode_ohm + params.ron_n_ohm), self.vdc + params.diode_v, self.sense),
        }
        self.systems = {state: self._system(*branch) for state, branch in self.branches.items()}

    def _system(self, conductance, source, sense):
        matrix = np.array([[-self.rcoil / self.coil, -1 / self.coil],
                           [1 / self.capacitance, -(conductance + self.open) / self.capacitance]])
        constant = -np.linalg.solve(matrix, [0.0, (conductance * source - sense) / self.capacitance])
        phasor = self.amplitude * np.linalg.solve(1j * self.omega * np.eye(2) - matrix, [1 / self.coil, 0.0])
        return matrix, constant, phasor, expm(matrix * self.step)

    def forced(self, state, time):
        _, constant, phasor, _ = self.systems[state]
        cosine, sine = math.cos(self.omega * time), math.sin(self.omega * time)
        return (constant[0] + phasor[0].imag * cosine + phasor[0].real * sine,
                constant[1] + phasor[1].imag * cosine + phasor[1].real * sine)

    def advance(self, state, time, current, voltage, span):
        matrix, _, _, full = self.systems[state]
        decay = full if span == self.step else expm(matrix * span)
        start = self.forced(state, time)
        end = self.forced(state, time + span)
        di, dv = current - start[0], voltage - start[1]
        return (end[0] + decay[0, 0] * di + decay[0, 1] * dv,
                end[1] + decay[1, 0] * di + decay[1, 1] * dv)

    def open_input(self, voltage):
        """Comparator input current while the switch is open. la sits at
        about v, because xn2 holds lb low while la is high."""
        if not self.input_levels or voltage - self.vdc < self.input_levels[0]:
            return 0.0
        return float(np.interp(voltage - self.vdc, self.input_levels, self.input_currents))

    def rectifier(self, state, voltage):
        """Current into vdc, and the current the comparator input draws."""
        conductance, source, sense = self.branches[state]
        return (voltage - source) * conductance, sense

    def half_cycle(self, current, start):
        """From a rising zero of v at time start, with coil current current,
        to the next falling zero."""
        result = HalfCycle(end_s=math.nan, current_a=math.nan)
        time, voltage, state = start, 0.0, "open"
        closing_at = opening_at = None
        closed = tripped = False
        limit = start + 0.75 * self.period

        while time < limit:
            scheduled = [moment for moment in (closing_at, opening_at) if moment is not None and moment > time]
            span = min([self.step] + [moment - time for moment in scheduled])
            new_current, new_voltage = self.advance(state, time, current, voltage, span)

            # earliest guard crossed inside the step
            guards = self.guards(state, closed, closing_at, tripped, voltage, new_voltage)
            event = None
            if guards:
                share, event = min(guards)
                span *= share
                new_current, new_voltage = self.advance(state, time, current, voltage, span)

            self.accumulate(result, state, voltage, new_voltage, time, span)
            time, current, voltage = time + span, new_current, new_voltage

            if event == "end":
                result.end_s, result.current_a = time, current
                return result
            if event == "crossing":
                closing_at = time + self.closing
            elif event == "diode on":
                state = "diode"
            elif event == "diode off":
                state = "open"
            elif event == "trip":
                tripped = True
                opening_at = time + self.delay

            if closing_at is not None and not closed and time >= closing_at - 1e-18:
                state, closed, result.closed_s = "switch", True, time
                if (voltage - self.vdc) * self.share_p <= self.trip:
                    tripped, opening_at = True, time + self.delay
            if opening_at is not None and state == "switch" and time >= opening_at - 1e-18:
                state, result.opened_s = "open", time
                if voltage > self.branches["diode"][1]:
                    state = "diode"
        raise ModelError(f"no falling zero of the tank voltage within {0.75 * self.period * 1e9:.1f} ns")

    def guards(self, state, closed, closing_at, tripped, old, new):
        """(share of the step, event) for each condition crossed in the step."""
        found = []

        def crossing(before, after, rising):
            if (before < 0.0 <= after) if rising else (before > 0.0 >= after):
                return max(before / (before - after), 1e-9)
            return None

        checks = [("end", old, new, False)]
        if not closed and closing_at is None:
            checks.append(("crossing", old - self.vdc, new - self.vdc, True))
        if state == "open":
            knee = self.branches["diode"][1]
            checks.append(("diode on", old - knee, new - knee, True))
        if state == "diode":
            knee = self.branches["diode"][1]
            checks.append(("diode off", old - knee, new - knee, False))
        if state == "switch" and not tripped:
            checks.append(("trip", (old - self.vdc) * self.share_p - self.trip,
                           (new - self.vdc) * self.share_p - self.trip, False))
        for event, before, after, rising in checks:
            share = crossing(before, after, rising)
            if share is not None:
                found.append((share, event))
        return found

    def accumulate(self, result, state, old, new, time, span):
        """Trapezoid sums over one step, with the zero of a current that
        changes sign split out exactly."""
        first, sense = self.rectifier(state, old)
        last, _ = self.rectifier(state, new)
        result.delivered_c += 0.5 * (first + last) * span
        result.input_j += 0.5 * (old * (first + sense) + new * (last + sense)) * span
        result.sense_j += 0.5 * (old + new) * sense * span
        result.open_j += 0.5 * self.open * (old ** 2 + new ** 2) * span
        if state == "open":
            # small beside the tank current, so its energy is counted but
            # its effect on the waveform is left out
            drawn = 0.5 * (old * self.open_input(old) + new * self.open_input(new)) * span
            result.sense_j += drawn
            result.input_j += drawn
        result.input_j += 0.5 * self.open * (old ** 2 + new ** 2) * span
        if state == "switch":
            result.square_a2s += 0.5 * (first ** 2 + last ** 2) * span
        if first * last < 0:
            share = first / (first - last)
            positive = 0.5 * abs(first if first > 0 else last) * span * (share if first > 0 else 1 - share)
            negative = 0.5 * abs(first if first < 0 else last) * span * (share if first < 0 else 1 - share)
            if state == "switch" and math.isnan(result.zero_s) and first > 0:
                result.zero_s = time + share * span
        else:
            positive = 0.5 * (max(first, 0) + max(last, 0)) * span
            negative = 0.5 * (max(-first, 0) + max(-last, 0)) * span
        result.forward_c += positive
        if state == "switch":
            result.reverse_c += negative

    # ------------------------------------------------------------ steady state

    def periodic(self, guess=None):
        """The half cycle that repeats mirrored: it ends half a period after
        it starts, with the opposite coil current."""
        scale = self.omega * self.capacitance * self.vdc
        if guess is None:
            guess = (scale, self.period / 4)
            for _ in range(self.SETTLING_HALF_CYCLES):
                result = self.half_cycle(*guess)
                guess = (-result.current_a, result.end_s - self.period / 2)

        def residual(unknowns):
            current, start = unknowns[0] * scale, unknowns[1] * self.period
            try:
                result = self.half_cycle(current, start)
            except ModelError:
                return [1.0, 1.0]
            return [2 * (result.end_s - start) / self.period - 1, (result.current_a + current) / scale]

        solution = root(residual, [guess[0] / scale, guess[1] / self.period], method="hybr",
                        options={"xtol": 1e-10})
        if max(abs(value) for value in solution.fun) > 1e-6:
            raise ModelError(f"no periodic half cycle at {self.amplitude:.4g} V: {solution.message}")
        current, start = solution.x[0] * scale, solution.x[1] * self.period
        return self.half_cycle(current, start), (current, start)


# ---------------------------------------------------------------- operating point

@dataclass
class OperatingPoint:
    code: int
    induced_v: float
    pce_pct: float
    reverse_pct: float
    input_uw: float
    output_uw: float
    conduction_uw: float
    switch_square_uw: float
    sense_uw: float
    open_uw: float
    bias_uw: float
    drive_uw: float
    forward_pc: float
    reverse_pc: float
    turnoff_error_ns: float
    simulated_error_ns: float


AMPLITUDE_RANGE_V = (0.05, 0.6)
AMPLITUDE_START_V = 0.22


def supply_current_a(params, conduction_s=0.0):
    """What the rectifier must deliver into vdc: the load, and bias and gate
    drive, which come back out of vdc. Part of the bias flows only while a
    switch conducts."""
    frequency = params.carrier_mhz * 1e6
    per_pulse = params.bias_charge_pc * 1e-12 + params.bias_on_ua * 1e-6 * conduction_s
    bias = params.bias_idle_ua * 1e-6 + 2 * frequency * per_pulse
    drive = params.drive_idle_ua * 1e-6 + 2 * frequency * params.drive_charge_pc * 1e-12
    return params.vdc_v / params.load_ohm, bias, drive


def operating_point(code, params, offset_mv=0.0, delay_ns=None, guess=None):
    """Induced amplitude that holds vdc at its target, and the figures there.
    Both sides run at the same code and offset."""
    frequency = params.carrier_mhz * 1e6
    guesses = dict([guess]) if guess else {}

    def shortfall(amplitude):
        nearest = min(guesses, key=lambda known: abs(known - amplitude), default=None)
        start = None
        if nearest is not None and abs(nearest - amplitude) < 0.2 * amplitude:
            start = guesses[nearest]
        bridge = Bridge(params, code, offset_mv, delay_ns, amplitude)
        result, guesses[amplitude] = bridge.periodic(start)
        shortfall.result = result
        conduction = result.opened_s - result.closed_s if not math.isnan(result.opened_s) else 0.0
        load, bias, drive = supply_current_a(params, conduction)
        shortfall.currents = load, bias, drive
        return 2 * frequency * result.delivered_c - (load + bias + drive)

    # Bracket the amplitude in steps of 5% from the last known one.
    low = high = guess[0] if guess else AMPLITUDE_START_V
    if shortfall(low) > 0:
        while shortfall(low) > 0:
            high, low = low, low / 1.05
            if low < AMPLITUDE_RANGE_V[0]:
                raise ModelError(f"code {code}: {low:.3g} V induced still holds {params.vdc_v} V")
    else:
        while shortfall(high) < 0:
            low, high = high, high * 1.05
            if high > AMPLITUDE_RANGE_V[1]:
                raise ModelError(f"code {code}: {high:.3g} V induced does not hold {params.vdc_v} V")
    amplitude = brentq(shortfall, low, high, xtol=1e-7)
    shortfall(amplitude)
    result = shortfall.result
    load, bias, drive = shortfall.currents

    input_w = 2 * frequency * result.input_j
    sense_w = 2 * frequency * result.sense_j
    open_w = 2 * frequency * result.open_j
    delivered_w = 2 * frequency * result.delivered_c * params.vdc_v
    output_w = load * params.vdc_v
    return OperatingPoint(
        code=code,
        induced_v=amplitude,
        pce_pct=100 * output_w / input_w,
        reverse_pct=100 * result.reverse_c / result.forward_c,
        input_uw=1e6 * input_w,
        output_uw=1e6 * output_w,
        conduction_uw=1e6 * (input_w - delivered_w - sense_w - open_w),
        switch_square_uw=1e6 * 2 * frequency * (params.ron_p_ohm + params.ron_n_ohm) * result.square_a2s,
        sense_uw=1e6 * sense_w,
        open_uw=1e6 * open_w,
        bias_uw=1e6 * bias * params.vdc_v,
        drive_uw=1e6 * drive * params.vdc_v,
        forward_pc=1e12 * result.forward_c,
        reverse_pc=1e12 * result.reverse_c,
        turnoff_error_ns=turnoff_error_ns(code, params, offset_mv, delay_ns),
        simulated_error_ns=1e9 * (result.opened_s - result.zero_s) if not math.isnan(result.zero_s) else math.nan,
    ), (amplitude, guesses[amplitude])


def sweep(params, offset_mv=0.0, delay_ns=None):
    """PCE and reverse charge in percent at every code."""
    points = sweep_points(params, offset_mv, delay_ns)
    return (np.array([point.pce_pct for point in points]),
            np.array([point.reverse_pct for point in points]))


def sweep_points(params, offset_mv=0.0, delay_ns=None, codes=range(CODES)):
    points, guess = [], None
    for code in codes:
        point, guess = operating_point(code, params, offset_mv, delay_ns, guess)
        points.append(point)
    return points
