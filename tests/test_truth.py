# ---------------------------------------------------------------------------
# test_truth.py  code kept from the latch answers
# ---------------------------------------------------------------------------

import pytest

from truth import kept_code


@pytest.mark.parametrize("knee, kept", [(6, 6), (0, 0), (15, 15), (9, 9)])
def test_kept_code_is_the_highest_late_code(knee, kept):
    answers = [1 if code <= knee else 0 for code in range(16)]
    assert kept_code(answers) == kept


def test_kept_code_is_zero_when_no_code_reads_late():
    assert kept_code([0] * 16) == 0


def test_kept_code_follows_the_search_on_a_non_monotonic_record():
    # late at 0 to 5 and again at 10: the search tries 8 (early), 4 (late),
    # 6 (early) and 5 (late), so it never sees code 10
    answers = [1] * 6 + [0] * 4 + [1] + [0] * 5
    assert kept_code(answers) == 5
