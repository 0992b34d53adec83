"""The sequential deck's judged reductions (kompa/signoff/waves.py, deck_seq.py) on made-up waveforms,
the extreme first and last: how far a node moved (swing), the distance to the nearer rail (the
settled check), the greatest deviation of a 'stay' and a 'fallstay' trial, and the load's charge
left out of an arc's internal energy only for a rising output.  No simulation."""
import pytest

from kompa import cells
from kompa.signoff import deck_seq as D
from kompa.signoff import waves

VDD = 1.8


@pytest.mark.parametrize("vs", [[1.0, 0.2, 0.5, 0.9], [0.2, 0.5, 0.9, 1.0], [0.5, 1.0, 0.9, 0.2], [0.9, 0.5, 0.2, 1.0]])
def test_swing_is_greatest_minus_least_in_any_order(vs):
    ts = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert waves.swing(ts, [9.0] + vs, 0.5) == pytest.approx(0.8)     # the sample before t0 left out


@pytest.mark.parametrize("v, d", [(0.05, 0.05), (1.7, 0.1), (0.9, 0.9)])
def test_rail_distance_is_to_the_nearer_rail(v, d):
    assert waves.rail_distance(v, VDD) == pytest.approx(d)


def _bench():
    spec = cells.get("dfxtp_1")
    b = object.__new__(D.Bench)
    b.spec, b.corner, b.R, b.vdd, b.memo, b.left, b.nodes = spec, "tt_025C_1v80", D.Roles(spec), VDD, {}, False, []
    return b


TS = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


@pytest.mark.parametrize("q, ok", [
    ([0.0, 0.0, 0.5, 0.0, 0.0, 0.0], False),      # the largest deviation first after t0
    ([0.0, 0.0, 0.0, 0.0, 0.0, 0.5], False),      # ... and last
    ([0.0, 0.0, 0.1, 0.17, 0.05, 0.0], True),     # every sample within 10 % of VDD
    ([0.0, 0.0, 0.18, 0.0, 0.0, 0.0], True),      # exactly at the limit
])
def test_a_stay_trial_is_judged_on_its_greatest_deviation(q, ok):
    run = (TS, {"v(Q)": q})
    assert D.judge(_bench(), run, ("stay", 1.5, 0), None)[0] is ok


@pytest.mark.parametrize("q, ok", [
    ([1.8, 1.0, 0.1, 0.5, 0.0, 0.0], False),      # back up after the fall, first
    ([1.8, 1.0, 0.1, 0.0, 0.0, 0.5], False),      # ... last
    ([1.8, 1.0, 0.1, 0.0, 0.05, 0.0], True),
])
def test_a_fallstay_trial_is_judged_on_its_greatest_value_after_the_fall(q, ok):
    run = (TS, {"v(Q)": q})
    assert D.judge(_bench(), run, ("fallstay", 0.5), None)[0] is ok


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_load_charge_is_left_out_only_for_a_rising_output(edge):
    """No supply current at all: the arc's energy is minus the load's charge for a rising Q (its
    charge came from the supply) and 0 for a falling one (never plus a charge)."""
    b, load = _bench(), 0.01

    def tran(s, tend, loads=None, cols=None, tmax=None):
        t1 = tend - D.SETTLE + 0.1                     # the output moves 0.1 ns after the related ramp
        ts = [k * 0.01 for k in range(int((tend + 0.5) / 0.01))]
        lo, hi = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
        q = [lo if t < t1 else hi if t > t1 + 0.05 else lo + (hi - lo) * (t - t1) / 0.05 for t in ts]
        w = {"v(Q)": q, "i(Vvpwr)": [0.0] * len(ts), "i(Vvpb)": [0.0] * len(ts)}
        w.update({f"v({p})": [0.0] * len(ts) for p in b.spec.inputs})
        return ts, w
    b.tran = tran
    res = D.arc_values(b, "rising_edge", "CLK", "Q", edge, 0.1, load)
    want = -load * VDD * VDD if edge == "rise" else 0.0
    assert res["energy"] and all(e == pytest.approx(want, abs=1e-12) for e in res["energy"]), res
