# ---------------------------------------------------------------------------
# test_top.py  known-answer tests of the whole-circuit figures
# ---------------------------------------------------------------------------

import pytest

from measure import top
from measure.waves import MeasureError
from synthetic import top_table


def test_top_figures_of_a_clean_record(tmp_path):
    top_table(tmp_path / "top.dat")
    figures, faults = top.measure(tmp_path / "top.dat")
    assert faults == []
    assert figures["ok"] == 1
    assert figures["pce_pct"] == pytest.approx(75.0, rel=2e-3)
    assert figures["bias_uw"] == pytest.approx(15.0, rel=1e-3)
    assert figures["vdrv_uw"] == pytest.approx(7.5, rel=1e-3)
    assert figures["ready_us"] == pytest.approx(12.0, abs=0.01)
    assert figures["por_release_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["code_a"] == 10 and figures["code_b"] == 6
    assert figures["reverse_pct"] == pytest.approx(0.0, abs=1e-6)


def test_top_reset_after_release_is_a_fault(tmp_path):
    top_table(tmp_path / "top.dat", reset_at_us=14.0)
    figures, faults = top.measure(tmp_path / "top.dat")
    assert figures["ok"] == 0
    assert figures["por_release_us"] == pytest.approx(3.0, abs=0.01)
    assert any("asserted again" in fault for fault in faults)


def test_top_pce_follows_the_input_power(tmp_path):
    top_table(tmp_path / "top.dat", pce_percent=62.0)
    figures, _ = top.measure(tmp_path / "top.dat")
    assert figures["pce_pct"] == pytest.approx(62.0, rel=2e-3)


def test_top_reverse_charge_at_searched_codes(tmp_path):
    top_table(tmp_path / "top.dat", reverse_pc=0.2)
    figures, _ = top.measure(tmp_path / "top.dat")
    forward = (115e-6 * (1 / 13.56e6) / 2) * 1e12 + 0.2
    assert figures["reverse_pct"] == pytest.approx(100 * 0.2 / forward, rel=1e-2)


@pytest.mark.parametrize("reverse_pc", [(0.1, 0.4), (0.4, 0.1)])
def test_top_reverse_charge_takes_the_worse_side(tmp_path, reverse_pc):
    top_table(tmp_path / "top.dat", reverse_pc=reverse_pc)
    figures, _ = top.measure(tmp_path / "top.dat")
    forward = (115e-6 * (1 / 13.56e6) / 2) * 1e12 + 0.4
    assert figures["reverse_pct"] == pytest.approx(100 * 0.4 / forward, rel=1e-2)


def test_top_refuses_a_second_closing_in_a_cycle(tmp_path):
    top_table(tmp_path / "top.dat", double_pulse_at_us=14.0)
    figures, faults = top.measure(tmp_path / "top.dat")
    assert figures["ok"] == 0
    assert any("exactly once" in fault for fault in faults)


def test_top_without_calibration_end_is_not_ok(tmp_path):
    top_table(tmp_path / "top.dat", done_us=30.0)
    figures, faults = top.measure(tmp_path / "top.dat")
    assert figures["ok"] == 0
    assert faults == ["calibration never ended"]


def test_top_main_fails_on_a_cut_line(tmp_path):
    top_table(tmp_path / "top.dat")
    text = (tmp_path / "top.dat").read_text()
    (tmp_path / "top.dat").write_text(text[: len(text) // 2])
    assert top.main(["top", str(tmp_path)]) == 1


def test_top_refuses_a_missing_vector(tmp_path):
    top_table(tmp_path / "top.dat")
    lines = (tmp_path / "top.dat").read_text().splitlines()
    lines[0] = lines[0].replace("iout", "iother")
    (tmp_path / "top.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        top.measure(tmp_path / "top.dat")


def test_top_records_each_decision(tmp_path):
    top_table(tmp_path / "top.dat")
    figures, faults = top.measure(tmp_path / "top.dat")
    assert faults == []
    sides = [figures[f"decision{number}_side_b"] for number in range(1, 9)]
    answers = [figures[f"decision{number}_late"] for number in range(1, 9)]
    assert sides == [0, 0, 0, 0, 1, 1, 1, 1]
    assert answers == [1, 0, 1, 0, 1, 0, 1, 0]
    assert figures["decision1_code"] == 8 and figures["decision3_code"] == 12
    assert figures["decision6_code"] == 6
    assert figures["decision1_vdc_v"] == pytest.approx(1.5)
    assert figures["decision_vdc_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_top_vdc_sag_at_the_decisions(tmp_path):
    top_table(tmp_path / "top.dat", sag_v=0.045)
    figures, _ = top.measure(tmp_path / "top.dat")
    assert figures["decision_vdc_error_pct"] == pytest.approx(3.0, rel=1e-3)


def test_top_searched_code_at_the_rail_is_a_fault(tmp_path):
    top_table(tmp_path / "top.dat", final_code_a=15)
    figures, faults = top.measure(tmp_path / "top.dat")
    assert figures["ok"] == 0
    assert any("searched code a is 15" in fault for fault in faults)
