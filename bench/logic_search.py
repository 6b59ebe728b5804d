# ---------------------------------------------------------------------------
# logic_search.py  cocotb search test of rect_cal against the model
# ---------------------------------------------------------------------------

import json
import os
import random
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.rect_model import NOMINAL, late, searched_code

CLOCK_PS       = 147492
CARRIER_PS     = 73746
LATCH_DELAY_PS = 1500
CARRIER_PPM    = 3000

SYNC_CLKS       = 2
SETTLE_CLKS     = 32
STEP_CLKS       = 5
STEPS           = 8
CODE_RESET      = 0b1000
FIRST_STEP_EDGE = SYNC_CLKS + SETTLE_CLKS + 1
DONE_EDGE       = FIRST_STEP_EDGE + STEP_CLKS * STEPS - 1
WATCH_CLKS      = 40

SEEDS          = (1, 7, 1234)
RANDOM_CASES   = 6
DELAY_RANGE_NS = (2.6, 4.0)
SCAN_MV        = 300
SCAN_STEP_MV   = 0.5

# Release and assertion of rst_n are kept 5 ns from a rising clock edge,
# because in zero-delay simulation an edge at the same instant would add or
# drop a synchroniser clock at random.
EDGE_GUARD_PS = 5000


@dataclass
class Side:
    offset_mv: float
    delay_ns: float | None

    def late(self, code):
        return bool(late(code, NOMINAL, offset_mv=self.offset_mv, delay_ns=self.delay_ns))

    def searched(self):
        return int(searched_code(NOMINAL, offset_mv=self.offset_mv, delay_ns=self.delay_ns))

    def text(self):
        delay = "model delay" if self.delay_ns is None else f"{self.delay_ns:.3f} ns"
        return f"{self.offset_mv:+.2f} mV, {delay}"


@dataclass
class Case:
    name: str
    side_a: Side
    side_b: Side
    seed: int
    reset_in_step: int | None = None


class Checks:
    def __init__(self):
        self.count = 0
        self.failures = []

    def expect(self, case, passed, text):
        self.count += 1
        if not passed:
            self.failures.append(f"{case.name}: {text}")


# ---------------------------------------------------------------- cases

def trim_span():
    # Offsets just outside the band in which the answer moves from code 0
    # to code 15 at the model's own delay, or None where a rail is not reached.
    count = int(2 * SCAN_MV / SCAN_STEP_MV) + 1
    offsets = [-SCAN_MV + index * SCAN_STEP_MV for index in range(count)]
    codes = [Side(offset, None).searched() for offset in offsets]
    inside = [index for index, code in enumerate(codes) if 0 < code < 15]
    if not inside:
        return None, None
    ends = {}
    for index in (inside[0] - 1, inside[-1] + 1):
        if 0 <= index < count and codes[index] in (0, 15):
            ends[codes[index]] = offsets[index]
    return ends.get(0), ends.get(15)


def build_cases(checks):
    cases = []
    bottom, top = trim_span()
    probe = Case("case list", Side(0.0, None), Side(0.0, None), 0)
    checks.expect(probe, bottom is not None, f"no offset within {SCAN_MV} mV gives code 0")
    checks.expect(probe, top is not None, f"no offset within {SCAN_MV} mV gives code 15")
    if bottom is None or top is None:
        return cases

    # extremes, one side at each rail
    cases.append(Case("rails_a0_b15", Side(bottom, None), Side(top, None), 0))
    cases.append(Case("rails_a15_b0", Side(top, None), Side(bottom, None), 1,
                      reset_in_step=5))

    # random spread over the span of the trim
    low, high = sorted((bottom, top))
    margin = 0.1 * (high - low)
    for seed in SEEDS:
        generator = random.Random(seed)
        for index in range(RANDOM_CASES):
            sides = []
            for _ in range(2):
                offset = generator.uniform(low - margin, high + margin)
                delay = generator.uniform(*DELAY_RANGE_NS) if generator.random() < 0.75 else None
                sides.append(Side(round(offset, 3), None if delay is None else round(delay, 4)))
            reset_step = generator.randrange(STEPS) if index == RANDOM_CASES - 1 else None
            cases.append(Case(f"seed{seed}_{index}", sides[0], sides[1], seed * 100 + index,
                              reset_in_step=reset_step))

    answers = [(case.side_a.searched(), case.side_b.searched()) for case in cases]
    flat = [code for pair in answers for code in pair]
    checks.expect(probe, 0 in flat, "no case whose answer is code 0")
    checks.expect(probe, 15 in flat, "no case whose answer is code 15")
    checks.expect(probe, any(a != b for a, b in answers), "no case with different answers for A and B")
    return cases


# ---------------------------------------------------------------- stimulus

def read(signal):
    text = str(signal.value).lower()
    if "x" in text or "z" in text:
        return None
    return int(text, 2)


def sample(dut):
    return {
        "code_a": read(dut.code_a),
        "code_b": read(dut.code_b),
        "sel_b": read(dut.sel_b),
        "latch_en": read(dut.latch_en),
        "cal_done": read(dut.cal_done),
    }


RESET_STATE = {"code_a": CODE_RESET, "code_b": CODE_RESET, "sel_b": 0, "latch_en": 0, "cal_done": 0}


async def latch(dut, case, period_ps, phase_ps):
    # The latch fires once a carrier cycle while latch_en is high and holds
    # its answer otherwise.
    await Timer(phase_ps, unit="ps")
    while True:
        if read(dut.latch_en) == 1:
            side_b = read(dut.sel_b)
            code = read(dut.code_b if side_b else dut.code_a)
            side = case.side_b if side_b else case.side_a
            answer = side.late(code) if code is not None and side_b is not None else 0
            await Timer(LATCH_DELAY_PS, unit="ps")
            dut.late.value = int(answer)
            await Timer(period_ps - LATCH_DELAY_PS, unit="ps")
        else:
            await Timer(period_ps, unit="ps")


async def watch_gated_clock(dut, edges):
    while True:
        await RisingEdge(dut.gated_clk)
        edges.append(get_sim_time(unit="ps"))


async def release_reset(dut, generator):
    await FallingEdge(dut.clk)
    await Timer(generator.randint(EDGE_GUARD_PS, CLOCK_PS // 2 - EDGE_GUARD_PS), unit="ps")
    dut.rst_n.value = 1


async def record(dut, clocks, clock_times):
    trace = {0: sample(dut)}
    for index in range(1, clocks + 1):
        await RisingEdge(dut.clk)
        clock_times.append(get_sim_time(unit="ps"))
        await FallingEdge(dut.clk)
        trace[index] = sample(dut)
    return trace


# ---------------------------------------------------------------- checks

def step_bit(step):
    return CODE_RESET >> (step % 4)


def check_search(case, trace, gated_edges, clock_times, checks):
    last = DONE_EDGE + WATCH_CLKS
    steps_at = [FIRST_STEP_EDGE + STEP_CLKS * step for step in range(STEPS)]

    unknown = [index for index in range(last + 1) if None in trace[index].values()]
    checks.expect(case, not unknown, f"unknown outputs at clocks {unknown[:8]}")
    if unknown:
        return

    # settling wait
    early = [index for index in range(FIRST_STEP_EDGE) if trace[index] != RESET_STATE]
    checks.expect(case, not early, f"outputs left the reset state at clocks {early[:8]} of the wait")
    enabled = [index for index in range(last + 1) if trace[index]["latch_en"]]
    first = enabled[0] if enabled else None
    checks.expect(case, first == FIRST_STEP_EDGE + 1,
                  f"first latch_en in clock {first}, expected {FIRST_STEP_EDGE + 1}")

    # latch_en only in the second clock of each step
    wanted = [edge + 1 for edge in steps_at]
    checks.expect(case, enabled == wanted, f"latch_en high in clocks {enabled}, expected {wanted}")

    # each step
    expected = {"code_a": CODE_RESET, "code_b": CODE_RESET}
    for step, edge in enumerate(steps_at):
        side_b = step >= 4
        name, other = ("code_b", "code_a") if side_b else ("code_a", "code_b")
        side = case.side_b if side_b else case.side_a
        before = trace[edge - 1][name]
        trial = before | step_bit(step)
        window = [trace[index] for index in range(edge, edge + STEP_CLKS - 1)]

        codes = [(state[name], state[other]) for state in window]
        checks.expect(case, all(code == (trial, expected[other]) for code in codes),
                      f"step {step}: {name}, {other} {codes} while trying {trial:04b} "
                      f"against {expected[other]:04b}")
        checks.expect(case, all(state["sel_b"] == int(side_b) for state in window),
                      f"step {step}: sel_b {[state['sel_b'] for state in window]}, "
                      f"expected {int(side_b)}")
        answer = side.late(trial)
        decided = trial if answer else trial & ~step_bit(step)
        result = trace[edge + STEP_CLKS - 1][name]
        checks.expect(case, result == decided,
                      f"step {step}: {name} {result:04b} after trial {trial:04b} read "
                      f"{'late' if answer else 'early'}, expected {decided:04b}")
        expected[name] = result

    # final codes
    done = trace[DONE_EDGE]
    for name, side in (("code_a", case.side_a), ("code_b", case.side_b)):
        want = side.searched()
        checks.expect(case, done[name] == want,
                      f"{name} ended on {done[name]}, searched code {want} ({side.text()})")

    # cal_done and held state
    done_flags = [trace[index]["cal_done"] for index in range(last + 1)]
    rise = done_flags.index(1) if 1 in done_flags else None
    checks.expect(case, rise == DONE_EDGE and all(done_flags[DONE_EDGE:]),
                  f"cal_done rose in clock {rise}, expected {DONE_EDGE} and held")
    changed = [index for index in range(DONE_EDGE, last + 1) if trace[index] != done]
    checks.expect(case, not changed and done["latch_en"] == 0,
                  f"outputs moved after cal_done in clocks {changed[:8]}")

    # gated clock runs through the search and stops with cal_done
    edge_clocks = sorted({sum(1 for time in clock_times if time <= edge) for edge in gated_edges})
    expected_clocks = list(range(1, DONE_EDGE + 1))
    checks.expect(case, edge_clocks == expected_clocks,
                  f"gated clock edges in clocks {edge_clocks[:3]}..{edge_clocks[-3:]} "
                  f"({len(edge_clocks)}), expected 1..{DONE_EDGE}")


# ---------------------------------------------------------------- test

async def run_case(dut, case, checks):
    generator = random.Random(case.seed)
    period = CARRIER_PS + round(CARRIER_PS * generator.uniform(-CARRIER_PPM, CARRIER_PPM) * 1e-6)
    carrier = cocotb.start_soon(latch(dut, case, period, generator.randrange(period)))

    # reset
    await FallingEdge(dut.clk)
    await Timer(generator.randint(EDGE_GUARD_PS, CLOCK_PS // 2 - EDGE_GUARD_PS), unit="ps")
    dut.rst_n.value = 0
    await Timer(generator.randint(2, 4) * CLOCK_PS, unit="ps")
    state = sample(dut)
    checks.expect(case, state == RESET_STATE, f"reset state {state}")

    # reset in the middle of a search
    if case.reset_in_step is not None:
        await release_reset(dut, generator)
        clocks = FIRST_STEP_EDGE + STEP_CLKS * case.reset_in_step + generator.randrange(STEP_CLKS)
        for _ in range(clocks):
            await RisingEdge(dut.clk)
        before = sample(dut)
        await Timer(generator.randint(EDGE_GUARD_PS, CLOCK_PS - EDGE_GUARD_PS), unit="ps")
        dut.rst_n.value = 0
        await Timer(1000, unit="ps")
        state = sample(dut)
        checks.expect(case, state == RESET_STATE,
                      f"reset in step {case.reset_in_step} (outputs {before}) gave {state}")
        await Timer(generator.randint(1, 3) * CLOCK_PS, unit="ps")

    # full search
    gated_edges = []
    clock_times = []
    await release_reset(dut, generator)
    watcher = cocotb.start_soon(watch_gated_clock(dut, gated_edges))
    trace = await record(dut, DONE_EDGE + WATCH_CLKS, clock_times)
    watcher.cancel()
    carrier.cancel()
    check_search(case, trace, gated_edges, clock_times, checks)
    return trace


@cocotb.test()
async def search_against_model(dut):
    checks = Checks()
    cases = build_cases(checks)

    dut.late.value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, CLOCK_PS, unit="ps").start(start_high=False))

    summary = []
    for case in cases:
        trace = await run_case(dut, case, checks)
        summary.append({
            "case": case.name,
            "side_a": case.side_a.text(),
            "side_b": case.side_b.text(),
            "searched": [case.side_a.searched(), case.side_b.searched()],
            "ended": [trace[DONE_EDGE]["code_a"], trace[DONE_EDGE]["code_b"]],
            "reset_in_step": case.reset_in_step,
        })

    result = {"checks": checks.count, "failures": checks.failures, "cases": summary}
    with open(os.environ["LOGIC_RESULT"], "w") as stream:
        json.dump(result, stream, indent=1)
