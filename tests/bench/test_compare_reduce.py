"""The worst delays of reports/cells.md, compare_hd.md and the sequential comparison (kompa/bench/
cellsim.py, compare.py, seqcompare.py) on unequal inputs with the worst first and last, each failing
when min and max change places (tests/mutants/bench.toml)."""
import pytest

from kompa.bench import cellsim, compare, seqcompare


@pytest.mark.parametrize("delays", [[(30e-12, "A->Y rise"), (10e-12, "B->Y fall"), (20e-12, "A->Y fall")],
                                    [(10e-12, "B->Y fall"), (20e-12, "A->Y fall"), (30e-12, "A->Y rise")]])
def test_cells_md_worst_delay_both_orders(delays):
    r = cellsim.worst_fields(delays)
    assert r["worst_delay_ps"] == pytest.approx(30.0) and r["worst_arc"] == "A->Y rise"
    assert cellsim.worst_fields([]) == {"worst_delay_ps": None, "worst_arc": ""}


def _inverter_table(d_fall, d_rise, s_fall, s_rise):
    """wrdata rows of an inverter bench (A, Y, i_A, i_vpwr, i_vpb): A rises at step 1 and falls at step 2
    (20 ps ramps); Y's 50 % point d after A's, its ramp s long (20-80 %: 0.6 s)."""
    P, T0, V = compare.PERIOD, compare.T0, compare.VDD
    ramp = lambda t, t0, dur: min(max((t - t0) / dur, 0.0), 1.0)
    rows = []
    for k in range(int((T0 + 3 * P) / 1e-12) + 2):
        t = k * 1e-12
        a = ramp(t, T0 + P, 20e-12) - ramp(t, T0 + 2 * P, 20e-12)
        y = 1 - ramp(t, T0 + P + 10e-12 + d_fall - s_fall / 2, s_fall) + \
            ramp(t, T0 + 2 * P + 10e-12 + d_rise - s_rise / 2, s_rise)
        rows.append(f"{t:.6e} {a * V:.6e} {y * V:.6e} 0 0 0")
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("d,s,arc_d,arc_s", [((50e-12, 30e-12), (20e-12, 40e-12), "Ar->Yf", "Af->Yr"),
                                             ((30e-12, 50e-12), (40e-12, 20e-12), "Af->Yr", "Ar->Yf")])
def test_compare_hd_worst_delay_and_slew_both_orders(d, s, arc_d, arc_s):
    dut = compare.Dut("inv", "inv", "", [], ["A"], ["Y"], {"Y": "1 - A"}, 1.0)
    r = compare.analyse_tran(dut, _inverter_table(d[0], d[1], s[0], s[1]), [{"A": 0}, {"A": 1}, {"A": 0}], 0.0, 0.0)
    assert r["fails"] == []
    assert r["delay"][0] == pytest.approx(50e-12, abs=1e-12) and r["delay"][1] == arc_d
    assert r["slew"][0] == pytest.approx(0.6 * 40e-12, abs=1e-12) and r["slew"][1] == arc_s


@pytest.mark.parametrize("vals", [{"setup_rise": 0.09, "setup_fall": 0.02, "hold_rise": -0.01, "hold_fall": -0.05},
                                  {"setup_fall": 0.02, "setup_rise": 0.09, "hold_fall": -0.05, "hold_rise": -0.01}])
def test_seq_setup_and_hold_worst_both_orders(vals):
    assert seqcompare.constraint_worst(vals) == (0.09, -0.01)


@pytest.mark.parametrize("ours,kit", [((0.30, 0.20), (0.10, 0.25)), ((0.20, 0.30), (0.25, 0.10))])
def test_seq_clock_to_output_worse_edge_both_orders(ours, kit):
    side = lambda rf: {"rise": rf[0], "fall": rf[1], "setup": 0.1, "hold": 0.1, "leak": 1.0}
    r = seqcompare._ratios({"ours": side(ours)}, side(kit))
    assert r["clk_q"] == pytest.approx(0.30 / 0.25)
