"""kompa/verify/worst.py on unequal values, the extreme first and last: least, greatest, and the largest
magnitude where the most negative value and the largest differ; ties keep the first; an empty set is
one line naming it."""
import pytest

from kompa.errors import KompaError
from kompa.verify import worst


@pytest.mark.parametrize("vals", [[-3.0, 1.0, 2.0], [1.0, 2.0, -3.0], [2.0, -3.0, 1.0]])
def test_least_and_greatest_in_any_order(vals):
    assert worst.least(vals) == -3.0
    assert worst.greatest(vals) == 2.0


@pytest.mark.parametrize("vals, want", [
    ([0.002, -0.004], -0.004), ([-0.004, 0.002], -0.004),      # the most negative is the largest |x|
    ([-0.002, 0.004], 0.004), ([0.004, -0.002], 0.004),        # the largest is the largest |x|
    ([0.001, -0.004, 0.003], -0.004), ([0.003, -0.001, 0.004, -0.002], 0.004),
])
def test_largest_magnitude_keeps_the_sign(vals, want):
    assert worst.greatest_abs(vals) == want


def test_keys_and_ties():
    rows = [("a", 3), ("b", 1), ("c", 1), ("d", 3)]
    assert worst.least(rows, key=lambda r: r[1]) == ("b", 1)
    assert worst.greatest(rows, key=lambda r: r[1]) == ("a", 3)
    assert worst.greatest_abs([-2.0, 2.0]) == -2.0


@pytest.mark.parametrize("fn", [worst.least, worst.greatest, worst.greatest_abs])
def test_an_empty_set_is_one_line(fn):
    with pytest.raises(KompaError, match=r"^no slacks of tt to reduce"):
        fn([], what="slacks of tt")
