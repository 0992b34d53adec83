"""The macro's reductions (kompa/macro/char.py, sim.py) on unequal inputs with the worst value first
and last, each failing when min and max change places (tests/mutants/bench.toml), and the sleep check
refusing an instance that is not a library cell (a planted netlist)."""
import pytest

from kompa.errors import KompaError
from kompa.macro import char, sim

VDD = 1.8


@pytest.mark.parametrize("edges,fall,bit", [
    ([(0.30, 0.10, 1, 2), (0.05, 0.20, 3, 4), (0.12, 0.11, 5, 6)], [0.30, 0.20, 0.12], 0),    # slowest first
    ([(0.10, 0.12, 1, 2), (0.20, 0.05, 3, 4), (0.11, 0.30, 5, 6)], [0.12, 0.20, 0.30], 2),    # slowest last
])
def test_bit_sweep_slowest_edge_and_bit_both_orders(edges, fall, bit):
    out, worst = char.sweep_reduce(edges)
    assert out["a_match_fall"] == fall
    assert out["a_par_rise"] == [1, 3, 5] and out["a_par_fall"] == [2, 4, 6]
    assert worst == bit


@pytest.mark.parametrize("pairs", [[(0.5, 0.09), (0.2, 0.03)], [(0.2, 0.03), (0.5, 0.09)]])
def test_table_point_takes_the_slowest_edge_both_orders(pairs):
    # the slowest delay and the slowest transition on different edges too
    out = char.arcs_worst({"a_match_fall": pairs, "x": [(0.1, 0.4), (0.3, 0.2)]}, "m8 char")
    assert out["a_match_fall"] == {"delay": 0.5, "transition": 0.09}
    assert out["x"] == {"delay": 0.3, "transition": 0.4}


def test_table_point_edge_not_seen_fails_naming_the_run():
    with pytest.raises(KompaError, match="^m8 char tt: arc x not seen"):
        char.arcs_worst({"x": [(0.1, 0.2), (None, 0.3)]}, "m8 char tt")


@pytest.mark.parametrize("d,i", [([0.9, 0.4, 0.5], 0), ([0.4, 0.5, 0.9], 2)])
def test_check_slowest_bit_against_liberty_both_orders(d, i):
    got = char.slowest_bits({"a_match_fall": d}, {"a_match_fall": {"delay": 0.6}})
    assert got == [{"arc": "a_match_fall", "slowest_bit": i, "sweep_ns": 0.9, "liberty_ns": 0.6,
                    "over": pytest.approx(0.5)}]


@pytest.mark.parametrize("m,p", [([3e-12, 1e-12, 2e-12], [5e-12, 4e-12]), ([1e-12, 2e-12, 3e-12], [4e-12, 5e-12])])
def test_vector_delays_slowest_both_orders(m, p):
    r = sim.delay_summary(m, p)
    assert r["clk_to_match_ps"]["max"] == pytest.approx(3.0) and r["clk_to_match_ps"]["mean"] == pytest.approx(2.0)
    assert r["a_to_par_ps"]["max"] == pytest.approx(5.0)
    assert sim.delay_summary([], []) == {"clk_to_match_ps": {"max": None, "mean": None}, "a_to_par_ps": {"max": None}}


@pytest.mark.parametrize("vals", [[1.2, 1.7, 1.75], [1.75, 1.7, 1.2]])
def test_glitch_held_high_worst_is_the_lowest_both_orders(vals):
    worst, dev = sim.held_worst(vals, 1, VDD)
    assert worst == 1.2 and dev == pytest.approx(0.6)


@pytest.mark.parametrize("vals", [[0.4, 0.05, 0.1], [0.1, 0.05, 0.4]])
def test_glitch_held_low_worst_is_the_highest_both_orders(vals):
    worst, dev = sim.held_worst(vals, 0, VDD)
    assert worst == 0.4 and dev == pytest.approx(0.4)


STATES = [(0, 0), (1, 1), (2, 3)]


@pytest.mark.parametrize("dn", [[0.5, 1.79, 0.02], [0.02, 1.79, 0.5]])
def test_sleep_worst_distance_from_a_rail_both_orders(dn):
    # dynamic node dn: 0.5 V is 0.5 from GND (the worst); static node s: 1.5 V is 0.3 from VDD
    rows = [{"dn": v, "s": s} for v, s in zip(dn, [1.5, 0.0, 1.8])]
    worst, worst_s, bad = sim.sleep_verdict(8, STATES, rows, ["dn"], ["s"], VDD, 1)
    assert worst == pytest.approx(0.5) and worst_s == pytest.approx(0.3)
    assert len(bad) == 2 and any("dynamic dn = 0.500 V" in b for b in bad) and any("static s = 1.500 V" in b
                                                                                 for b in bad)


@pytest.mark.parametrize("leak", [[-3e-12, -1e-12, -2e-12], [-1e-12, -2e-12, -3e-12]])
def test_sleep_leakage_greatest_and_least_both_orders(leak):
    r = sim.leak_summary([{"vvpwr#branch": x} for x in leak], 1.0)
    assert r["leakage_W_max"] == pytest.approx(3e-12) and r["leakage_W_min"] == pytest.approx(1e-12)


PLANTED = """.subckt kompa__inv_1 VGND VPWR VPB VNB A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt mystery_block A VGND VPWR Y
.ends
.subckt kompa_macro8 A[0] MATCH PAR VGND VPWR
Xkompa__inv_1_0 VGND VPWR VPWR VGND A[0] MATCH kompa__inv_1
Xblk_0 n1 VGND VPWR PAR mystery_block
.ends
"""


def test_sleep_check_refuses_an_instance_that_is_not_a_library_cell():
    """Planted: an extracted macro with one instance of a subckt that is not a library cell."""
    with pytest.raises(KompaError, match=r"^kompa_macro8 sleep bench: instance Xblk_0 is a mystery_block, "
                                         r"not a library cell"):
        sim._gate_nets(PLANTED, 8)
    # the same netlist without it: the inverter's input is a static node
    assert sim._gate_nets(PLANTED.replace("Xblk_0 n1 VGND VPWR PAR mystery_block\n", ""), 8) == \
        ["a_0", "match", "par"]


@pytest.mark.parametrize("vals", [[1.7, 0.2, 0.1, 0.0], [0.0, 0.1, 0.2, 1.7]])
def test_hold_completion_is_the_highest_sample_both_orders(vals):
    ts = [0.0, 1.0, 2.0, 3.0]
    assert char.hold_completes(ts, vals, 0.0, 3.0, VDD) is True
    assert char.hold_completes(ts, [v / 2 for v in vals], 0.0, 3.0, VDD) is False
    assert char.hold_completes(ts, vals, 5.0, 6.0, VDD) is False          # no sample: not completed
    assert char.hold_completes(ts, [0.0, 0.9 * VDD], 0.0, 3.0, VDD) is True   # 90 % of VDD reached is reached


@pytest.mark.parametrize("pcts", [[4.2, 0.5, 1.0], [0.5, 1.0, 4.2]])
def test_macro_report_glitch_worst_state_both_orders(pcts):
    from kompa.macro import report
    assert report.glitch_cell({"ok": True, "states": [{"deviation_pct": p} for p in pcts]}) == "pass, 4.2 %"


@pytest.mark.parametrize("rel,over", [([0.08, 0.01], [-0.15, 0.05, 0.02]), ([0.01, 0.08], [0.02, 0.05, -0.15])])
def test_macro_report_charcheck_worsts_both_orders(rel, over):
    # the most negative excess (-15 %) is the worst |excess|, not the largest (+5 %)
    from kompa.macro import report
    r = {"ok": False, "bit": 3, "rows": [{"rel": x} for x in rel], "worst": [{"over": x} for x in over]}
    assert report.charcheck_cell(r) == "FAIL, bit 3: 8.0 %; 15.0 %"


@pytest.mark.parametrize("p", [[5.0, 1.0, 3.0], [1.0, 3.0, 5.0]])
def test_leakstudy_spread_both_orders(p):
    from kompa.macro import leakstudy
    assert leakstudy.power_spread(p) == {"mean": 3.0, "min": 1.0, "max": 5.0}


def test_sleep_node_exactly_ten_percent_from_a_rail_passes():
    rows = [{"dn": 1.0, "s": 9.0}]                                  # vdd 10 V: 10 % is 1.0 V exactly
    worst, worst_s, bad = sim.sleep_verdict(8, [(0, 0)], rows, ["dn"], ["s"], 10.0, 1)
    assert (worst, worst_s, bad) == (1.0, 1.0, [])
