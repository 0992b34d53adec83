"""The sequential cells' delay tables (kompa/bench/seqarcs.py): the energy window (no other edge in it,
it reaches the outputs' settling), the C_L * VDD^2 of every rising output taken off (dfrbp_1's Q_N
when Q falls), the worst side-input state written, any slew drivable (the kit's go to 5 ns)."""
import pytest

from kompa import cells
from kompa.bench import seqarcs as A
from kompa.bench import seqchar
from kompa.errors import KompaError

SEQ = [n for n in cells.names() if cells.get(n).kind == "seq"]
VDD = 1.8


def _cell(name):
    s = cells.get(name)
    return seqchar.Cell(s.full, list(s.inputs), list(s.outputs), dict(s.seq))


def _all_arcs():
    for n in SEQ:
        c = _cell(n)
        for arc in seqchar.delay_arcs(c):
            for st in A.side_states(c, arc[0]):
                yield n, c, arc, st


# --- stimuli (no simulation) ----------------------------------------------------------------------------
@pytest.mark.parametrize("slew", [0.01, 1.5, 5.0])
def test_every_measured_edge_starts_quiet_and_has_room_to_settle(slew):
    """Every measured ramp starts at least GAP after the end of the ramp before it (on any pin) and the
    next ramp starts at least GAP after its end; at the kit's 5 ns slews no ramps overlap."""
    for n, c, arc, st in _all_arcs():
        init, steps = A.steps_of(c, arc[0], st)
        it, meas, tend = A.place(c, init, steps, slew, A.GAP, 0.001)
        assert meas, (n, arc)
        ramps = sorted((t - s / seqchar.SLEW_FRACTION / 2, t + s / seqchar.SLEW_FRACTION / 2)
                       for p in c.inputs for t, v, s in it.wave[p][1:])
        for t50, start, end, nxt, edges in meas:
            before = [e for s0, e in ramps if e <= start + 1e-9]
            assert not before or start - max(before) >= A.GAP - 1e-9, (n, arc, st, start)
            assert nxt - end >= A.GAP - 1e-9 and nxt <= tend, (n, arc, st)
            assert not [r for r in ramps if start + 1e-9 < r[0] < nxt - 1e-9], (n, arc, st)     # nothing else inside
        for p in c.inputs:                    # drivable: no overlapping ramps
            it.points(p, VDD)


def test_side_states_are_the_sensitizing_ones():
    assert A.side_states(_cell("dfstp_1"), "preset") == [{"CLK": c, "D": d} for c in (0, 1) for d in (0, 1)]
    assert A.side_states(_cell("dfrbp_1"), "clear") == [{"CLK": c, "D": d} for c in (0, 1) for d in (0, 1)]
    assert A.side_states(_cell("dlclkp_1"), "clk") == [{"GATE": 1}, {"GATE": 0}]
    assert A.side_states(_cell("dfxtp_1"), "clk") == [{}]
    # the clear edge starts from a stored 1 with CLK and D as the state says
    c = _cell("dfrtp_1")
    for st in A.side_states(c, "clear"):
        init, steps = A.steps_of(c, "clear", st)
        it, meas, _ = A.place(c, init, steps, 0.1, A.GAP, 0.001)
        t = meas[0][1]
        val = {p: [v for tt, v, s in sorted(it.wave[p]) if tt < t][-1] for p in c.inputs}
        assert val == {**st, "RESET_B": 1}, (st, val)
        assert meas[0][4] == {"Q": "fall"}
    # the gate's fall with GATE = 0: GATE falls while CLK is high, before the CLK edge
    g = _cell("dlclkp_1")
    init, steps = A.steps_of(g, "clk", {"GATE": 0})
    assert [(p, v) for p, v, _, _ in steps] == [("GATE", 1), ("CLK", 1), ("GATE", 0), ("CLK", 0)]


# --- the window on planted waveforms ---------------------------------------------------------------------
def _wave(ts, pts):
    """Piecewise-linear values at ts through [(t, v)]."""
    out = []
    for t in ts:
        out.append(seqchar.value_at([p[0] for p in pts], [p[1] for p in pts], t))
    return out


TS = [k * 0.01 for k in range(2001)]         # 0 .. 20 ns


def test_the_window_needs_every_output_settled_a_while_before_it_ends():
    # Q rises 5.0 -> 6.0 ns and creeps the last 2 % of VDD up to 8.0 ns (within 1 % from 7.0 ns);
    # Q_N falls by 5.5 ns
    q = _wave(TS, [(0, 0), (5.0, 0), (6.0, 0.98 * VDD), (8.0, VDD), (20, VDD)])
    qn = _wave(TS, [(0, VDD), (5.0, VDD), (5.5, 0), (20, 0)])
    w = {"v(Q_0)": q, "v(Q_N_0)": qn}
    assert A.settle_time(TS, q, 4.9, 12.0, VDD) == pytest.approx(7.0, abs=0.011)
    assert A.window(TS, w, ["Q", "Q_N"], 4.9, 12.0, VDD) == {"Q": (0, 1), "Q_N": (1, 0)}
    # settled just SETTLED_FOR before the next edge: a window; just less: none (run again, longer)
    assert A.window(TS, w, ["Q", "Q_N"], 4.9, 7.0 + A.SETTLED_FOR + 0.02, VDD) is not None
    assert A.window(TS, w, ["Q", "Q_N"], 4.9, 7.0 + A.SETTLED_FOR - 0.02, VDD) is None
    # an output off its rails when the ramp starts (the edge before still settling): no window
    assert A.window(TS, w, ["Q", "Q_N"], 5.2, 12.0, VDD) is None


def test_the_window_takes_in_what_the_cell_draws_after_its_outputs_settle():
    """The inner nodes draw current after Q has settled (edfxtp_1: 30 % of its fall energy): a planted
    current pulse 0.5 ns after Q's settling counts; the leakage (the window's last 0.5 ns) does not."""
    leak = 2e-8                                     # A
    i = [-(leak + (1e-3 if 7.5 <= t <= 7.6 else 0.0)) for t in TS]
    q = _wave(TS, [(0, VDD), (5.0, VDD), (5.5, 0), (20, 0)])
    w = {"i(Vp0)": i, "v(Q_0)": q}
    t0, t1 = 4.9, 12.0
    rails = A.window(TS, w, ["Q"], t0, t1, VDD)
    e = A.internal_energy(TS, w, VDD, t0, t1, rails, 0.001)
    assert e == pytest.approx(1e-3 * 0.1e-9 * VDD * 1e12, abs=0.0005)     # the pulse: 0.18 pJ
    # without the leakage subtracted the window would add leak * VDD * 7.1 ns
    assert seqchar.energy(TS, i, VDD, t0, t1) - e == pytest.approx(leak * VDD * (t1 - t0) * 1e3, rel=0.01)
    # a rising output still creeping towards VDD in the window's last 0.5 ns draws its load's charge
    # then: that is no leakage (taken as leakage it would come off 14 times over: -0.0035 pJ here,
    # -25 % on dlxtp_1's D -> Q rise at ss, 1.5 ns, 0.08 pF)
    c = 0.1e-12
    up = _wave(TS, [(0, 0), (5.0, 0), (6.0, 0.99 * VDD), (12.0, 0.999 * VDD), (20, 0.999 * VDD)])
    iq = [x - c * (b - a) / 1e-11 for x, a, b in zip(i, [up[0]] + up[:-1], up)]        # + C dV/dt
    w2 = {"i(Vp0)": iq, "v(Q_0)": up}
    rails = A.window(TS, w2, ["Q"], t0, t1, VDD)
    assert rails == {"Q": (0, 1)}
    assert A.internal_energy(TS, w2, VDD, t0, t1, rails, 0.1) == pytest.approx(0.18, abs=0.0005)


def test_the_energy_takes_off_the_load_of_every_output_that_rises():
    """1 mA from the supply over 1 ns at 1.8 V = 1.8 pJ; 0.1 pF loads: C V^2 = 0.324 pJ each."""
    i = [-1e-3 if 1.0 <= t <= 2.0 else 0.0 for t in TS]
    up = _wave(TS, [(0, 0), (1.0, 0), (2.0, VDD), (20, VDD)])
    down = _wave(TS, [(0, VDD), (1.0, VDD), (2.0, 0), (20, 0)])
    w = {"i(Vp0)": i, "v(Q_0)": down, "v(Q_N_0)": up, "v(X_0)": up}
    e = seqchar.energy(TS, i, VDD, 0.0, 5.0)
    assert e == pytest.approx(1.8, rel=0.02)          # trapezoids: the step edges smeared over 10 ps
    cv2 = 0.1 * VDD * VDD
    # Q falls, Q_N rises: Q_N's C V^2 comes off (the rule, for EACH output that rises)
    assert A.internal_energy(TS, w, VDD, 0, 5, {"Q": (1, 0), "Q_N": (0, 1)}, 0.1) == pytest.approx(e - cv2)
    w2 = {**w, "v(Q_0)": up, "v(Q_N_0)": down}
    assert A.internal_energy(TS, w2, VDD, 0, 5, {"Q": (0, 1), "Q_N": (1, 0)}, 0.1) == pytest.approx(e - cv2)
    assert A.internal_energy(TS, w, VDD, 0, 5, {"Q": (1, 0)}, 0.1) == pytest.approx(e)
    assert A.internal_energy(TS, w, VDD, 0, 5, {"Q_N": (0, 1), "X": (0, 1)}, 0.1) == pytest.approx(e - 2 * cv2)
    # a window ending with the output 1 % short of VDD takes off the 99 % the load got, not C V^2
    creep = _wave(TS, [(0, 0), (1.0, 0), (2.0, 0.99 * VDD), (20, 0.99 * VDD)])
    assert A.internal_energy(TS, {**w, "v(Q_N_0)": creep}, VDD, 0, 5, {"Q_N": (0, 1)}, 0.1) == \
        pytest.approx(e - 0.99 * cv2)
    # the window bounds the integral: nothing drawn outside it counts
    assert A.internal_energy(TS, w, VDD, 2.5, 5, {"Q": (1, 0)}, 0.1) == pytest.approx(0.0)


# --- the worst side-input state ---------------------------------------------------------------------------
def test_the_worst_state_is_written_point_by_point():
    a = {"cell_fall": [[0.20, 0.30]], "fall_transition": [[0.05, 0.09]], "fall_power": [[0.040, -0.010]]}
    b = {"cell_fall": [[0.21, 0.29]], "fall_transition": [[0.04, 0.10]], "fall_power": [[0.030, -0.020]]}
    w = A.worst_over_states({"GATE=1": a, "GATE=0": b})
    assert w == {"cell_fall": [[0.21, 0.30]], "fall_transition": [[0.05, 0.10]], "fall_power": [[0.040, -0.020]]}
    # one state: as it is
    assert A.worst_over_states({"-": a}) == a


@pytest.fixture(scope="module")
def gate_and_flop():
    """dlclkp_1's CLK -> GCLK and dfrbp_1's CLK -> Q / Q_N at one point each (tt, extracted cells)."""
    from kompa.char import characterize, seqlib
    from kompa.check import flow
    from kompa.verify import ngspice
    out = {}
    for name, slew, load in (("dlclkp_1", 1.5, 0.0005), ("dfrbp_1", 0.01, 0.08)):
        s = cells.get(name)
        pex = characterize.canonical_netlist(open(flow.pex_one(name)).read())
        cell = seqlib.bench_cell(s, pex, ngspice.subckt_ports(pex, s.full))
        with seqchar.Bench(cell, "tt_025C_1v80") as b:
            for arc in seqchar.delay_arcs(cell):
                per = {}
                out[(name, arc[0], arc[2])] = (A.delay_table(cell, "tt_025C_1v80", arc, [load], [slew], b, per), per)
    return out


def test_gclk_fall_holds_the_worse_gate_state(gate_and_flop):
    """GATE = 0 while CLK is high: the latch flips when CLK falls, more energy than GATE = 1; the table
    holds that state's energy and the larger delay of the two."""
    t, per = gate_and_flop[("dlclkp_1", "clk", "GCLK")]
    e0, e1 = per["GATE=0"]["fall_power"][0][0], per["GATE=1"]["fall_power"][0][0]
    assert e0 > 1.2 * e1, (e0, e1)
    assert t["fall_power"][0][0] == e0
    assert t["cell_fall"][0][0] == max(per[k]["cell_fall"][0][0] for k in per)
    # the rise comes before GATE moves: the same edge in both (to the solver's steps), the larger written
    r1, r0 = per["GATE=1"]["rise_power"][0][0], per["GATE=0"]["rise_power"][0][0]
    assert r1 == pytest.approx(r0, rel=0.01) and t["rise_power"][0][0] == max(r0, r1)


def test_q_and_q_n_of_one_edge_take_off_the_rising_ones_load(gate_and_flop):
    """dfrbp_1 at 0.08 pF: Q's fall is Q_N's rise (one edge, one energy); with Q_N's C V^2 (0.26 pJ)
    taken off it is a few tens of fJ, as the rise is."""
    q, _ = gate_and_flop[("dfrbp_1", "clk", "Q")]
    qn, _ = gate_and_flop[("dfrbp_1", "clk", "Q_N")]
    assert q["fall_power"] == qn["rise_power"] and q["rise_power"] == qn["fall_power"]
    assert 0.02 < q["fall_power"][0][0] < 0.15 and 0.02 < q["rise_power"][0][0] < 0.15, q
    # the clear arcs: the worst of CLK x D
    c, per = gate_and_flop[("dfrbp_1", "clear", "Q")]
    assert sorted(per) == ["CLK=0,D=0", "CLK=0,D=1", "CLK=1,D=0", "CLK=1,D=1"]
    assert c["fall_power"][0][0] == max(p["fall_power"][0][0] for p in per.values())


def test_an_arc_that_never_settles_is_an_error():
    """A bench whose output never reaches a rail: the gap doubles TRIES times, then one line names
    the cell, arc and point."""
    c = _cell("dlxtp_1")

    class Stuck:
        vdd = VDD

        def tran(self, it, tend, what, **kw):
            ts = [k * 0.05 for k in range(int(tend / 0.05) + 2)]
            return ts, {"v(Q_0)": [0.5 * VDD] * len(ts), "i(Vp0)": [0.0] * len(ts)}
    with pytest.raises(KompaError, match=r"kompa__dlxtp_1 tt_025C_1v80: d arc: the outputs do not settle "
                                         r"within 16 ns .*slew 0.1 ns, load 0.001 pF"):
        A.measure_point(Stuck(), c, "tt_025C_1v80", "d", {}, 0.1, 0.001)
