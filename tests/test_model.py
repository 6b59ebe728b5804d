# ---------------------------------------------------------------------------
# test_model.py  behavioural model and its bench's readers
# ---------------------------------------------------------------------------

import dataclasses
import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

from measure.waves import MeasureError
from model import rect_model
from model.rect_model import NOMINAL, operating_point, searched_code, slope_mv_per_ns, turnoff_error_ns, zero_code

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# The bench script shares its name with the package, so it is loaded by path.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def linear(params, first_mv=-20.0, step_mv=5.0, **changes):
    thresholds = tuple(first_mv + step_mv * code for code in range(16))
    return dataclasses.replace(params, threshold_mv=thresholds, **changes)


# ---------------------------------------------------------------- conduction

def test_ideal_switch_loses_only_its_conduction():
    ideal = dataclasses.replace(NOMINAL, threshold_mv=(0.0,) * 16, delay_ns=0.0, closing_ns=0.0, sense_ua=0.0,
                                bias_idle_ua=0.0, bias_charge_pc=0.0, drive_idle_ua=0.0, drive_charge_pc=0.0,
                                bias_on_ua=0.0, open_us=0.0, open_input_ua=())
    point, _ = operating_point(8, ideal)
    assert point.reverse_pct == pytest.approx(0.0, abs=0.02)
    assert point.conduction_uw == pytest.approx(point.switch_square_uw, rel=5e-3)
    assert point.pce_pct == pytest.approx(100 * point.output_uw / (point.output_uw + point.conduction_uw), rel=1e-3)


def test_late_opening_costs_reverse_charge_and_efficiency():
    early, _ = operating_point(15, NOMINAL)
    late, _ = operating_point(0, NOMINAL)
    assert late.turnoff_error_ns > 0 > early.turnoff_error_ns
    assert late.reverse_pct > 1.0 > early.reverse_pct
    assert late.simulated_error_ns == pytest.approx(late.turnoff_error_ns, abs=0.5)


# ---------------------------------------------------------------- timing

def test_doubled_delay_moves_the_zero_current_code():
    params = linear(NOMINAL, delay_ns=1.5)
    slope = slope_mv_per_ns(params)
    first = zero_code(params)
    second = zero_code(params, delay_ns=3.0)
    assert first == pytest.approx((20.0 + 1.5 * slope) / 5.0, abs=1e-9)
    assert second - first == pytest.approx(1.5 * slope / 5.0, abs=1e-9)
    assert searched_code(params) == int(first)
    assert searched_code(params, delay_ns=3.0) == int(second)


def test_positive_offset_opens_earlier():
    params = linear(NOMINAL, delay_ns=2.0)
    slope = slope_mv_per_ns(params)
    for code in (0, 7, 15):
        shift = turnoff_error_ns(code, params, offset_mv=6.0) - turnoff_error_ns(code, params)
        assert shift == pytest.approx(-6.0 / slope)
    assert searched_code(params, offset_mv=10.0) == searched_code(params) - 2
    assert searched_code(params, offset_mv=-10.0) == searched_code(params) + 2


def test_offset_moves_the_simulated_reverse_charge():
    params = linear(NOMINAL, delay_ns=3.0)
    code = searched_code(params)
    low, _ = operating_point(code, params, offset_mv=8.0)
    high, _ = operating_point(code, params, offset_mv=-8.0)
    assert high.reverse_pct > low.reverse_pct


def test_search_ends_on_a_rail_when_no_code_reads_late():
    params = linear(NOMINAL, first_mv=60.0, delay_ns=0.0)
    assert searched_code(params) == 0
    assert rect_model.knee_margin_codes(params) == 0
    params = linear(NOMINAL, first_mv=-200.0, delay_ns=3.0)
    assert searched_code(params) == 15


def test_sixteen_thresholds_are_needed():
    with pytest.raises(rect_model.ModelError):
        dataclasses.replace(NOMINAL, threshold_mv=(0.0,) * 15)


# ---------------------------------------------------------------- bench output

def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_sweep(tmp_path / "pmos.dat", ["la"])


def test_garbled_sweep_table_fails(tmp_path):
    path = tmp_path / "pmos.dat"
    path.write_text((CASES / "garbled.dat").read_text().replace("time", "v-sweep", 1))
    with pytest.raises(MeasureError):
        bench.read_sweep(path, ["vdc"])
    path.write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasureError, match="no sweep header"):
        bench.read_sweep(path, ["vdc"])


def test_missing_capacitance_points_fail():
    output = "\n".join(f"capacitance_pf = {0.25:.3f}" for _ in range(13))
    with pytest.raises(MeasureError):
        bench.input_capacitance_pf(output)
    with pytest.raises(MeasureError):
        bench.input_capacitance_pf(output + "\ncapacitance_pf = nan")
    assert bench.input_capacitance_pf(output + "\ncapacitance_pf = 0.25") == pytest.approx(0.25)


def test_truncated_pulse_record_fails(tmp_path):
    _, blocks, _ = bench.schedule([8])
    (tmp_path / "pulses.dat").write_text((CASES / "truncated.dat").read_text())
    with pytest.raises(MeasureError):
        bench.pulses_figures(tmp_path, blocks)


def test_bench_without_its_run_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "bench/model.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "model failed" in result.stderr
