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
