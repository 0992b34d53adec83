"""kompa/bench/reduce.py: each kind of reduction on unequal inputs with the extreme first and last;
each test fails when min and max change places (tests/mutants/bench.toml swaps them)."""
import pytest

from kompa.errors import KompaError

from kompa.bench import reduce


@pytest.mark.parametrize("vals", [[5.0, 1.0, 3.0], [1.0, 3.0, 5.0]])
def test_greatest_both_orders(vals):
    assert reduce.greatest(vals) == 5.0
    assert reduce.greatest([(v, str(v)) for v in vals], key=lambda p: p[0]) == (5.0, "5.0")


@pytest.mark.parametrize("vals", [[1.0, 5.0, 3.0], [5.0, 3.0, 1.0]])
def test_least_both_orders(vals):
    assert reduce.least(vals) == 1.0
    assert reduce.least([(v, str(v)) for v in vals], key=lambda p: p[0]) == (1.0, "1.0")


@pytest.mark.parametrize("vals", [[-0.004, 0.002, 0.001], [0.001, 0.002, -0.004], [0.002, -0.004],
                                  [-0.004, 0.002]])
def test_greatest_abs_keeps_the_sign_both_orders(vals):
    # the most negative value is the largest in magnitude and differs from the largest value
    assert reduce.greatest_abs(vals) == -0.004


@pytest.mark.parametrize("vals", [[0.004, -0.002], [-0.002, 0.004]])
def test_greatest_abs_positive_both_orders(vals):
    assert reduce.greatest_abs(vals) == 0.004


@pytest.mark.parametrize("vals,i", [([9.0, 2.0, 4.0], 0), ([2.0, 4.0, 9.0], 2)])
def test_index_of_greatest_both_orders(vals, i):
    assert reduce.index_of_greatest(vals) == i


@pytest.mark.parametrize("v,d", [(0.1, 0.1), (1.7, 0.1), (0.9, 0.9)])
def test_rail_distance_is_to_the_nearer_rail(v, d):
    assert reduce.rail_distance(v, 1.8) == pytest.approx(d)


@pytest.mark.parametrize("fn", [reduce.greatest, reduce.least, reduce.greatest_abs, reduce.index_of_greatest])
def test_no_values_is_an_error_not_a_zero(fn):
    with pytest.raises(KompaError):
        fn([])


@pytest.mark.parametrize("vals", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_span_is_least_then_greatest_in_any_order(vals):
    """A range a report prints (paper.md: ckdly_1's Td, the savings): least first, greatest second."""
    assert reduce.span(vals) == (1.0, 3.0)
    with pytest.raises(KompaError):
        reduce.span([])
