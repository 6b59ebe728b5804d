# ---------------------------------------------------------------------------
# test_search.py  known-answer tests of the search figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure.search import fitted_peak, worst_side
from measure.waves import MeasureError

CODES = list(range(16))


def test_fitted_peak_finds_a_known_vertex():
    values = [80.0 - 0.05 * (code - 6.3) ** 2 for code in CODES]
    assert fitted_peak(CODES, values) == pytest.approx(6.3, abs=1e-9)


def test_fitted_peak_at_the_rail_stays_in_range():
    values = [80.0 - 0.05 * (code - 17.0) ** 2 for code in CODES]
    assert fitted_peak(CODES, values) == pytest.approx(15.0)


def test_fitted_peak_falls_back_to_the_raw_maximum_on_a_convex_fit():
    values = [80.0 + 0.01 * (code - 8) ** 2 for code in CODES]
    values[9] = 90.0
    values[8], values[10] = 70.0, 70.0
    values[7], values[11] = 85.0, 85.0
    assert fitted_peak(CODES, values) == 9.0


def test_fitted_peak_refuses_a_missing_value():
    values = [80.0] * 16
    values[4] = np.nan
    with pytest.raises(MeasureError):
        fitted_peak(CODES, values)


@pytest.mark.parametrize("searched, best, side, error", [
    ((7, 9), (6.7, 6.5), 1, 2.5),
    ((9, 7), (6.5, 6.7), 0, 2.5),
    ((6, 6), (6.0, 6.0), 0, 0.0),
])
def test_worst_side_in_both_orders(searched, best, side, error):
    assert worst_side(list(searched), list(best)) == (side, pytest.approx(error))


def test_worst_side_refuses_unequal_lists():
    with pytest.raises(MeasureError):
        worst_side([7], [6.5, 6.7])
