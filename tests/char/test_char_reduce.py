"""The characterizer's merges into one Liberty value (kompa/char/merge.py, seqlib.py) on unequal inputs
with the worst first and last (for energies also the most negative against the largest), each failing
when min and max change places (tests/mutants/bench.toml)."""
import pytest

from kompa.char import merge, seqlib


@pytest.mark.parametrize("vals", [[0.30, 0.10, 0.20], [0.10, 0.20, 0.30]])
def test_merged_delay_point_is_the_greatest_both_orders(vals):
    cur = None
    for v in vals:
        cur = merge.merged(cur, v, power=False)
    assert cur == 0.30


@pytest.mark.parametrize("vals", [[0.002, -0.004, 0.003], [-0.004, 0.003, 0.002], [0.003, 0.002, -0.004]])
def test_merged_energy_point_is_the_greatest_magnitude_with_its_sign_both_orders(vals):
    cur = None
    for v in vals:
        cur = merge.merged(cur, v, power=True)
    assert cur == -0.004


@pytest.mark.parametrize("vals", [[0.9, 0.2], [0.2, 0.9]])
def test_constraint_point_is_the_largest_history_both_orders(vals):
    old = None
    for v in vals:
        old = merge.constraint_point(old, v)
    assert old == 0.9


@pytest.mark.parametrize("rise,fall", [([0.003, 0.001], [0.0015, 0.0025]), ([0.001, 0.003], [0.0025, 0.0015])])
def test_pin_cap_greatest_both_orders(rise, fall):
    assert merge.pin_caps({"A": {"rise": rise, "fall": fall}, "B": {"rise": [], "fall": [0.002]}}) == \
        {"A": {"rise": 0.003, "fall": 0.0025}, "B": {"rise": None, "fall": 0.002}}


def _con(q, value=None, table=None):
    c = {"key": seqlib.seqchar.stored_key("setup_rise_D", q), "pin": "D", "related": "CLK", "timing_type": "setup_rising",
         "edge": "rise"}
    return dict(c, table={"index_1": [0.1, 0.2], "index_2": None, "values": table}) if table else dict(c, value=value)


@pytest.mark.parametrize("a,b", [(0.09, 0.02), (0.02, 0.09)])
def test_stored_bits_joined_to_the_larger_both_orders(a, b):
    (j,) = seqlib.worst_stored([_con(0, a), _con(1, b)])
    assert j["value"] == 0.09 and j["stored"] == {"0": a, "1": b}


@pytest.mark.parametrize("a,b", [([[0.3, 0.1]], [[0.2, 0.4]]), ([[0.2, 0.4]], [[0.3, 0.1]])])
def test_stored_bits_joined_to_the_larger_per_point_both_orders(a, b):
    (j,) = seqlib.worst_stored([_con(0, table=a), _con(1, table=b)])
    assert j["table"]["values"] == [[0.3, 0.4]]


@pytest.mark.parametrize("vals", [[0.12, -0.03, 0.05], [-0.03, 0.05, 0.12]])
def test_scalar_constraint_is_the_worst_entry_both_orders(vals):
    assert seqlib.worst_value([{"value": v} for v in vals]) == 0.12
