# ---------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import charge, cycles, pce, results, sweep, waves
from measure.waves import MeasureError
from synthetic import CARRIER_HZ, PERIOD, switch_current, sweep_table, write_table

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# ---------------------------------------------------------------- reader

def test_reader_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    write_table(tmp_path / "a.dat", {"time": time, "v(vdc)": 1.5 + 0 * time, "i(vsense)": time})
    vectors = waves.read_wrdata(tmp_path / "a.dat", required=["vdc", "i(vsense)"])
    assert vectors["vdc"][7] == pytest.approx(1.5)
    assert vectors["i(vsense)"][-1] == pytest.approx(1e-6)


@pytest.mark.parametrize("name", ["garbled.dat", "truncated.dat", "no_header.dat", "backwards.dat"])
def test_reader_refuses_bad_tables(name):
    with pytest.raises(MeasureError):
        waves.read_wrdata(CASES / name, minimum_rows=3)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_wrdata(tmp_path / "absent.dat")


def test_reader_refuses_missing_vector(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    write_table(tmp_path / "a.dat", {"time": time, "v(vdc)": time})
    with pytest.raises(MeasureError):
        waves.read_wrdata(tmp_path / "a.dat", required=["vdc", "i(vsense)"])


# ---------------------------------------------------------------- cycles

def test_crossings_are_interpolated():
    time = np.linspace(0, 10e-9, 11)
    edges = cycles.crossings(time, time - 3.5e-9, 0.0, "rising")
    assert edges == pytest.approx([3.5e-9])
    assert len(cycles.crossings(time, time - 3.5e-9, 0.0, "falling")) == 0


def test_cycle_edges_find_the_carrier():
    time = np.linspace(0, 10 * PERIOD, 4001)
    edges = cycles.cycle_edges(time, np.sin(2 * np.pi * CARRIER_HZ * time - 0.3), CARRIER_HZ)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, PERIOD), rel=1e-4)


def test_cycle_edges_refuse_a_glitch():
    time = np.linspace(0, 10 * PERIOD, 4001)
    signal = np.sin(2 * np.pi * CARRIER_HZ * time - 0.3)
    signal[920:923] = -1
    with pytest.raises(MeasureError):
        cycles.cycle_edges(time, signal, CARRIER_HZ)


# ---------------------------------------------------------------- charge

def test_split_charge_of_a_straddling_ramp():
    time = np.array([0.0, 1.0, 3.0])
    current = np.array([2.0, 2.0, -2.0])
    forward, reverse = charge.split_charge(time, current, 0.0, 3.0)
    assert forward == pytest.approx(3.0)
    assert reverse == pytest.approx(1.0)


def test_half_cycle_charges_keep_sides_and_signs():
    time = np.linspace(0, 3 * PERIOD, 3 * 2000 + 1)
    differential = np.sin(2 * np.pi * CARRIER_HZ * time + 1e-3)
    current = sum(switch_current(time, cycle * PERIOD, (3.7, 3.0), (0.2, 0.6)) for cycle in range(3))
    edges = cycles.cycle_edges(time, differential, CARRIER_HZ)
    forward, reverse = charge.half_cycle_charges(time, current, differential, edges)
    assert forward.mean(axis=0) * 1e12 == pytest.approx([3.7, 3.0], rel=1e-3)
    assert reverse.mean(axis=0) * 1e12 == pytest.approx([0.2, 0.6], rel=1e-3)
    percent = charge.reverse_percent(forward, reverse)
    assert percent == pytest.approx([100 * 0.2 / 3.7, 20.0], rel=1e-3)


# ---------------------------------------------------------------- power

def test_input_power_of_sine_in_phase_and_quadrature():
    time = np.linspace(0, 4 * PERIOD, 8001)
    voltage = 1.6 * np.sin(2 * np.pi * CARRIER_HZ * time)
    current = 1e-3 * np.sin(2 * np.pi * CARRIER_HZ * time)
    assert pce.input_power(time, voltage, current, 0, 4 * PERIOD) == pytest.approx(0.8e-3, rel=1e-4)
    quadrature = 1e-3 * np.cos(2 * np.pi * CARRIER_HZ * time)
    assert abs(pce.input_power(time, voltage, quadrature, 0, 4 * PERIOD)) < 1e-8


def test_output_power_counts_the_store():
    time = np.linspace(0, 1e-6, 1001)
    vdc = 1.5 + 0.1 * time / 1e-6
    load = vdc / 15e3
    stored = 0.5 * 100e-12 * (1.6 ** 2 - 1.5 ** 2) / 1e-6
    resistive = np.mean(vdc * load)
    assert pce.output_power(time, vdc, load, 0, 1e-6, 100e-12) == pytest.approx(resistive + stored, rel=1e-3)


def test_efficiency_refuses_no_input():
    with pytest.raises(MeasureError):
        pce.efficiency_percent(1e-4, 0.0)
    assert pce.efficiency_percent(150e-6, 200e-6) == pytest.approx(75.0)


# ---------------------------------------------------------------- sweep

def reverse_a(code):
    return 0.05 * abs(code - 10) + 0.02


def reverse_b(code):
    return 0.1 * abs(code - 5) + 0.01


def test_sweep_finds_each_side_at_its_best_code(tmp_path):
    sweep_table(tmp_path / "sweep.dat", reverse_a, reverse_b)
    figures = sweep.measure(tmp_path / "sweep.dat")
    assert figures["best_code_a"] == 10
    assert figures["best_code_b"] == 5
    assert figures["reverse_best_a_pct"] == pytest.approx(100 * 0.02 / 3.7, rel=1e-2)
    assert figures["reverse_untrimmed_b_pct"] == pytest.approx(100 * 0.31 / 3.7, rel=1e-2)
    assert figures["reverse_best_pct"] == pytest.approx(100 * 0.02 / 3.7, rel=1e-2)
    assert figures["reverse_untrimmed_pct"] == pytest.approx(100 * 0.31 / 3.7, rel=1e-2)


def test_sweep_worst_side_in_both_orders(tmp_path):
    sweep_table(tmp_path / "sweep.dat", reverse_b, reverse_a)
    figures = sweep.measure(tmp_path / "sweep.dat")
    assert figures["best_code_a"] == 5
    assert figures["reverse_best_pct"] == pytest.approx(100 * 0.02 / 3.7, rel=1e-2)
    assert figures["reverse_untrimmed_pct"] == pytest.approx(100 * 0.31 / 3.7, rel=1e-2)


def test_sweep_refuses_a_missing_code(tmp_path):
    sweep_table(tmp_path / "sweep.dat", reverse_a, reverse_b)
    lines = (tmp_path / "sweep.dat").read_text().splitlines()
    (tmp_path / "cut.dat").write_text("\n".join(lines[: len(lines) * 15 // 16 - 500]) + "\n")
    with pytest.raises(MeasureError):
        sweep.measure(tmp_path / "cut.dat")


def knee_six(code):
    return max(0.0, 0.1 * (6 - code))


def test_sweep_leaves_out_the_gate_displacement(tmp_path):
    sweep_table(tmp_path / "sweep.dat", knee_six, reverse_b, displacement_pc=0.05)
    figures = sweep.measure(tmp_path / "sweep.dat")
    assert figures["reverse_a5_pct"] == pytest.approx(100 * 0.1 / 3.7, rel=1e-2)
    assert figures["reverse_a9_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["knee_code_a"] == 6
    assert figures["knee_margin_a"] == 6


def test_sweep_knee_near_a_rail(tmp_path):
    sweep_table(tmp_path / "sweep.dat", lambda code: max(0.0, 0.1 * (14 - code)), knee_six)
    figures = sweep.measure(tmp_path / "sweep.dat")
    assert figures["knee_code_a"] == 14 and figures["knee_margin_a"] == 1
    assert figures["knee_code_b"] == 6 and figures["knee_margin_b"] == 6
    assert figures["knee_margin"] == 1


def test_sweep_without_a_knee():
    assert sweep.knee_code({code: 3.0 for code in range(16)}) == 16
    assert sweep.rail_distance(16) == -1
    assert sweep.rail_distance(0) == 0 and sweep.rail_distance(15) == 0


def test_sweep_efficiency_and_peak(tmp_path):
    sweep_table(tmp_path / "sweep.dat", reverse_a, reverse_b)
    figures = sweep.measure(tmp_path / "sweep.dat")
    charge_pc = 2 * 3.7 - reverse_a(10) - reverse_b(10)
    power_out = 1.5 * (charge_pc * 1e-12 / PERIOD - 15e-6)
    power_in = 0.5 * 1.6 * 0.25e-3
    assert figures["pce10_pct"] == pytest.approx(100 * power_out / power_in, rel=2e-3)
    assert figures["ac_peak_v"] == pytest.approx(1.6, abs=1e-3)


def test_sweep_turn_off_at_the_ports(tmp_path):
    # ac falls through vdc 24.36 ns into each half cycle and the gate passes
    # vdc/2 at 27.0 ns, when the switch current has ended
    sweep_table(tmp_path / "sweep.dat", lambda code: 0.0, lambda code: 0.0)
    figures = sweep.measure(tmp_path / "sweep.dat")
    for side in "ab":
        assert figures[f"turnoff_delay_{side}_ns"] == pytest.approx(2.644, abs=0.01)
        assert figures[f"turnoff_current_{side}_ua"] == pytest.approx(0.0, abs=1e-3)
        assert figures[f"turnoff_delay_{side}15_ns"] == pytest.approx(2.644, abs=0.01)
        assert figures[f"zero_delay_code_{side}"] == -1.0


def test_zero_code_is_interpolated():
    assert sweep.zero_code({code: 40.0 - 10.0 * code for code in range(16)}) == pytest.approx(4.0)
    assert sweep.zero_code({code: 5.5 - code for code in range(16)}) == pytest.approx(5.5)
    assert sweep.zero_code({code: 1.0 + code for code in range(16)}) == -1.0


def test_sweep_main_fails_on_garbled_record(tmp_path):
    (tmp_path / "sweep.dat").write_text((CASES / "garbled.dat").read_text())
    assert sweep.main(["sweep", str(tmp_path)]) == 1


# ---------------------------------------------------------------- worst corner

@pytest.mark.parametrize("values", [[(3.0, "tt"), (4.5, "ss_cold")], [(4.5, "ss_cold"), (3.0, "tt")]])
def test_worst_of_a_maximum_in_both_orders(values):
    assert results.worst(values, maximum=5) == (4.5, "ss_cold")


@pytest.mark.parametrize("values", [[(72.0, "tt"), (61.0, "ff_hot")], [(61.0, "ff_hot"), (72.0, "tt")]])
def test_worst_of_a_minimum_in_both_orders(values):
    assert results.worst(values, minimum=60) == (61.0, "ff_hot")


@pytest.mark.parametrize("values", [[(1.15, "ss_cold"), (1.3, "tt")], [(1.3, "tt"), (1.15, "ss_cold")]])
def test_worst_of_a_window_in_both_orders(values):
    assert results.worst(values, minimum=1.1, maximum=1.4) == (1.15, "ss_cold")


def test_values_table_refuses_garbled_csv():
    with pytest.raises(MeasureError):
        results.read_values(CASES / "values_garbled.csv")


def test_values_table_refuses_truncated_csv():
    with pytest.raises(MeasureError):
        results.read_values(CASES / "values_truncated.csv")


def test_results_table_picks_worst_and_marks_unmet(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "pce,tt,72.1,%,configured\npce,ss_cold,58.0,%,configured\npce,ff_hot,66.0,%,configured\n"
        "clamp_voltage,tt,1.90,V,configured\nclamp_voltage,ss_cold,1.93,V,configured\n")
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "pce"\nfigure = "top.pce_pct"\nmin = 60\nunit = "%"\n'
        '[[spec]]\nname = "clamp_voltage"\nfigure = "clamp.vdc_2ma_v"\nmax = 1.95\nunit = "V"\n'
        '[[spec]]\nname = "startup"\nfigure = "top.ready_us"\nmax = 25\nunit = "us"\n')
    text = results.table(tmp_path / "values.csv", [tmp_path / "limits.toml"], "a test run")
    assert "| pce | >= 60 % | 58 % | ss_cold | configured | unmet |" in text
    assert "| clamp_voltage | <= 1.95 V | 1.93 V | ss_cold | configured | met |" in text
    assert "| startup | <= 25 us | not measured |" in text
    assert text.endswith("Figures from a test run.")


def test_readme_tables_are_kept_apart(tmp_path):
    from measure import readme
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npce,tt,70.5,%,extracted\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "pce"\nfigure = "core.pce_pct"\nmin = 60\nunit = "%"\n')
    page = tmp_path / "README.md"
    begin, end = readme.markers("")
    core_begin, core_end = readme.markers("core")
    page.write_text(f"{begin}\nold\n{end}\n{core_begin}\nold core\n{core_end}\n")
    assert readme.main(["readme", "--label", "core", str(page), str(values), "run X", str(limits)]) == 0
    text = page.read_text()
    assert "old\n" in text and "old core" not in text
    assert "| pce | >= 60 % | 70.5 % | tt | extracted | met |" in text


def test_values_table_keeps_an_extracted_row_open_on_the_schematic(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "pce,tt,81.2,%,schematic\npce,ff_hot,78.0,%,schematic\n"
                      "bias,tt,14.2,uW,schematic\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "pce"\nmin = 60\nunit = "%"\nabout = "PCE, extracted core"\n'
                      '[[spec]]\nname = "bias"\nmax = 24\nunit = "uW"\nabout = "bias, transistors"\n')
    lines = results.table(values, [limits], "a run").splitlines()
    assert lines[2] == "| pce | >= 60 % | 78 % | ff_hot | schematic | met on the schematic, extracted open |"
    assert lines[3] == "| bias | <= 24 uW | 14.2 uW | tt | schematic | met |"
