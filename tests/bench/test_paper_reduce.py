"""The paper bench's worst values (kompa/bench/paper.py summarize, noise_analyse) on unequal inputs with
the worst first and last, each failing when min and max change places (tests/mutants/bench.toml)."""
import pytest

from kompa.bench import measure, paper


def _inst(rise, fall):
    return {"t_rise_ps": rise, "t_fall_ps": fall, "p_uw": 1.0, "p_with_ckdly_uw": 1.0, "p_cell_uw": 0.5,
            "p_clk_uw": 0.5, "function_ok": True, "function_fails": []}


@pytest.mark.parametrize("order", [["sw_A", "sw_B", "sw_C"], ["sw_C", "sw_B", "sw_A"]])
def test_paper_worst_delay_and_fall_both_orders(order):
    vals = {"sw_A": (90.0, 10.0), "sw_B": (20.0, 15.0), "sw_C": (30.0, 70.0)}
    res = {k: _inst(*vals[k]) for k in order}
    res.update(high=_inst(0, 0), low=_inst(0, 0))
    s = paper.summarize("cp", res)
    assert (s["delay_ps"], s["delay_arc"]) == (90.0, "A") and s["t_fall_ps"] == 70.0


def test_paper_an_arc_that_never_rises_is_the_worst():
    res = {"sw_A": _inst(90.0, 1.0), "sw_B": _inst(None, 1.0), "high": _inst(0, 0), "low": _inst(0, 0)}
    s = paper.summarize("cp", res)
    assert s["delay_ps"] is None and s["delay_arc"] == "B (X does not rise)"


@pytest.mark.parametrize("rev", [False, True])
def test_noise_peak_and_dip_both_orders(rev):
    t0 = paper.NOISE_T
    ts = [t0 - 1e-12, t0 + 0.1e-9, t0 + 0.5e-9, t0 + 1.0e-9, t0 + 1.4e-9]
    x, dn = [0.1, 0.9, 0.3, 0.2, 0.15], [1.8, 1.0, 1.5, 1.6, 1.7]
    if rev:
        x, dn = x[:1] + x[1:][::-1], dn[:1] + dn[1:][::-1]
    w = measure.columns([list(r) for r in zip(ts, x, dn)], ["X0", "dn0"], "noise")
    (r,) = paper.noise_analyse(w, [0.5], 1.8)
    assert r["x_peak"] == pytest.approx(0.8) and r["dn_dip"] == pytest.approx(0.8)


@pytest.mark.parametrize("d,f", [((80.0, 30.0), (20.0, 60.0)), ((30.0, 80.0), (60.0, 20.0))])
def test_paper_instance_slowest_rise_and_fall_both_orders(d, f):
    """A footless-domino buffer's X on a synthetic run: two input periods in the window, X rising d ps
    after each input rise and falling f ps after each reset edge."""
    from types import SimpleNamespace
    P, T0, E, V = paper.PERIOD, paper.T0, paper.EDGE, 1.8
    ins = [T0 + paper.IN_OFFSET + n * paper.IN_CYCLES * P for n in (1, 2)]
    ups = [t + E / 2 + dk * 1e-12 for t, dk in zip(ins, d)]
    downs = [t + 2 * P - paper.IN_OFFSET + P / 2 + E / 2 + fk * 1e-12 for t, fk in zip(ins, f)]
    ramp = lambda t, c: min(max((t - c) / 10e-12 + 0.5, 0.0), 1.0)       # 10 ps ramps, 50 % at c
    ts = [k * 5e-12 for k in range(int((T0 + 13 * P) / 5e-12))]
    sw = [V * sum(ramp(t, a + E / 2) - ramp(t, a + 2 * P + E / 2) for a in ins) for t in ts]
    x = [V * sum(ramp(t, u) - ramp(t, v) for u, v in zip(ups, downs)) for t in ts]
    w = measure.columns([[t, a, b, 0.0, 0.0] for t, a, b in zip(ts, sw, x)], ["SW", "X0", "iv0", "ic0"], "power")
    spec = SimpleNamespace(clock_delayed=None, evaluate=lambda v: {"X": v["A"]})
    r = paper.power_analyse(spec, w, [("sw_A", {"A": "sw"})], V)["sw_A"]
    assert r["rise_delays_ps"] == [pytest.approx(x, abs=0.5) for x in d]
    assert r["t_rise_ps"] == pytest.approx(80.0, abs=0.5) and r["t_fall_ps"] == pytest.approx(60.0, abs=0.5)
    assert r["x_min"] == 0.0 and r["x_max"] == pytest.approx(V)
