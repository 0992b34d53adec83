"""The clocked (dynamic) cells' characterization (kompa/char/clocked.py, characterize.py): what the
Liberty holds for them.

- cmpbit_1's leakage: the bench's precharge switch has a source of its own, counted only where it
  holds Z high; a pulled-low state has no switch term (the committed files: none is the switch's
  off current VDD^2 / 1e12 ohm, a planted copy that is fails);
- cmpbit_1's Z arcs: every side assignment that sensitizes an input is a stimulus of the same group,
  the table the largest (planted: the worst side written last, first, or alone);
- the CLKd window of the conditional-precharge cells: every discharge history is a stimulus of the
  same group, the table the largest;
- the constraint read: READ_AFTER after the later of the two ramps ends, in every trial (ngspice:
  dbuf_1's bisection, read times echoed), the transient long enough for the latest read."""
import re

import pytest

from kompa import cells, tech
from kompa.char import arcs, characterize, clocked, conventions, energy

TT = "tt_025C_1v80"


# --- leakage of an open-drain leg ---------------------------------------------------------------------
def test_the_precharge_switch_has_its_own_source():
    lines = clocked.precharge_lines(["Z"], 1.8)
    sw = [x for x in lines if x.startswith("SpreZ")]
    assert sw == ["SpreZ zhZ Z preZ 0 kompa_pre"] and "VzhZ zhZ 0 DC 1.8" in lines
    assert not any("VPWR" in x for x in lines)
    assert clocked.precharge_lines([], 1.8) == []


def _lk(script):
    return next(x for x in script if x.startswith("let lk"))


def test_leakage_counts_the_switch_only_where_it_holds_z_high():
    spec = cells.get("cmpbit_1")
    states = arcs.leakage_states(spec)
    low = [s for s in states if s["nodeset"]["Z"] == 0]
    high = [s for s in states if s["nodeset"]["Z"] == 1]
    assert len(low) == 7 and len(high) == 9                      # (A & BN) | (AN & B) pulls Z low
    for st in low:
        assert st["pre"] == [] and "Vzh" not in _lk(characterize.leak_script(spec, [st], TT, 0))
    for st in high:
        assert st["pre"] == ["Z"] and "+ i(VzhZ)" in _lk(characterize.leak_script(spec, [st], TT, 0))
    # planted: a pulled-low state written as held high would count the source
    assert "Vzh" in _lk(characterize.leak_script(spec, [dict(low[0], pre=["Z"])], TT, 0))


def switch_term_states(text, corner):
    """The `when` states of cmpbit_1 whose leakage is the off current of a switch of 1e12 ohm from
    VDD (VDD^2 / 1e12 within 1 %) or more: none may be."""
    vdd = tech.corner(corner)[2]
    off = vdd * vdd / 1e12 * 1e9                                  # nW
    cell = text[text.index('cell ("kompa__cmpbit_1")'):]
    cell = cell[:cell.index('\n    cell (')] if '\n    cell (' in cell else cell
    bad = []
    for when, v in re.findall(r'when : "([^"]*)";\s*value : ([-0-9.eE+]+);', cell):
        st = {t.lstrip("!"): int(not t.startswith("!")) for t in when.split("&")}
        pulled = (st["A"] and st["BN"]) or (st["AN"] and st["B"])
        if pulled and float(v) >= 0.99 * off:
            bad.append(when)
    return bad


@pytest.mark.parametrize("corner", tech.CORNERS)
def test_committed_pulled_low_states_have_no_switch_term(corner):
    text = open(characterize.lib_path(corner)).read()
    assert switch_term_states(text, corner) == []
    # planted: one pulled-low state given the switch's off current
    vdd = tech.corner(corner)[2]
    m = re.search(r'(when : "A&AN&B&BN";\s*value : )([-0-9.eE+]+)', text)
    bad = text[:m.start(2)] + f"{vdd * vdd / 1e12 * 1e9:.6g}" + text[m.end(2):]
    assert switch_term_states(bad, corner) == ["A&AN&B&BN"]


# --- the worst over side assignments and over histories: reduce_cell on made-up echoes --------------------
def _echoes(spec, points, states, value):
    """ngspice echo lines for every point: each measured output edge gets delay and 20-80 % time
    value(stim id, point), outputs at their expected levels, charges 0; constraints tau = value."""
    vdd = tech.corner(TT)[2]
    out = [f"L {k} lk=1e-12 " + " ".join(f"o{o}={v * vdd}" for o, v in st["nodeset"].items())
           for k, st in enumerate(states)]
    for idx, pt in enumerate(points):
        stim = pt["stim"]
        if pt["kind"] == "c":
            out.append(f"C {idx} ok=1 tau={value(stim['id'], pt) * 1e-9}")
            continue
        vals = {}
        for k, exp in enumerate(stim["expect"]):
            vals.update({f"v{k}{o}": (v or 0) * vdd for o, v in exp.items()})
        for k, _ in stim["measure"]:
            # the energy window (kompa/char/energy.py): every switching output settled at 1 ps, the
            # window's end at 2 ps (inside every phase)
            vals.update({f"qp{k}": 0.0, f"qb{k}": 0.0, f"we{k}": 2e-12})
            vals.update({f"es{k}{o}": 1e-12 for o in energy.switching(stim, k)})
            vals.update({f"{n}{k}{o}": v for o in energy.rising(stim, k) for n, v in (("vs", 0.0), ("vw", vdd))})
            for o, _d in stim["events"].get(k, []):
                vals.update({f"d{k}{o}": value(stim["id"], pt) * 1e-9, f"s{k}{o}": value(stim["id"], pt) * 1e-9})
        for k in characterize.cap_phases(stim):
            vals[f"qi{k}"] = 1e-15
        out.append(f"P {idx} " + " ".join(f"{n}={v!r}" for n, v in vals.items()))
    return "\n".join(out) + "\n"


def _reduce(name, value):
    spec = cells.get(name)
    points, states, meta = characterize.plan_cell(spec, TT)
    return characterize.reduce_cell(spec, TT, points, states, [_echoes(spec, points, states, value)], meta)


def test_cmpbit_every_side_assignment_is_a_stimulus():
    spec = cells.get("cmpbit_1")
    ids = [s["id"] for s in arcs.stimuli(spec)]
    assert ids == ["A:BN", "A:AN&BN", "A:B&BN", "AN:B", "AN:A&B", "AN:B&BN", "B:AN", "B:A&AN", "B:AN&BN",
                   "BN:A", "BN:A&AN", "BN:A&B"]
    # one group per input (no `when`): the stimuli merge into it
    assert sorted(g["key"] for g in arcs.groups(spec)) == ["Z:A:", "Z:AN:", "Z:B:", "Z:BN:"]
    st = next(s for s in arcs.stimuli(spec) if s["id"] == "AN:A&B")
    # the side inputs rise while the precharge still holds Z (the other leg's inner node charged)
    pre = [bool(p) for p in st["pre"]]
    (k_an,) = [k for k, _ in st["measure"]]
    assert pre[:k_an - 1] == [True] * (k_an - 1) and pre[k_an - 1] is False
    assert [ph["A"] + ph["B"] for ph in st["phases"][:k_an - 1]] == [0, 1, 2]
    # a wide OR: every other input high pulls the node by itself: only the empty assignment
    assert [s["id"] for s in arcs.stimuli(cells.get("dor16_cp")) if s["id"].startswith("A7:")] == ["A7:", "A7:setup"]


@pytest.mark.parametrize("worst", ["AN:B", "AN:A&B", "AN:B&BN"])
def test_z_arc_is_the_worst_over_side_assignments(worst):
    """Planted: whichever side assignment is slowest, the table holds it (not the fewest-ones one)."""
    res = _reduce("cmpbit_1", lambda sid, pt: 0.3 if sid == worst else 0.1 + 0.01 * len(sid))
    g = res["groups"]["Z:AN:"]
    for name in ("cell_fall", "fall_transition"):
        assert [v for row in g[name] for v in row] == pytest.approx([0.3] * 49), name


def test_window_histories():
    spec = cells.get("dor8_cp")
    assert clocked.window_histories(clocked.clock_cycle(spec)) == [(1, 1), (1, 2), (1, 3), (2, 2), (2, 3), (3, 3)]
    wins = [s for s in arcs.stimuli(spec) if s["id"].startswith("CLKd:window:")]
    assert [s["id"] for s in wins] == [f"CLKd:window:{i}{j}" for i, j in clocked.window_histories(clocked.clock_cycle(spec))]
    for s in wins:
        i, j = int(s["id"][-2]), int(s["id"][-1])
        cyc = clocked.clock_cycle(spec)
        ph = s["phases"]
        up = next(k for k in range(1, len(ph)) if ph[k]["A0"] > ph[k - 1]["A0"])
        down = next(k for k in range(1, len(ph)) if ph[k]["A0"] < ph[k - 1]["A0"])
        clk = lambda k: {"CLK": ph[k]["CLK"], "CLKd": ph[k]["CLKd"]}       # noqa: E731
        assert clk(up) == cyc[i] and clk(down) == cyc[j], s["id"]
        # then the window: CLK rises (the reference), CLKd rises (the constrained edge)
        assert (s["r_phase"], s["c_phase"]) == (len(ph) - 2, len(ph) - 1) and clk(len(ph) - 3) == cyc[-1]
        assert s["group"] == "CLKd:CLK:non_seq_hold_rising"
    # the old history (up in (1,1), down in (0,0)) is one of them
    assert [(p["CLK"], p["CLKd"], p["A0"]) for p in wins[2]["phases"]] == [
        (1, 0, 0), (1, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 0, 0), (1, 0, 0), (1, 1, 0)]


@pytest.mark.parametrize("worst", ["CLKd:window:11", "CLKd:window:23", "CLKd:window:33"])
def test_window_is_the_worst_over_histories(worst):
    res = _reduce("dor8_cp", lambda sid, pt: 0.5 if sid == worst else 0.2)
    t = res["groups"]["CLKd:CLK:non_seq_hold_rising"]["rise_constraint"]["values"]
    assert [v for row in t for v in row] == pytest.approx([0.5] * 9)
    # a setup group has one stimulus: its own value
    t = res["groups"]["A3:CLKd:setup_rising"]["fall_constraint"]["values"]
    assert [v for row in t for v in row] == pytest.approx([0.2] * 9)


# --- the read time -------------------------------------------------------------------------------------
def test_the_read_is_read_after_the_later_edge():
    """dbuf_1's setup bisection at the largest constrained slew (its edge ends after the clock's at the
    negative offsets): every trial reads the output READ_AFTER after the later ramp's end, and the
    transient reaches the latest read."""
    from kompa.check import flow
    from kompa.verify import ngspice
    s = cells.get("dbuf_1")
    pex = characterize.canonical_netlist(open(flow.pex_one("dbuf_1")).read())
    ports = ngspice.subckt_ports(pex, s.full)
    pts, _, _ = characterize.plan_cell(s, TT)
    pt = next(p for p in pts if p["kind"] == "c" and p["ri"] == 0 and p["ci"] == 2)
    body = characterize.constraint_script(s, pt, TT, 0)
    ref = next(x for x in body if x.startswith(f"alter @V{pt['stim']['ref']}[pwl]"))
    ref_end = max(float(t) for t in ref.split("[ ")[1].split(" ]")[0].split()[0::2])
    tstop = float(next(x for x in body if x.startswith("tran ")).split()[2])
    body = [x for y in body for x in ([y, 'echo "R $&tcb $&tchk"'] if y.startswith("meas tran vchk") else [y])]
    out, _ = ngspice.run(characterize.deck(s, pex, ports, TT, body), "dbuf_1 read time")
    got = [tuple(float(v) for v in ln.split()[1:]) for ln in out.splitlines() if ln.startswith("R ")]
    assert len(got) == characterize.BISECT_STEPS + 1
    R = conventions.READ_AFTER
    for tcb, tchk in got:
        assert tchk == pytest.approx(max(tcb, ref_end) + R, abs=1e-13) and tchk <= tstop
    # both cases occur: the constrained edge later (negative offsets), the clock's later
    assert any(tcb > ref_end for tcb, _ in got) and any(tcb < ref_end for tcb, _ in got)
