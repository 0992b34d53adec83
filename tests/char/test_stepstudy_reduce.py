"""The worst values of reports/char_speed.md's step study (kompa/char/stepstudy.py worst) and the
sequential bench's 'stay' judgement (kompa/bench/seqchar.py _judge, whose verdicts set the constraints
written to Liberty), on unequal inputs with the worst first and last (tests/mutants/bench.toml)."""
import pytest

from kompa.bench import seqchar
from kompa.char import stepstudy


@pytest.mark.parametrize("first", [True, False])
def test_step_study_largest_excess_per_kind_both_orders(first):
    ref = {0: {"d1y": 1.0, "qp1": 1.0}, 1: {"d1y": 1.0, "qp1": 4.0}}
    big, small = {"d1y": 1.5, "qp1": 1.0}, {"d1y": 1.01, "qp1": 4.02}
    got = {0: big, 1: small} if first else {0: small, 1: big}
    ref = ref if first else {0: ref[1], 1: ref[0]}
    w = stepstudy.worst(ref, got)
    assert w["delay"][1] == pytest.approx(0.5) and w["delay"][2].endswith("1 -> 1.5")
    # the charge against 2 % of the largest reference charge (4.0), not the smallest
    assert w["charge"][1] == pytest.approx(0.02 / 4.0)


@pytest.mark.parametrize("q", [[0.5, 0.05, 0.0, 0.0], [0.0, 0.0, 0.05, 0.5]])
def test_seq_stay_judged_on_the_greatest_deviation_both_orders(q):
    ts = [0.0, 1.0, 2.0, 3.0]
    ok, _ = seqchar._judge(ts, {"v(Q_0)": q}, 0, ("stay", "Q", 0.0, 1.0, 0), 1.8, None)
    assert ok is False                                     # 0.5 V off 0 V: more than 10 % of 1.8 V
    ok, _ = seqchar._judge(ts, {"v(Q_0)": [min(v, 0.1) for v in q]}, 0, ("stay", "Q", 0.0, 1.0, 0), 1.8, None)
    assert ok is True
