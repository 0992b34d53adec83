"""The dynamic benches' worst values (kompa/bench/dynamic.py, dynjudge.py) on synthetic waveforms and
results, the worst value first and last, each failing when min and max change places
(tests/mutants/bench.toml); and a transient cut short before its stop time failing with one line that
names the run (kompa/bench/measure.py value_at), not read at its last sample."""
from types import SimpleNamespace

import pytest

from kompa.bench import dynamic, dynjudge, measure
from kompa.errors import KompaError

VDD = 1.8


def wave(run="cell hold ff", **cols):
    n = len(next(iter(cols.values())))
    return measure.columns([[float(k)] + [cols[c][k] for c in cols] for k in range(n)], list(cols), run)


@pytest.mark.parametrize("dn,x", [([1.8, 1.5, 1.7, 1.75, 1.78, 1.8], [0.0, 0.3, 0.1, 0.05, 0.0, 0.0]),   # worst first
                                  ([1.8, 1.8, 1.78, 1.75, 1.7, 1.5], [0.0, 0.0, 0.0, 0.05, 0.1, 0.3])])  # worst last
def test_hold_droop_and_x_max_both_orders(dn, x):
    r = dynamic.hold_analyse(wave(dn=dn, X=x), VDD, (1.0, 5.0, 4, 0.36))
    assert r["droop_v"] == pytest.approx(0.3) and r["x_max"] == pytest.approx(0.3)
    assert r["pass"] is False                               # 0.3 V > 10 % of 1.8 V


def test_hold_cut_short_fails_naming_the_run():
    """Planted: the hold transient ends at 4 s of the bench's 5."""
    with pytest.raises(KompaError, match=r"^cell hold ff: dn asked at 5e\+09 ns, but the run ends at 4e\+09 ns "
                                         r"\(stopped before its stop time\)$"):
        dynamic.hold_analyse(wave(dn=[1.8] * 5, X=[0.0] * 5), VDD, (1.0, 5.0, 4, 0.36))


def test_value_at_past_the_data_fails_and_at_the_end_reads_the_last_sample():
    w = wave(run="inv_1 main tt", v=[0.0, 1.0, 2.0])
    assert measure.value_at(w, "v", 1.5) == pytest.approx(1.5)
    assert measure.value_at(w, "v", 2.0) == 2.0
    assert measure.value_at(w, "v", 2.0 * (1 + 4e-6)) == 2.0        # tstop written with 6 digits
    with pytest.raises(KompaError, match="^inv_1 main tt: v asked at"):
        measure.value_at(w, "v", 2.1)
    with pytest.raises(KompaError, match="^a transient: v asked at"):
        measure.value_at({"t": [0.0, 1.0], "v": [0.0, 1.0]}, "v", 3.0)


def _glitch_wave(bad_at):
    P, T0, cyc = dynamic.PERIOD, dynamic.T0, 4
    ts = [k * P / 8 for k in range(int((T0 + cyc * P) / (P / 8)) + 1)]
    inside = [k for k, t in enumerate(ts) if T0 + P / 2 <= t <= T0 + cyc * P - P / 4]
    x = [VDD] * len(ts)
    dn = [1.7] * len(ts)
    x[inside[bad_at]] = 1.2                              # 0.6 V below the rail X should hold
    dn[inside[-1 - bad_at]] = 1.1
    dn[inside[bad_at + 1 if bad_at == 0 else bad_at - 1]] = 1.79
    return measure.columns([[t, a, b, 0.0] for t, a, b in zip(ts, x, dn)], ["X", "dn", "ivdd"], "g"), cyc


@pytest.mark.parametrize("bad_at", [0, -1])
def test_glitch_deviation_and_dn_range_both_orders(bad_at):
    w, cyc = _glitch_wave(bad_at)
    spec = SimpleNamespace(evaluate=lambda st: {"X": 1})
    (r,) = dynamic.glitch_analyse(spec, w, VDD, [("all high", {"A0": 1})], cycles=cyc)
    assert r["max_dev_v"] == pytest.approx(0.6) and r["pass"] is False
    assert r["dn_min"] == 1.1 and r["dn_max"] == 1.79


@pytest.mark.parametrize("fr", [[0.3, 0.01, 0.02], [0.01, 0.02, 0.3]])
def test_glitch_worst_state_both_orders(fr):
    res = [{"state": f"s{k}", "max_dev_frac": f, "cycles_out_of_band": 0, "pass": f <= 0.1} for k, f in enumerate(fr)]
    r = dynjudge.glitch_summary("dor8_cp", "tt", res)
    assert r["worst_dev_frac"] == 0.3 and r["pass"] is False


@pytest.mark.parametrize("edges", [[1.9e-9, 2.6e-9, 3.7e-9], [1.7e-9, 2.6e-9, 3.9e-9]])
def test_td_is_the_slowest_cycle_both_orders(edges):
    # cycle k's reference is k ns, the edge 0: delays 0.9 / 0.6 / 0.7 ns, or 0.7 / 0.6 / 0.9 ns
    assert dynjudge.slowest_edge_ps(edges, lambda k: k * 1e-9, 0.0) == pytest.approx(900.0)
    assert dynjudge.slowest_edge_ps([1.9e-9, None], lambda k: k * 1e-9, 0.0) is None


@pytest.mark.parametrize("vs", [[0.4, 1.79, 0.01, None], [None, 0.01, 1.79, 0.4]])
def test_sleep_worst_node_both_orders(vs):
    rows = [{"corner": "tt", "v": v} for v in vs]
    assert dynjudge.sleep_worst(rows, lambda c: VDD) == pytest.approx(0.4)
    assert dynjudge.sleep_worst([{"corner": "tt", "v": None}], lambda c: VDD) is None


def _point(name, t_eval, t_pre):
    good = {"x_dip": 0.0, "ung_v": 1.0, "pass": True, "td_min_ps": 1.0}
    corners = {k: dict(good) for k in set(dynamic.SIZING_CORNERS) | {dynamic.HOLD_CORNER, "ss_100C_1v60"}}
    corners["tt_025C_1v80"].update(t_eval_ps=t_eval, t_pre_ps=t_pre, e_toggle_fj=1.0, e_hi_fj=0.0)
    return {"name": name, "corners": corners}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_cp_sizing_takes_the_lowest_score_of_the_slower_delay_both_orders(order):
    # a: slower delay 30 (faster 10); b: 20 and 20. The rule: the lowest (slower delay x energy): b
    pts = {"a": _point("a", 10.0, 30.0), "b": _point("b", 20.0, 20.0)}
    got = dynamic.sizing_choice({"cp": [pts[k] for k in order]})["cp"]
    assert got["name"] == "b" and got["score"] == 20.0


@pytest.mark.parametrize("first", [True, False])
def test_contention_dn_bump_and_x_dip_both_orders(first):
    P, T0 = dynamic.PERIOD, dynamic.T0
    ts = [k * P / 8 for k in range(int((T0 + 7 * P) / (P / 8)) + 1)]
    inside = [k for k, t in enumerate(ts) if T0 + 0.05 * P <= t <= T0 + 1.7 * P]
    dn, x = [1.7] * len(ts), [1.75] * len(ts)
    dn[inside[0 if first else -1]] = 1.79
    x[inside[0 if first else -1]] = 1.5
    x[inside[-1 if first else 0]] = 1.78
    zero = [0.0] * len(ts)
    w = measure.columns([list(r) for r in zip(ts, dn, x, zero, zero, zero, zero, zero)],
                        ["dn", "X", "CLKd", "ivdd", "CLK", "ick", "ickd"], "cp main tt")
    r = dynamic._main_analyse(w, VDD)
    assert r["dn_bump"] == 1.79 and r["x_dip"] == pytest.approx(0.3)


@pytest.mark.parametrize("rev", [False, True])
def test_leakage_report_sleep_lines_least_and_greatest_both_orders(rev):
    def rows(kind, st, vals):
        vals = vals[::-1] if rev else vals
        return [(f"{st} {k}", kind, {c: v for c in dynamic.LEAK_CORNERS}) for k, v in enumerate(vals)]
    table = {"dor8_cp": rows("sleep", "sleep", [9.0, 2.0, 5.0]) + rows("parked", "dn high", [8.0, 4.0, 6.0])
             + rows("parked", "dn low", [30.0, 10.0, 20.0])}
    line = next(l for l in dynamic.sleep_summary(table) if l.startswith("| kompa__dor8_cp | tt_025C_1v80 |"))
    assert line == "| kompa__dor8_cp | tt_025C_1v80 | 2.0 | 4.0..8.0 | 10.0..30.0 | 2.0x |"


# --- the limits themselves, at the limit (vdd = 10 V: 10 % of it is 1.0 V exactly) ------------------------
def test_hold_droop_of_exactly_ten_percent_fails():
    r = dynamic.hold_analyse(wave(dn=[10.0, 10.0, 9.0, 9.5, 10.0, 10.0], X=[0.0] * 6), 10.0, (1.0, 5.0, 4, 0.36))
    assert r["droop_v"] == 1.0 and r["pass"] is False            # the limit: droop < 10 % of VDD


def test_glitch_deviation_of_exactly_ten_percent_passes():
    P, T0, cyc = dynamic.PERIOD, dynamic.T0, 4
    ts = [k * P / 8 for k in range(int((T0 + cyc * P) / (P / 8)) + 1)]
    x = [10.0] * len(ts)
    x[len(ts) // 2] = 9.0
    w = measure.columns([[t, a, 10.0, 0.0] for t, a in zip(ts, x)], ["X", "dn", "ivdd"], "g")
    spec = SimpleNamespace(evaluate=lambda st: {"X": 1})
    (r,) = dynamic.glitch_analyse(spec, w, 10.0, [("all high", {"A0": 1})], cycles=cyc)
    assert r["max_dev_v"] == 1.0 and r["pass"] is True            # the limit: within 10 % of VDD


@pytest.mark.parametrize("amps_first", [True, False])
def test_ung_peaks_and_dn_dip_both_orders(amps_first):
    tn = dynamic.UNG_T
    ts = [tn - 2e-12, tn - 1e-12, tn + 0.2e-9, tn + 0.7e-9, tn + 1.2e-9]
    xu = [0.0, 0.0, 0.9, 0.1, 0.05] if amps_first else [0.0, 0.0, 0.05, 0.1, 0.9]
    dnu = [1.8, 1.8, 1.1, 1.7, 1.75] if amps_first else [1.8, 1.8, 1.75, 1.7, 1.1]
    w = measure.columns([list(r) for r in zip(ts, xu, dnu)], ["Xu0", "dnu0"], "ung")
    r = dynamic._ung_analyse(w, 1.8, [0.5])
    assert r["ung_curve"] == [(0.5, 0.9)] and r["ung_dn_dip"] == [pytest.approx(0.7)]


@pytest.mark.parametrize("at", [0, -1])
def test_glitch_pulses_counted_on_the_greatest_deviation_of_a_cycle_both_orders(at):
    P, T0, cyc = dynamic.PERIOD, dynamic.T0, 4
    ts = [k * P / 8 for k in range(int((T0 + cyc * P) / (P / 8)) + 1)]
    x = [VDD] * len(ts)
    in_cycle_1 = [k for k, t in enumerate(ts) if T0 + P < t < T0 + 2 * P]
    x[in_cycle_1[at]] = 1.0                                 # one sample 0.8 V off, first or last of cycle 1
    w = measure.columns([[t, a, VDD, 0.0] for t, a in zip(ts, x)], ["X", "dn", "ivdd"], "g")
    spec = SimpleNamespace(evaluate=lambda st: {"X": 1})
    (r,) = dynamic.glitch_analyse(spec, w, VDD, [("all high", {"A0": 1})], cycles=cyc)
    assert r["cycles_out_of_band"] == 1
