# ---------------------------------------------------------------------------
# test_recovery.py  known-answer tests of the reset recovery figures
# ---------------------------------------------------------------------------

import numpy as np

from measure import recovery
from synthetic import write_table


def record(path, cleared=True):
    time = np.linspace(0, 40e-6, 40001)
    dip = (time > 20e-6) & (time < 23e-6)
    vdc = np.where(dip, 0.9, 1.5)
    por_n = np.where((time > 3e-6) & ~((time > 21e-6) & (time < 26e-6)), vdc, 0.0)
    done = (time > 12e-6) & (time < 21e-6) | (time > 35e-6) if cleared else time > 12e-6
    vectors = {"time": time, "field": np.where(dip, 0.0, 1.0), "vdc": vdc, "por_n": por_n,
               "cal_done": np.where(done, vdc, 0.0)}
    for side, first, second in (("a", 7, 6), ("b", 8, 9)):
        code = np.where(time < 22e-6, first, second)
        for bit in range(4):
            vectors[f"code_{side}{bit}"] = vdc * ((code >> bit) & 1)
    write_table(path, vectors)


def test_recovery_after_a_dip(tmp_path):
    record(tmp_path / "top.dat")
    figures = recovery.measure(tmp_path / "top.dat", 20e-6)
    assert figures["reset_asserted"] == 1 and figures["recovered"] == 1
    assert abs(figures["reset_us"] - 21.0) < 0.01
    assert abs(figures["second_release_us"] - 26.0) < 0.01
    assert abs(figures["second_ready_us"] - 35.0) < 0.01
    assert (figures["code_first_a"], figures["code_first_b"]) == (7, 8)
    assert (figures["code_second_a"], figures["code_second_b"]) == (6, 9)


def test_calibration_kept_through_a_reset_is_no_recovery(tmp_path):
    record(tmp_path / "top.dat", cleared=False)
    figures = recovery.measure(tmp_path / "top.dat", 20e-6)
    assert figures["reset_asserted"] == 1 and figures["recovered"] == 0
