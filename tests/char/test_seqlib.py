"""Liberty of the sequential cells (kompa/char/seqlib.py) and Yosys mapping onto it."""
import os
import re
import shutil

import pytest

from kompa import cells
from kompa.blocks import seqmap
from kompa.char import seqlib
from kompa.views import libparse

LIB = seqmap.LIB
SEQ = [n for n in cells.names() if cells.get(n).kind == "seq"]


def _cell(name):
    text = libparse.cell_text(open(LIB).read(), cells.get(name).full)
    assert text, f"{name} not in {LIB} (run make seqlib)"
    return libparse.parse(text).first("cell")


def test_library_keeps_the_groups_of_cells_not_run():
    """A run for some cells (make seqlib, make lib CELL=) rewrites their groups and keeps every other
    cell's group as the file has it, at the cell's place in name order."""
    from kompa.char import liberty
    specs = [cells.get(n) for n in ("dfxtp_1", "dlxtp_1", "inv_1")]
    widths = {s.name: 1.0 for s in specs}
    kept = '    cell ("kompa__inv_1") {\n        area : 9.99;\n    }'
    text = liberty.library("tt_025C_1v80", specs, {}, widths, seq_cell=seqlib.cell,
                           keep={"kompa__inv_1": kept, "kompa__dfxtp_1": '    cell ("kompa__dfxtp_1") {\n    }'})
    assert kept in text and text.index("kompa__dfxtp_1") < text.index("kompa__inv_1")
    # a cell with neither a result nor a kept group is named, not silently dropped
    assert "/* not characterized yet: kompa__dlxtp_1 */" in text
    assert text.count("{") == text.count("}")


def test_no_result_gives_no_group():
    assert seqlib.cell(cells.get("dfxtp_1"), 1.0, "tt_025C_1v80", None) is None


@pytest.mark.parametrize("name", ["dfxtp_1", "dfrtp_1", "dlxtp_1", "dlclkp_1"])
def test_groups_in_the_kit_conventions(name):
    c = _cell(name)
    s = cells.get(name).seq
    if s["type"] == "ff":
        ff = c.first("ff")
        assert ff is not None and ff.get("clocked_on") == "CLK" and ff.get("next_state") == "D"
        if s.get("clear"):
            assert ff.get("clear") == "!RESET_B"
        q = c.first("pin", "Q")
        kinds = {t.get("timing_type") for t in q.sub("timing")}
        assert "rising_edge" in kinds and (not s.get("clear") or "clear" in kinds)
        d = c.first("pin", "D")
        assert {t.get("timing_type") for t in d.sub("timing")} == {"setup_rising", "hold_rising"}
        if s.get("clear"):
            r = c.first("pin", "RESET_B")
            assert {"recovery_rising", "removal_rising", "min_pulse_width"} <= {t.get("timing_type") for t in r.sub("timing")}
    elif s["type"] == "latch":
        assert c.first("latch") is not None and c.first("latch").get("enable") == "GATE"
    else:
        assert c.get("clock_gating_integrated_cell") == "latch_posedge"
        assert c.first("statetable") is not None
    assert len(c.sub("leakage_power")) >= 4


def test_yosys_maps_every_flop_and_latch():
    """dfflibmap takes every register of tests/cases/seq_design.v (with and without reset, set,
    enable) and the latch: no $_DFF / $_DLATCH cell is left."""
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    # dfflibmap alone: abc needs the combinational gates of issue 15 (comb) to map the XOR logic
    counts, stat = seqmap.map_design(seqmap.CASE, "seq_design", abc=False)
    left = {k: v for k, v in counts.items() if re.match(r"\$_(S?DFF|DFFE|DLATCH|ALDFF|DFFSR)", k)}
    assert not left, left
    assert counts.get("kompa__dfrtp_1", 0) == 4 and counts.get("kompa__dfstp_1", 0) == 1
    assert counts.get("kompa__edfxtp_1", 0) == 4 and counts.get("kompa__dlxtp_1", 0) == 1


def test_every_committed_corner_has_every_cell():
    """Each committed Liberty file holds a group for every cell of the library (the sequential ones
    included) and names none as not characterized."""
    from kompa import tech
    from kompa.char import characterize
    want = sorted(cells.get(n).full for n in cells.names())
    for c in tech.CORNERS:
        text = open(characterize.lib_path(c)).read()
        have = sorted(re.findall(r'^    cell \("([^"]+)"\) \{$', text, re.M))
        assert have == want, (c, sorted(set(want) - set(have)))
        assert "not characterized yet" not in text, c
        for n in SEQ:
            g = libparse.parse(libparse.cell_text(text, cells.get(n).full)).first("cell")
            assert g.first("ff") or g.first("latch") or g.get("clock_gating_integrated_cell"), (c, n)


def _dlxtp_1():
    from kompa.char import characterize
    from kompa.check import flow
    from kompa.verify import ngspice
    s = cells.get("dlxtp_1")
    pex = characterize.canonical_netlist(open(flow.pex_one("dlxtp_1")).read())
    return seqlib.bench_cell(s, pex, ngspice.subckt_ports(pex, s.full))


def test_session_agrees_with_one_transient():
    """The bench's session (one copy of the cell, its sources altered before each transient, the
    models parsed once) gives the waves of the same instances in one transient of all copies; a
    transient does not depend on those run before it in the session (the same one again after
    another gives the same numbers), so the session runs a repeated transient once."""
    from kompa.bench import seqchar
    cell = _dlxtp_1()
    tests = {t[0]: t for t in seqchar.constraint_tests(cell)}
    insts = [tests["setup_D_rise"][5](0.5)[0], tests["setup_D_rise"][5](-0.3)[0], tests["mpw_hi:q1"][5](0.6)[0]]
    ts, w = seqchar.run(cell, insts, "tt_025C_1v80", 14.0, "agree", probes=False)
    with seqchar.Bench(cell, "tt_025C_1v80") as b:
        runs = [b.tran(it, 14.0, "agree") for it in insts]
        b.tran(insts[1], 14.0, "agree", errctl=True)      # the sweeps' step control in between
        b.memo.clear()
        again = b.tran(insts[0], 14.0, "agree")
        assert b.tran(insts[0], 14.0, "agree") is again
        n_cmd = b.session._n
    assert again == runs[0] and n_cmd == 2 + 3 + 1 + 1      # loaded, wr_singlescale, 3 + 1 + 1 transients
    for k, (tk, wk) in enumerate(runs):
        q, qk = w[f"v(Q_{k})"], wk["v(Q_0)"]
        assert abs(q[-1] - qk[-1]) < 1e-3
        a = seqchar.cross(ts, q, 0.9, 5.0)
        b = seqchar.cross(tk, qk, 0.9, 5.0)
        assert (a is None) == (b is None) and (a is None or abs(a - b) < 0.003), (k, a, b)
    # the first captures (Q rises), the second misses the edge
    assert runs[0][1]["v(Q_0)"][-1] > 1.7 and runs[1][1]["v(Q_0)"][-1] < 0.1


def test_bisection_finds_the_boundary():
    """sweep's bisection returns for each test an offset that passes with the one a grid step
    (0.02 ns) below failing; a test that never passes in the range is named."""
    from kompa.bench import seqchar
    from kompa.errors import KompaError
    cell = _dlxtp_1()
    tests = [t for t in seqchar.constraint_tests(cell) if t[0] in ("setup_D_rise", "hold_D_fall")]
    with seqchar.Bench(cell, "tt_025C_1v80") as b:
        vals = seqchar.sweep(cell, "tt_025C_1v80", tests, bench=b)
        for key, _, _, _, _, build in tests:
            nominal = seqchar.judge_offset(b, key, build, 2.5, None)[1]
            v = vals[key]
            assert -0.4 < v < 1.2 and round(v * 50, 6) == round(v * 50), (key, v)
            assert seqchar.judge_offset(b, key, build, v, nominal)[0], (key, v)
            assert not seqchar.judge_offset(b, key, build, round(v - 0.02, 4), nominal)[0], (key, v)
        # setup over a range that ends below the boundary: no passing offset
        with pytest.raises(KompaError, match="setup_D_rise: no passing offset"):
            seqchar.sweep(cell, "tt_025C_1v80", tests[:1], coarse=(-0.4, round(vals["setup_D_rise"] - 0.2, 4), 0.2),
                          bench=b)


# --- constraints the stored bit does not fix: the worse of storing 0 and storing 1 ------------------
def _cons(key, value, pin="CLK", related="CLK", ttype="min_pulse_width", edge="fall"):
    return {"key": key, "pin": pin, "related": related, "timing_type": ttype, "edge": edge, "value": value}


@pytest.mark.parametrize("q0, q1, want", [(0.34, 0.32, 0.34),      # storing 0 one grid step wider: its value
                                          (0.30, 0.32, 0.32),      # storing 1 one step wider: its value
                                          (0.32, 0.32, 0.32)])
def test_worst_stored_takes_the_larger_of_the_two_bits(q0, q1, want):
    from kompa.bench import seqchar
    cons = [_cons("setup_D_rise", 0.16, "D", "CLK", "setup_rising", "rise"),
            _cons(seqchar.stored_key("mpw_lo", 1), q1), _cons(seqchar.stored_key("mpw_lo", 0), q0),
            _cons("hold_D_rise", -0.06, "D", "CLK", "hold_rising", "rise")]
    out = seqlib.worst_stored(cons)
    assert [c["key"] for c in out] == ["setup_D_rise", "mpw_lo", "hold_D_rise"]
    m = out[1]
    assert m["value"] == want and m["stored"] == {"0": q0, "1": q1} and m["edge"] == "fall"
    assert out[0] is cons[0] and out[2] is cons[3]          # single tests as they are
    # the Liberty writes the joined value (the larger), one fall_constraint
    assert max(m["stored"].values()) == m["value"]


def test_worst_stored_tables_pointwise_and_a_missing_bit_fails():
    from kompa.bench import seqchar
    from kompa.errors import KompaError

    def tab(vals):
        return {"key": "", "pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width", "edge": "rise",
                "table": {"index_1": [0.01, 0.5, 1.5], "index_2": None, "values": [vals]}}
    a = {**tab([0.2, 0.5, 0.9]), "key": seqchar.stored_key("mpw_hi", 0)}
    b = {**tab([0.22, 0.48, 0.9]), "key": seqchar.stored_key("mpw_hi", 1)}
    (m,) = seqlib.worst_stored([a, b])
    assert m["key"] == "mpw_hi" and m["table"]["values"] == [[0.22, 0.5, 0.9]]
    assert m["table"]["index_1"] == [0.01, 0.5, 1.5] and m["table"]["index_2"] is None
    with pytest.raises(KompaError, match="mpw_hi: measured storing 0 only"):
        seqlib.worst_stored([a])
    with pytest.raises(KompaError, match="disagree"):
        seqlib.worst_stored([a, {**b, "edge": "fall"}])


def test_the_writer_takes_the_joined_value():
    """seqlib.cell writes the scalar min_pulse_width of a joined entry: the larger of the two bits."""
    from kompa.bench import seqchar
    from kompa.char import liberty
    s = cells.get("dfxtp_1")
    cons = seqlib.worst_stored([_cons("setup_D_rise", 0.16, "D", "CLK", "setup_rising", "rise"),
                                _cons("setup_D_fall", 0.16, "D", "CLK", "setup_rising", "fall"),
                                _cons(seqchar.stored_key("mpw_hi", 1), 0.17, edge="rise"),
                                _cons(seqchar.stored_key("mpw_hi", 0), 0.19, edge="rise"),
                                _cons(seqchar.stored_key("mpw_lo", 1), 0.27), _cons(seqchar.stored_key("mpw_lo", 0), 0.33)])
    grid = [[0.1] * 3 for _ in range(3)]
    res = {"slews": [0.01, 0.1, 1.5], "loads": [0.001, 0.01, 0.1], "constraints": cons,
           "energy": {"without_change": 0.01}, "cap": {"CLK": (0.002, 0.002), "D": (0.001, 0.001)},
           "leakage": [{"state": {"CLK": 0, "D": 0}, "q": 0, "nw": 0.01}],
           "arcs": {"clk:Q": {"related": "CLK", "output": "Q", "timing_type": "rising_edge", "sense": "non_unate",
                              "tables": {k: grid for k in ("cell_rise", "cell_fall", "rise_transition",
                                                           "fall_transition", "rise_power", "fall_power")}}}}
    text = "\n".join(liberty.header("tt_025C_1v80") + seqlib.cell(s, 1.0, "tt_025C_1v80", res) + ["}"])
    c = libparse.parse(libparse.cell_text(text, s.full)).first("cell")
    mpw = [t for t in c.first("pin", "CLK").sub("timing") if t.get("timing_type") == "min_pulse_width"][0]
    assert libparse.table(mpw.first("rise_constraint"))[2] == [[0.19]]
    assert libparse.table(mpw.first("fall_constraint"))[2] == [[0.33]]


@pytest.mark.parametrize("name", SEQ)
def test_every_constraint_the_edge_leaves_open_is_measured_storing_both_bits(name):
    """Pulse widths of the clock / gate and setup / hold of DE: one test per stored bit, whose check
    wants that bit; setup / hold of D and GATE, recovery, removal, clear / preset widths: one test
    (the edge or the forced bit fixes what is stored)."""
    from kompa.bench import seqchar
    s = cells.get(name)
    cell = seqchar.Cell(s.full, list(s.inputs), list(s.outputs), dict(s.seq))
    tests = seqchar.constraint_tests(cell)
    keys = [t[0] for t in tests]
    assert len(set(keys)) == len(keys)
    clock = seqchar.clock_of(cell)
    for key, pin, rel, ttype, edge, build in tests:
        base, q = seqchar.split_key(key)
        both = (ttype == "min_pulse_width" and pin == clock) or pin == s.seq.get("enable") and s.seq["type"] == "ff"
        assert (q is not None) == both, key
        if q is None:
            continue
        assert seqchar.stored_key(base, 1 - q) in keys, key
        it, chk = build(0.6)
        kind = chk[0]
        # the bit the check wants: 'switch' chk[3], 'stay' / 'settle' chk[4], 'final' chk[2]; a gated pulse is a 1
        want = {"switch": 3, "stay": 4, "settle": 4, "final": 2}.get(kind)
        assert (chk[want] if want else 1) == q, (key, chk)
        for p in cell.inputs:            # drivable: no overlapping ramps
            it.pwl(p, 1.8)


def test_settle_check_planted():
    """The clock gate's CLK low pulse storing 0: GCLK must come within 10 % VDD of 0 after CLK falls
    and stay there; a glitch just past 10 % VDD fails, one just inside passes, never low fails."""
    from kompa.bench import seqchar
    vdd = 1.8
    ts = [k * 0.1 for k in range(141)]

    def judge(wave):
        return seqchar._judge(ts, {"v(GCLK_0)": wave}, 0, ("settle", "GCLK", 6.0, 8.4, 0), vdd, None)[0]

    def gclk(glitch):
        return [vdd if t < 6.1 else (glitch if 8.5 <= t <= 8.7 else 0.0) for t in ts]
    assert judge(gclk(0.0))
    assert judge(gclk(0.1 * vdd - 1e-3))
    assert not judge(gclk(0.1 * vdd + 1e-3))
    assert not judge([vdd * 0.5] * len(ts))


@pytest.fixture(scope="module")
def dfxtp_1_mpw():
    """dfxtp_1's CLK pulse-width sweeps at tt, storing 1 and storing 0, on the extracted cell."""
    from kompa.bench import seqchar
    from kompa.char import characterize
    from kompa.check import flow
    from kompa.verify import ngspice
    s = cells.get("dfxtp_1")
    pex = characterize.canonical_netlist(open(flow.pex_one("dfxtp_1")).read())
    cell = seqlib.bench_cell(s, pex, ngspice.subckt_ports(pex, s.full))
    tests = [t for t in seqchar.constraint_tests(cell) if seqchar.split_key(t[0])[0] == "mpw_lo"]
    with seqchar.Bench(cell, "tt_025C_1v80") as b:
        vals = seqchar.sweep(cell, "tt_025C_1v80", tests, bench=b)
        test0 = [t for t in tests if t[0] == "mpw_lo:q0"][0]
        nominal = seqchar.judge_offset(b, test0[0], test0[5], seqchar.WIDE, None)[1]
        v = vals["mpw_lo:q0"]
        edge = (seqchar.judge_offset(b, test0[0], test0[5], v, nominal)[0],
                seqchar.judge_offset(b, test0[0], test0[5], round(v - seqchar.GRID_STEP, 4), nominal)[0])
    return vals, edge


def test_committed_clk_low_pulse_is_the_storing_0_sweep(dfxtp_1_mpw):
    """The committed tt Liberty's dfxtp_1 CLK low pulse width is the sweep storing 0 (wider than storing
    1: a pulse that stores a 1 can lose a 0); the value passes storing 0, one grid step less fails."""
    vals, (at_v, below) = dfxtp_1_mpw
    c = _cell("dfxtp_1")
    mpw = [t for t in c.first("pin", "CLK").sub("timing") if t.get("timing_type") == "min_pulse_width"][0]
    lib = libparse.table(mpw.first("fall_constraint"))[2][0][0]
    assert vals["mpw_lo:q0"] > vals["mpw_lo:q1"], vals
    assert lib == pytest.approx(vals["mpw_lo:q0"], abs=1e-9), (lib, vals)
    assert at_v and not below


# --- the search's ends: a value on an end is an error, not a number --------------------------------------
class _Planted:
    """A bench whose test passes iff the offset is at least `thr` (the inst carries its offset)."""
    vdd = 1.8

    def __init__(self, cell, thr):
        self.cell, self.thr, self.trials = cell, thr, []

    def tran(self, it, tend, what, **kw):
        self.trials.append(it.tau)
        ok = it.tau >= self.thr - 1e-9
        return [0.0, tend], {"v(Q_0)": [0.0, 1.8 if ok else 0.0]}


def _planted_test(cell):
    from kompa.bench import seqchar

    def build(tau):
        it = seqchar.Inst(cell, seqchar.idle(cell), seqchar.CONS_LOAD)
        it.tau = tau
        return it, ("final", "Q", 1)
    return ("hold_D_rise", "D", "GATE", "hold_falling", "rise", build)


@pytest.mark.parametrize("thr, want", [(-0.98, -0.98), (-0.46, -0.46), (1.2, 1.2)])
def test_sweep_finds_a_value_just_inside_either_end(thr, want):
    from kompa.bench import seqchar
    cell = seqchar.Cell("kompa__dlxtp_1", ["D", "GATE"], ["Q"], dict(cells.get("dlxtp_1").seq))
    b = _Planted(cell, thr)
    assert seqchar.sweep(cell, "tt_025C_1v80", [_planted_test(cell)], bench=b) == {"hold_D_rise": want}
    assert min(b.trials) >= seqchar.RANGE[0] - 1e-9


@pytest.mark.parametrize("thr, msg", [(-1.0, "passes at the lower end of the search, -1.0 ns"),
                                      (-5.0, "passes at the lower end of the search, -1.0 ns"),
                                      (1.22, "no passing offset")])
def test_sweep_a_value_on_an_end_is_an_error(thr, msg):
    """The old floor (-0.4 ns) was written as edfxtp_1's hold at ss; now a test still passing at the
    lower end (or failing at the upper end) fails, naming the cell, corner and test."""
    from kompa.bench import seqchar
    from kompa.errors import KompaError
    assert seqchar.RANGE[:2] == (-1.0, 1.2)
    cell = seqchar.Cell("kompa__dlxtp_1", ["D", "GATE"], ["Q"], dict(cells.get("dlxtp_1").seq))
    with pytest.raises(KompaError, match=rf"kompa__dlxtp_1 ss_100C_1v60: hold_D_rise: {re.escape(msg)}"):
        seqchar.sweep(cell, "ss_100C_1v60", [_planted_test(cell)], bench=_Planted(cell, thr))


def test_pulse_widths_start_below_any_drivable_pulse():
    """The width search starts at WIDTH_MIN (0.01 ns, on the grid of the library's widths), narrower
    than the ramp of any table slew: the lowest width fails (cannot be driven), so it is never a value;
    a cell that stores at every drivable width gives the narrowest drivable one (0.17 ns at 0.1 ns:
    the ramp is 0.167 ns), as the kit's slow-slew entries are the ramp time."""
    from kompa.bench import seqchar
    assert seqchar.WIDTH_MIN < 0.01 / seqchar.SLEW_FRACTION
    assert round((0.05 - seqchar.WIDTH_MIN) / seqchar.GRID_STEP, 9) % 1 == 0      # the same grid as before
    cell = seqchar.Cell("kompa__dlxtp_1", ["D", "GATE"], ["Q"], dict(cells.get("dlxtp_1").seq))

    def build(w):
        it = seqchar.Inst(cell, seqchar.idle(cell), seqchar.CONS_LOAD)
        it.tau = w
        it.at(6.0, "GATE", 1, seqchar.CONS_SLEW).at(6.0 + w, "GATE", 0, seqchar.CONS_SLEW)
        return it, ("final", "Q", 1)
    test = ("mpw_hi:q1", "GATE", "GATE", "min_pulse_width", "rise", build)
    assert seqchar.sweep(cell, "tt_025C_1v80", [test], bench=_Planted(cell, -5.0)) == {"mpw_hi:q1": 0.17}
    assert seqchar.sweep(cell, "tt_025C_1v80", [test], bench=_Planted(cell, 0.33)) == {"mpw_hi:q1": 0.33}


@pytest.mark.parametrize("name", SEQ)
def test_constraint_tests_drive_the_kits_slow_slews(name):
    """The kit's ss tables go to 5 ns slews (8.3 ns ramps): at every pair of the kit's slews each
    test's stimulus at the wide margin can be driven (no overlapping ramps: the kit's dfxtp_1 failed
    'even at a wide margin' at ss) and its last ramp ends 2 ns before the transient does; at
    CONS_SLEW the related edge stays at 6 ns."""
    from kompa.bench import seqchar
    s = cells.get(name)
    cell = seqchar.Cell(s.full, list(s.inputs), list(s.outputs), dict(s.seq))
    for rel in (0.01, 2.5, 5.0):
        for pin in (0.01, 2.5, 5.0):
            ext = seqchar.room(rel, pin)
            for key, p, r, tt, edge, build in seqchar.constraint_tests(cell, rel, pin):
                it, chk = build(seqchar.WIDE + ext)
                last = 0.0
                for q in cell.inputs:
                    pts = it.points(q, 1.8)
                    last = max(last, pts[-2][0])
                assert last < seqchar.T_END + 5 * ext - 2.0, (key, rel, pin, last)
    tests = seqchar.constraint_tests(cell)
    it, chk = tests[0][5](0.5)
    assert chk[2] == 6.0 or chk[0] == "final"
