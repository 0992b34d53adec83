"""kompa/char/stepstudy.py: the step-control study's settings, its worst-difference table and a run."""
import pytest

from kompa.char import stepstudy as S
from kompa.errors import KompaError


def test_settings_parse_and_bad_ones_are_one_line_errors():
    assert S.parse_setting("committed") == (None, 1.0)
    assert S.parse_setting("reltol=1e-4 trtol=1") == ("reltol=1e-4 trtol=1", 1.0)
    assert S.parse_setting(S.REFERENCE) == ("reltol=1e-6 trtol=1", 4.0)
    for bad in ("", "reltol=abc", "method=trap", "tmax/x", "tmax/0", "reltol=1e-4; shell"):
        with pytest.raises(KompaError):
            S.parse_setting(bad)


def _pt(d, s, qp, qb=0.0):
    return {"d1Y": d, "s1Y": s, "qp1": qp, "qb1": qb, "we1": 1e-9}


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_is_the_largest_excess_in_either_order(order):
    ref = {1: _pt(100e-12, 100e-12, -1e-13), 2: _pt(100e-12, 100e-12, -1e-13)}
    # delay 2 % is the tolerance's edge: 1.5 % and 3 % off; transition 1 % and 0.5 %
    a, b = _pt(101.5e-12, 101e-12, -1e-13), _pt(103e-12, 100.5e-12, -1.01e-13)
    got = {1: a, 2: b} if order == 0 else {1: b, 2: a}
    w = S.worst(ref, got)
    assert w["delay"][0] == pytest.approx(1.5) and w["delay"][1] == pytest.approx(0.03)
    assert w["transition"][0] == pytest.approx(0.5)
    assert w["charge"][0] == pytest.approx(0.5)          # 1 % of the largest charge, against 2 %
    assert f"point {2 - order}" in w["delay"][2]


def test_the_absolute_floor_and_just_past_it():
    ref = {1: _pt(10e-12, 10e-12, -1e-13)}
    inside = S.worst(ref, {1: _pt(11.99e-12, 10e-12, -1e-13)})["delay"][0]   # 2 ps floor over 2 % of 10 ps
    past = S.worst(ref, {1: _pt(12.01e-12, 10e-12, -1e-13)})["delay"][0]
    assert inside < 1.0 < past


def test_a_measure_only_the_reference_has_is_an_error():
    with pytest.raises(KompaError, match="reference only"):
        S.worst({1: _pt(1e-10, 1e-10, -1e-13)}, {1: {"d1Y": 1e-10, "qp1": -1e-13, "qb1": 0.0}})


def test_a_run_repeats_and_the_reference_is_finer():
    """Two sessions of the same sampled points give the same ngspice counters; the reference takes
    more iterations than the committed setting and is the table's zero."""
    a = S.run_one("nand2_1", "tt_025C_1v80", 24, "committed")
    b = S.run_one("nand2_1", "tt_025C_1v80", 24, "committed")
    ref = S.run_one("nand2_1", "tt_025C_1v80", 24, S.REFERENCE)
    assert (a["iters"], a["points"], a["P"]) == (b["iters"], b["points"], b["P"])
    assert ref["iters"] > 1.5 * a["iters"] and ref["points"] > a["points"]
    assert set(a["P"]) == set(ref["P"]) and len(a["P"]) == 5          # 98 points, every 24th
    text = S.table("nand2_1", "tt_025C_1v80", len(a["P"]), {"committed": a, S.REFERENCE: ref})
    assert "| committed | " in text and f"| {S.REFERENCE} | " in text


def test_no_table_points_and_a_bad_stride_fail():
    with pytest.raises(KompaError):
        S.sample([{"kind": "p"}], 0)
    with pytest.raises(KompaError, match="no table points"):
        S.run_one("decap4", "tt_025C_1v80", 1, "committed")
